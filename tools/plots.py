#!/usr/bin/env python3
# ============================================================================
# plots.py   datasheet plots from named bench runs
# ============================================================================

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import edges  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import model as vco_model  # noqa: E402

RATIO = 63
RELEASE_S = 2e-9
TOLERANCE_PCT = 0.5
VCO_AVERAGE = 16


class PlotError(Exception):
    pass


def find_one(run, name):
    found = sorted(glob.glob(os.path.join(run, "**", name), recursive=True))
    if not found:
        raise PlotError(f"no {name} under {run}")
    return found[0]


def stamp(axes, text):
    axes.set_title(text, fontsize=7, color="0.35", loc="right")


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def wake(run, vdd, label, output):
    times, (tank, fdiv) = edges.read_wrdata(find_one(run, "macro_wave.txt"))
    vco_edges = edges.crossings(times, tank, 0.0, "rise")
    out_edges = [t for t in edges.crossings(times, fdiv, vdd / 2, "rise") if t > RELEASE_S]
    if len(vco_edges) < 2 * VCO_AVERAGE or len(out_edges) < 3:
        raise PlotError("too few edges in the macro waveform")

    # VCO frequency, averaged over a few periods
    vco_t, vco_f = [], []
    for k in range(VCO_AVERAGE, len(vco_edges), VCO_AVERAGE // 2):
        if vco_edges[k - VCO_AVERAGE] < RELEASE_S:
            continue
        span = vco_edges[k] - vco_edges[k - VCO_AVERAGE]
        vco_t.append(0.5 * (vco_edges[k] + vco_edges[k - VCO_AVERAGE]) - RELEASE_S)
        vco_f.append(VCO_AVERAGE / span / 1e9)

    # each divided period against 63 VCO periods
    ratios = edges.period_ratios(out_edges, vco_edges)
    out_t, out_e = [], []
    for end, ratio in zip(out_edges[1:], ratios):
        if ratio is not None:
            out_t.append(end - RELEASE_S)
            out_e.append(100.0 * (ratio - RATIO) / RATIO)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True)
    top.plot([t * 1e9 for t in vco_t], vco_f, color="tab:blue", linewidth=1.2)
    top.set_ylabel("VCO frequency (GHz)")
    top.grid(alpha=0.3)
    bottom.plot([t * 1e9 for t in out_t], out_e, "o-", color="tab:red", markersize=3)
    bottom.axhspan(-TOLERANCE_PCT, TOLERANCE_PCT, color="tab:green", alpha=0.15)
    if out_t:
        for axes in (top, bottom):
            axes.axvline(out_t[0] * 1e9, color="0.5", linestyle="--", linewidth=0.8)
    bottom.set_ylim(-3, 3)
    bottom.set_xlim(left=0)
    bottom.set_ylabel("period error (%)")
    bottom.set_xlabel("time after PD release (ns)")
    bottom.grid(alpha=0.3)
    stamp(bottom, label)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"wrote {output}")


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

POINT = re.compile(r"^# band (\d) vctrl (\d+\.\d+): transistors ([0-9.]+) GHz")
PARAMETER = re.compile(r"^localparam real (\w+)\s*=\s*([-+0-9.eE]+);")


def read_points(path):
    points = {}
    with open(path) as handle:
        for line in handle:
            match = POINT.match(line.strip())
            if match:
                points.setdefault(int(match.group(1)), []).append((float(match.group(2)), float(match.group(3))))
    return {band: sorted(values) for band, values in points.items()}


def read_parameters(path):
    with open(path) as handle:
        return {m.group(1): float(m.group(2)) for m in map(PARAMETER.match, handle) if m}


def model_ghz(parameters, band, vctrl):
    width = vco_model.edge_width(parameters["TEMP_C"])
    return vco_model.model_frequency(vctrl, parameters[f"TOP_HZ_{band}"], parameters[f"GAIN_HZ_PER_V_{band}"],
                                     parameters[f"KNEE_V_{band}"], width) / 1e9


def tuning(runs, label, output):
    figure, axes = plt.subplots(figsize=(6.0, 4.0))
    styles = ["-", ":", "--", "-."]
    colors = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    grid = [0.2 + 0.01 * k for k in range(81)]
    for number, run in enumerate(runs):
        corner, folder = run.split("=", 1)
        points = read_points(os.path.join(folder, "command.log"))
        parameters = read_parameters(os.path.join(folder, f"{corner}.svh"))
        if not points or "TEMP_C" not in parameters:
            raise PlotError(f"no band frequencies or parameters in {folder}")
        for band, values in points.items():
            axes.plot([v for v, _ in values], [f for _, f in values], "o", markersize=4,
                      color=colors[band], label=f"BAND {band}" if number == 0 else None)
            axes.plot(grid, [model_ghz(parameters, band, v) for v in grid], styles[number % 4],
                      color=colors[band], linewidth=1.0)
    axes.axhspan(5.15, 5.35, color="0.88", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("VCO frequency (GHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    stamp(axes, label)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="plot", required=True)
    wake_parser = commands.add_parser("wake")
    wake_parser.add_argument("run")
    wake_parser.add_argument("--vdd", type=float, required=True)
    wake_parser.add_argument("--label", required=True)
    wake_parser.add_argument("--output", default="doc/images/wake_up.png")
    tuning_parser = commands.add_parser("tuning")
    tuning_parser.add_argument("runs", nargs="+", help="CORNER=FOLDER holding the model bench's command.log and CORNER.svh")
    tuning_parser.add_argument("--label", required=True)
    tuning_parser.add_argument("--output", default="doc/images/tuning_curves.png")
    arguments = parser.parse_args(argv)
    try:
        if arguments.plot == "wake":
            wake(arguments.run, arguments.vdd, arguments.label, arguments.output)
        else:
            tuning(arguments.runs, arguments.label, arguments.output)
    except (PlotError, edges.EdgeError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
