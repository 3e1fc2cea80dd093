#!/usr/bin/env python3
# ============================================================================
# macro_post.py   divided periods and wake time of the macro bench
# ============================================================================

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import edges  # noqa: E402

TOLERANCE_PCT = 0.5


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ratio", type=int, required=True)
    parser.add_argument("--release", type=float, required=True, help="PD release time, s")
    parser.add_argument("--wave", default="macro_wave.txt")
    arguments = parser.parse_args(argv)

    vdd = float(os.environ["SIGNOFF_VDD"])
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.wave)
    try:
        times, (tank, fdiv) = edges.read_wrdata(path)
    except (edges.EdgeError, ValueError) as error:
        print(f"macro_post: {error}", file=sys.stderr)
        return 1
    stop = times[-1]

    vco_edges = edges.crossings(times, tank, 0.0, "rise")
    out_edges = [t for t in edges.crossings(times, fdiv, vdd / 2, "rise") if t > arguments.release]

    # ---- each divided period against the VCO periods inside it -------------
    counts = edges.input_edges_per_period(out_edges, vco_edges)
    ratios = edges.period_ratios(out_edges, vco_edges)
    results = []
    for number, (start, end, count, ratio) in enumerate(zip(out_edges, out_edges[1:], counts, ratios), 1):
        if ratio is None:
            results.append((start, end, count, math.inf, math.inf))
            continue
        error = 100.0 * (ratio - arguments.ratio) / arguments.ratio
        results.append((start, end, count, error, ratio))
        print(f"fdiv_period_ns_{number:02d} = {(end - start) * 1e9:.4f}")
        print(f"vco_edges_{number:02d} = {count}")

    first = next((k for k, result in enumerate(results) if abs(result[3]) <= TOLERANCE_PCT), None)
    if first is None:
        # no correct period: the whole span after release stands as the wake time
        print(f"wake_ns = {(stop - arguments.release) * 1e9:.3f}")
        print("correct_periods = 0")
        return 0

    wake = results[first][1] - arguments.release
    print(f"wake_ns = {wake * 1e9:.3f}")

    # ---- every expected period after the first correct one -----------------
    settled = results[first:]
    vco_mean = (settled[-1][1] - settled[0][0]) / sum(result[2] for result in settled)
    expected = int(math.floor((stop - settled[0][0]) / (arguments.ratio * vco_mean)))
    print(f"periods_expected = {expected}")
    print(f"periods_found = {len(settled)}")
    worst = max(abs(result[3]) for result in settled)
    if len(settled) >= expected:
        print(f"period_error_pct = {worst:.4f}")
    else:
        print(f"periods_missing = {expected - len(settled)}")

    correct = [result for result in settled if abs(result[3]) <= TOLERANCE_PCT]
    mean_period = sum(result[1] - result[0] for result in correct) / len(correct)
    print(f"fdiv_mhz = {1e-6 / mean_period:.4f}")
    # Take the ratio over the later half of the settled periods. The divider
    # delay still drifts by tens of picoseconds for a few periods after wake,
    # which shortens those periods by up to 0.15 %.
    late = settled[len(settled) // 2:]
    window_ratio = edges.period_ratios([late[0][0], late[-1][1]], vco_edges)[0]
    if window_ratio is not None:
        print(f"ratio_measured = {window_ratio / len(late):.2f}")
    print(f"vco_ghz = {1e-9 / vco_mean:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
