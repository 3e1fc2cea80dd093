#!/usr/bin/env python3
# ============================================================================
# counters.py   counter testbench and reset test in Icarus
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (
    "rtl/counters.sv",
    "model/prescaler.sv",
    "model/vco.sv",
    "model/alnair.sv",
    "benches/counters_tb.sv",
)
FIGURES = ("failures", "unknown_outputs")
# the committed parameters, so a fresh clone runs with no simulation
PARAMS = "model/params/tt.svh"
DONE = "counters_tb done"
MESSAGES_SHOWN = 20


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(root, work, vctrl, band):
    """Compiles and runs the testbench; returns what it printed."""
    work.mkdir(parents=True, exist_ok=True)
    image = work / "counters_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", f'-DVCO_PARAMS="{root / PARAMS}"', "-o", str(image),
         *(str(root / source) for source in SOURCES)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stderr + compiled.stdout)
    ran = subprocess.run(
        ["vvp", "-n", str(image), f"+vctrl={vctrl}", f"+band={band}"],
        capture_output=True, text=True, cwd=work)
    (work / "counters_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}:\n" + ran.stderr)
    return ran.stdout


def parse(text):
    """Figures of a finished run, as name to number."""
    lines = [line.strip() for line in text.splitlines()]
    if DONE not in lines:
        raise BenchError("the testbench did not run to its end")
    figures = {}
    for line in lines:
        found = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError("the testbench printed no " + ", ".join(missing))
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--work", type=Path)
    parser.add_argument("--vctrl", type=float, default=0.6)
    parser.add_argument("--band", type=int, default=2, choices=range(4))
    args = parser.parse_args()
    work = args.work or Path(os.environ.get("SIGNOFF_DIR", args.root / "build")) / "counters"

    text = simulate(args.root.resolve(), work.resolve(), args.vctrl, args.band)
    figures = parse(text)

    messages = [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in messages[:MESSAGES_SHOWN]:
        print(line)
    if len(messages) > MESSAGES_SHOWN:
        print(f"... {len(messages) - MESSAGES_SHOWN} more in {work / 'counters_tb.log'}")
    for line in text.splitlines():
        if re.match(r"\w+ = ", line.strip()) and line.split()[0] in figures:
            print(line.strip())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"counters: {error}", file=sys.stderr)
        sys.exit(1)
