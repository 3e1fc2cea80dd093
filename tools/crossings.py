#!/usr/bin/env python3
# ============================================================================
# crossings.py   block benches at the crossings, written to doc/crossings.rst
# ============================================================================

import argparse
import os
import re
import subprocess
import sys

LOCKED = "signoff/alnair.toml"
PASSIVES = "tools/crossings.toml"
OUTPUT = "doc/crossings.rst"

# ---- Crossings --------------------------------------------------------------
# name, description, configuration, corner, settings
CROSSINGS = [
    ("slow_cold_high", "ss, 1.32 V, -40 C, wcs R and C", LOCKED, "ss_cold", ["vdd=1.32"]),
    ("fast_hot_low", "ff, 1.08 V, 125 C, bcs R and C", LOCKED, "ff_hot", ["vdd=1.08"]),
    ("fast_cold_high", "ff, 1.32 V, -40 C, bcs R and C", LOCKED, "ff_hot", ["temp=-40"]),
    ("slow_bcs", "ss, 1.08 V, 125 C, bcs R and C", PASSIVES, "ss_bcs", []),
    ("fast_wcs", "ff, 1.32 V, 125 C, wcs R and C", PASSIVES, "ff_wcs", []),
]

# ---- Benches ----------------------------------------------------------------
# name, blocks, settings
BENCHES = [
    ("vco_tuning", "VCO, bias", []),
    ("quad", "div2_full, div2_quad", []),
    ("core", "phase_sel, tspc_div2", ["fin=5.6e9", "mc=0,1", "vin_pk=0.4"]),
    ("standby", "all analog blocks", []),
    ("macro", "whole macro", []),
]

# The quad bench's only row is its mismatch run, which the crossings leave
# out, so its swing and phase error are printed without a limit.
PRINTED = {"quad": ["dp_amp_mv", "i_amp_mv", "q_amp_mv", "phase_error_deg"]}

ROW = re.compile(r"^row (\w+), ([^:]+): (\S+) (\S+) \((at (?:most|least) [^)]+)\) at (.+)$")


class CrossingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(bench, bench_settings, crossing, jobs):
    """Rows judged by one signoff sim of bench at crossing: (row, worst, limit, state, where)."""
    name, _, config, corner, settings = crossing
    command = ["signoff", "sim", config, bench, "-j", str(jobs), "--corner", corner, "--samples", "0",
               "--out", f"build/crossings/{bench}.{name}"]
    for setting in settings + bench_settings:
        command += ["--at", setting]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    print(text, end="", flush=True)

    return judged(bench, name, result.stdout, result.returncode)


def judged(bench, name, output, code):
    """Rows in the output of one signoff sim; a run with no figures or no rows fails."""
    figures = [line for line in output.splitlines() if re.match(rf"{bench} [^:]*: \w+=", line)]
    rows = []
    for line in output.splitlines():
        match = ROW.match(line.strip())
        if match:
            row, state, worst, unit, limit, where = match.groups()
            rows.append((row, f"{worst} {unit}", limit, state, where))
    if not figures:
        raise CrossingError(f"{bench} at {name}: no figures printed (exit {code})")
    if not rows and bench in PRINTED and code == 0:
        for line in figures:
            where, values = line.split(": ", 1)
            found = dict(item.split("=", 1) for item in values.split(", "))
            for figure in PRINTED[bench]:
                if figure not in found:
                    raise CrossingError(f"{bench} at {name}: {figure} not printed")
                rows.append((figure, found[figure], "no row", "printed", where[len(bench) + 1:]))
    if not rows:
        raise CrossingError(f"{bench} at {name}: no row judged (exit {code})")
    return rows


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if changed else "")


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def document(results, benches, source):
    lines = [
        "=========================",
        "Alnair Crossing Runs",
        "=========================",
        "",
        "1. Crossings",
        "============",
        "",
        "Each block's shortest bench runs once at each crossing below, outside CI, on the "
        "schematic with estimated wire loads. The passive crossings take a locked hot corner "
        "with its resistors and capacitors at the other extreme, from tools/crossings.toml.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Devices, supply, temperature, passives",
    ]
    for name, description, *_ in CROSSINGS:
        lines += [f"   * - {name}", f"     - {description}"]

    lines += [
        "",
        "2. Results",
        "==========",
        "",
        f"This table is generated by tools/crossings.py (make crossings) from commit {source}. "
        "Each line is one row, its worst figure at the crossing, the run that gave it, and its limit. "
        "A row with settings of its own keeps them, so its run can differ from the crossing's.",
        "",
    ]
    if len(benches) < len(BENCHES):
        lines += [f"This run covers {', '.join(bench[0] for bench in benches)} only.", ""]
    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Blocks",
        "     - Crossing",
        "     - Row",
        "     - Figure",
        "     - Run",
        "     - Limit",
        "     - State",
    ]
    for bench, blocks, _ in benches:
        for crossing, *_ in CROSSINGS:
            for row, figure, limit, state, where in results[(bench, crossing)]:
                lines += [f"   * - {bench}", f"     - {blocks}", f"     - {crossing}", f"     - {row}",
                          f"     - {figure}", f"     - {where}", f"     - {limit}", f"     - {state}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=[bench[0] for bench in BENCHES],
                        help="run only these benches")
    parser.add_argument("--output", default=OUTPUT)
    # vco_tuning runs two simulations of its own in each run
    parser.add_argument("--jobs", type=int, default=1, help="runs of one bench at a time")
    arguments = parser.parse_args()

    benches = [bench for bench in BENCHES if not arguments.bench or bench[0] in arguments.bench]
    source = commit()
    results = {}
    try:
        for bench, _, settings in benches:
            for crossing in CROSSINGS:
                results[(bench, crossing[0])] = run(bench, settings, crossing, arguments.jobs)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(arguments.output), exist_ok=True)
    with open(arguments.output, "w") as handle:
        handle.write(document(results, benches, source))
    print(f"crossings: wrote {arguments.output} for {', '.join(bench[0] for bench in benches)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
