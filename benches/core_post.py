#!/usr/bin/env python3
# ============================================================================
# core_post.py   FPRE miscount and selector timing of the core bench
# ============================================================================

import argparse
import os
import sys

sys.path.insert(0, "tools")
import edges

# The window starts at t_start of the deck (--start) and holds exactly
# WINDOW_PERIODS whole periods wherever the first edge falls: it is one
# picosecond short of one period more.
WINDOW_PERIODS = 10

SIGNALS = ["fpre", "ck", "ci", "cq", "cib", "cqb", "s0", "s1", "s2", "s3", "t0", "t1", "t2", "t3", "isel"]

# Converter k rises at input period k of every four, and phase k is its
# overlap with converter k-1.
CONVERTERS = ["ci", "cq", "cib", "cqb"]
PHASE_INPUTS = [(CONVERTERS[k], CONVERTERS[k - 1]) for k in range(4)]


def require_env(name):
    value = os.environ.get(name)
    if value is None:
        raise edges.EdgeError(f"{name} is not set")
    return float(value)


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def high_times(times, values, level, start, stop):
    """Each CK high time that starts and ends inside [start, stop]."""
    rises = [t for t in edges.crossings(times, values, level, "rise") if start <= t <= stop]
    falls = [t for t in edges.crossings(times, values, level, "fall") if start <= t <= stop]
    found = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            found.append(later[0] - rise)
    return found


def phase_wave(first, second):
    """Phase k as a wave that is high while both of its converter outputs are."""
    return [min(a, b) for a, b in zip(first, second)]


def select_margins(times, phase, select, vdd, start, stop):
    """Setup and hold of one select flip-flop against its own phase.

    A change of S(k) must be settled before phase k next starts at the
    multiplexer and must begin after phase k last ended. Returns two lists in
    seconds, one entry per S(k) edge in [start, stop].
    """
    phase_start = edges.crossings(times, phase, vdd / 2, "rise")
    phase_end = edges.crossings(times, phase, vdd / 2, "fall")
    setups, holds = [], []
    for direction, begin, settled in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
        begun = edges.crossings(times, select, begin * vdd, direction)
        done = edges.crossings(times, select, settled * vdd, direction)
        for finish in done:
            if not start <= finish <= stop:
                continue
            first = max(t for t in begun if t <= finish)
            following = [t for t in phase_start if t > finish]
            preceding = [t for t in phase_end if t < first]
            if not following or not preceding:
                raise edges.EdgeError("a select edge has no phase around it")
            setups.append(following[0] - finish)
            holds.append(first - preceding[-1])
    return setups, holds


def step_margins(times, step, clock, vdd, start, stop):
    """Set-up of one step flip-flop output at the ring gate that it sets.

    T(j) rises one input period before the selected phase j+1 starts and must
    be high before converter j+2 next rises, which clocks S(j). Returns a
    list in seconds, one entry per T(j) rise settled in [start, stop].
    """
    begun = edges.crossings(times, step, 0.1 * vdd, "rise")
    settled = edges.crossings(times, step, 0.9 * vdd, "rise")
    ended = edges.crossings(times, step, 0.1 * vdd, "fall")
    edges_in = edges.crossings(times, clock, vdd / 2, "rise")
    margins = []
    for first in begun:
        # a runt that falls back before it settles steps nothing
        last = min([t for t in ended if t > first], default=times[-1])
        done = [t for t in settled if first <= t <= last]
        if not done or not start <= done[0] <= stop:
            continue
        taking = [t for t in edges_in if t > first]
        if not taking:
            raise edges.EdgeError("a step edge has no select clock after it")
        margins.append(taking[0] - done[0])
    return margins


def mean_current(times, current, start, stop):
    """Time average of a supply current over [start, stop], trapezoidal."""
    if times[0] > start or times[-1] < stop:
        raise edges.EdgeError("the current does not cover the window")
    total = 0.0
    for k in range(1, len(times)):
        t0, t1 = max(times[k - 1], start), min(times[k], stop)
        if t1 <= t0:
            continue
        span = times[k] - times[k - 1]
        i0 = current[k - 1] + (current[k] - current[k - 1]) * (t0 - times[k - 1]) / span
        i1 = current[k - 1] + (current[k] - current[k - 1]) * (t1 - times[k - 1]) / span
        total += (i0 + i1) / 2 * (t1 - t0)
    return total / (stop - start)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="FPRE miscount and selector timing of a core run")
    parser.add_argument("--start", type=float, default=20e-9, help="window start in seconds, t_start of the deck")
    arguments = parser.parse_args(argv)
    start = arguments.start

    try:
        run_dir = os.environ.get("SIGNOFF_DIR", ".")
        vdd = require_env("SIGNOFF_VDD")
        fin = require_env("SIGNOFF_FIN")
        mc = require_env("SIGNOFF_MC")

        times, signals = edges.read_wrdata(os.path.join(run_dir, "core_wave.txt"))
        if len(signals) != len(SIGNALS):
            raise edges.EdgeError(f"core_wave.txt holds {len(signals)} vectors, expected {len(SIGNALS)}")
        wave = dict(zip(SIGNALS, signals))

        ratio = 15 if mc > 0.5 else 16
        period = ratio / fin
        stop = start + (WINDOW_PERIODS + 1) * period - 1e-12
        if times[-1] < stop * (1 - 1e-6):
            raise edges.EdgeError(f"the run ends at {times[-1]:.4g} s, before the window ends at {stop:.4g} s")

        # A period counts as correct within half an input period.
        fpre_edges = edges.crossings(times, wave["fpre"], vdd / 2, "rise")
        miscount = edges.miscount(fpre_edges, period, start, stop, 0.5 / fin)
    except edges.EdgeError as error:
        print(f"core_post: {error}", file=sys.stderr)
        return 1
    print(f"miscount = {miscount}")

    # Selector timing, printed beside the row figure
    try:
        ck_high = high_times(times, wave["ck"], vdd / 2, start, stop)
        if len(ck_high) < 2 * WINDOW_PERIODS:
            raise edges.EdgeError(f"only {len(ck_high)} CK pulses in the window")
        setups = []
        for k, (first, second) in enumerate(PHASE_INPUTS):
            phase = phase_wave(wave[first], wave[second])
            setups += select_margins(times, phase, wave[f"s{k}"], vdd, start, stop)[0]
        steps = []
        for j in range(4):
            clock = wave[CONVERTERS[(j + 2) % 4]]
            steps += step_margins(times, wave[f"t{j}"], clock, vdd, start, stop)
        # Divide-by-16 holds the selection, so only divide-by-15 has steps to time.
        if ratio == 15 and not (setups and steps):
            raise edges.EdgeError("no select change or step in the window at divide-by-15")
        current = mean_current(times, wave["isel"], start, stop)
    except edges.EdgeError as error:
        print(f"core_post: {error}", file=sys.stderr)
        return 1

    print(f"ck_high_min_ps = {min(ck_high) * 1e12:.1f}")
    print(f"i_selector_ma = {current * 1e3:.3f}")
    print(f"select_changes = {len(setups)}")
    if setups:
        print(f"select_margin_ps = {min(setups) * 1e12:.1f}")
    if steps:
        print(f"step_margin_ps = {min(steps) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
