#!/usr/bin/env python3
# ============================================================================
# edges.py   edge times, periods and ratios from ngspice waveforms
# ============================================================================

import argparse
import math
import sys


class EdgeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Read a file written by ngspice wrdata: a time and a value column per vector."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise EdgeError(f"{path}: cannot read ({error.strerror})") from None

    times = []
    signals = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise EdgeError(f"{path}:{number}: not a number row") from None
        if len(values) % 2:
            raise EdgeError(f"{path}:{number}: odd column count {len(values)}")
        if signals is None:
            signals = [[] for _ in range(len(values) // 2)]
        elif len(values) != 2 * len(signals):
            raise EdgeError(f"{path}:{number}: {len(values)} columns, expected {2 * len(signals)}")
        if any(not math.isfinite(value) for value in values):
            raise EdgeError(f"{path}:{number}: value is not finite")

        # every vector of one wrdata call shares the time column
        time = values[0]
        if any(abs(values[2 * k] - time) > 1e-6 * max(abs(time), 1e-15) for k in range(len(signals))):
            raise EdgeError(f"{path}:{number}: time columns disagree")
        if times and time < times[-1]:
            raise EdgeError(f"{path}:{number}: time runs backwards")
        times.append(time)
        for k, signal in enumerate(signals):
            signal.append(values[2 * k + 1])

    if len(times) < 2:
        raise EdgeError(f"{path}: fewer than two rows")
    return times, signals


# ----------------------------------------------------------------------------
# Edges and periods
# ----------------------------------------------------------------------------

def crossings(times, values, level, edge="rise"):
    """Times at which values cross level in the given direction, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise EdgeError(f"edge must be rise or fall, not {edge}")
    if len(times) != len(values):
        raise EdgeError("times and values differ in length")

    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            share = before / (before - after)
            found.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return found


def periods(edge_times):
    return [later - earlier for earlier, later in zip(edge_times, edge_times[1:])]


def miscount(edge_times, period, start, stop, tolerance):
    """Whole periods expected in [start, stop] less the correct periods found there.

    A dead or stopped divider finds none and so counts every expected period as
    wrong; a divider that counts one edge too many or too few fails the tolerance.
    """
    if period <= 0 or stop <= start:
        raise EdgeError("miscount needs a positive period and start < stop")
    expected = int(math.floor((stop - start) / period + 1e-9))
    inside = [time for time in edge_times if start <= time <= stop]
    correct = sum(1 for length in periods(inside) if abs(length - period) <= tolerance)
    return expected - min(correct, expected)


def period_errors(edge_times, period):
    """Relative error of each period against the expected one, in percent."""
    return [100.0 * (length - period) / period for length in periods(edge_times)]


def period_ratios(output_edges, input_edges):
    """Each output period over the mean input period inside it, None below two input edges.

    An input edge that lands on an output edge moves the count of a period by
    one, but not its ratio, since the mean input period is taken from the
    first and last input edge inside.
    """
    ratios = []
    for earlier, later in zip(output_edges, output_edges[1:]):
        inside = [time for time in input_edges if earlier <= time < later]
        if len(inside) < 2:
            ratios.append(None)
            continue
        input_period = (inside[-1] - inside[0]) / (len(inside) - 1)
        ratios.append((later - earlier) / input_period)
    return ratios


def input_edges_per_period(output_edges, input_edges):
    """Count of input edges in each output period, for exact ratio checks."""
    counts = []
    for earlier, later in zip(output_edges, output_edges[1:]):
        counts.append(sum(1 for time in input_edges if earlier <= time < later))
    return counts


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Edge times and periods of an ngspice wrdata file")
    parser.add_argument("wave")
    parser.add_argument("--signal", type=int, default=0, help="vector index in the file")
    parser.add_argument("--level", type=float, required=True)
    parser.add_argument("--edge", default="rise", choices=["rise", "fall"])
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--reference", type=int, help="vector index of the input, for the ratio")
    parser.add_argument("--reference-level", type=float)
    parser.add_argument("--min-edges", type=int, default=3)
    arguments = parser.parse_args(argv)

    try:
        times, signals = read_wrdata(arguments.wave)
        if not 0 <= arguments.signal < len(signals):
            raise EdgeError(f"no vector {arguments.signal} in {arguments.wave}")
        edges = [t for t in crossings(times, signals[arguments.signal], arguments.level, arguments.edge)
                 if t >= arguments.start]
        if len(edges) < arguments.min_edges:
            raise EdgeError(f"{len(edges)} edges after {arguments.start:g} s, need {arguments.min_edges}")
        lengths = periods(edges)
        mean = sum(lengths) / len(lengths)
        print(f"edges = {len(edges)}")
        print(f"period_s = {mean:.6e}")
        print(f"freq_hz = {1.0 / mean:.6e}")

        if arguments.reference is not None:
            level = arguments.reference_level if arguments.reference_level is not None else arguments.level
            reference = crossings(times, signals[arguments.reference], level, "rise")
            counts = input_edges_per_period(edges, reference)
            print(f"ratio = {sum(counts) / len(counts):.4f}")
    except EdgeError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
