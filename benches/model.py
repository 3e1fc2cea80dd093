#!/usr/bin/env python3
# ============================================================================
# model.py   VCO model fit and its check against the transistors
# ============================================================================

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, "tools")
sys.path.insert(0, "benches")
import edges  # noqa: E402
import vco_tuning  # noqa: E402

BANDS = (0, 1, 2, 3)
FIT_VCTRLS = (0.2, 0.6, 1.0)
CHECK_VCTRLS = (0.4, 0.8)
VCTRLS = (0.2, 0.4, 0.6, 0.8, 1.0)
TARGET_GHZ = vco_tuning.TARGET_GHZ

# The tank swings fully within 2 ns, but VBN then returns to its operating
# point with a time constant of about 26 ns at ss_cold. The bias rails are
# held as in vco_tuning, and the frequency is read over its window.
START_S = vco_tuning.SETTLE_PERIODS / vco_tuning.F_FLOOR_HZ
STOP_S = (vco_tuning.SETTLE_PERIODS + vco_tuning.WINDOW_PERIODS) / vco_tuning.F_FLOOR_HZ
MIN_EDGES = 12
NODES = ("v(vcop)", "v(vcon)", "v(vbv)")

# ---- Fixed shape of the tuning curve ----------------------------------------
# Shared by every band and corner; only top, gain and knee are fitted.
EDGE_SLOPE = 2.05
SPAN_V = 0.8
RESIDUAL = 0.018
BOLTZMANN_OVER_Q = 8.617333e-5

MODEL_SOURCES = ("model/vco.sv", "benches/model_tb.sv")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Transistor points
# ----------------------------------------------------------------------------

def deck_text(header, netlist, band, vctrl, wave):
    step = 1.0 / vco_tuning.F_FLOOR_HZ / vco_tuning.STEPS_PER_PERIOD
    return f"""VCO model point, BAND {band}, VCTRL {vctrl} V
.include {header}
.include {netlist}

{vco_tuning.circuit_text(band, vctrl)}
* ---- Start-up hold of the bias rails ----
{vco_tuning.hold_text(vco_tuning.HOLD_S)}

* A symmetric netlist has no noise to start from: a 100 ps pulse kicks the
* tank, and the divider starts from one valid state.
IKICK 0 vcop pwl(0 0 50p 20u 100p 0)
.ic v(dp)={{vdd}} v(dn)={{vdd-0.4}}

.save {" ".join(NODES)}
.tran {step:.4e} {STOP_S:.4e} 0 {step:.4e}

.control
run
wrdata {wave} {" ".join(NODES)}
.endc
.end
"""


def run_point(directory, header, netlist, band, vctrl):
    name = f"model_b{band}_v{vctrl:.1f}"
    wave = name + ".txt"
    log = vco_tuning.run_ngspice(directory, name, deck_text(header, netlist, band, vctrl, wave))
    for line in log.splitlines():
        if re.search(r"\berror\b|timestep too small|singular matrix", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()}")
    return os.path.join(directory, wave)


def tank_frequency(times, signals, settle):
    """Mean frequency of VCOP - VCON and mean VBV after settle."""
    if len(signals) != len(NODES):
        raise BenchError(f"{len(signals)} vectors, expected {len(NODES)}")
    vcop, vcon, vbv = signals
    start = next((k for k, time in enumerate(times) if time >= settle), None)
    if start is None:
        raise BenchError("run ends before the settling time")
    window = times[start:]
    differential = [p - n for p, n in zip(vcop[start:], vcon[start:])]
    rising = edges.crossings(window, differential, 0.0, "rise")
    if len(rising) < MIN_EDGES:
        raise BenchError(f"{len(rising)} rising zero crossings after settling, need {MIN_EDGES}")
    frequency = (len(rising) - 1) / (rising[-1] - rising[0])

    # time average: the simulator's steps are not equal
    area = sum((window[k + 1] - window[k]) * (vbv[start + k] + vbv[start + k + 1]) / 2.0
               for k in range(len(window) - 1))
    return frequency, area / (window[-1] - window[0])


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def softplus(x):
    return x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))


def edge_width(temp_c):
    return EDGE_SLOPE * BOLTZMANN_OVER_Q * (temp_c + 273.15)


def shape(vctrl, knee, width):
    """Tuning curve of unit gain, zero at the knee on the residual line."""
    return (RESIDUAL * (vctrl - knee)
            - width * softplus((knee - vctrl) / width)
            + width * softplus((knee - SPAN_V - vctrl) / width))


def model_frequency(vctrl, top, gain, knee, width):
    return top + gain * shape(vctrl, knee, width)


def fit_band(frequencies, width, vbv):
    """Top, gain and knee through the frequencies at FIT_VCTRLS.

    The step ratio (f(1.0) - f(0.6)) / (f(0.6) - f(0.2)) fixes the knee. It
    rises with the knee on the branch that holds the solution, and the root
    nearest VBV on a rising branch is taken.
    """
    low, mid, high = frequencies
    if not low < mid < high:
        raise BenchError("frequency does not rise with VCTRL")
    target = (high - mid) / (mid - low)

    def excess(knee):
        s_low, s_mid, s_high = (shape(v, knee, width) for v in FIT_VCTRLS)
        return (s_high - s_mid) / (s_mid - s_low) - target

    grid = [-0.5 + 0.005 * k for k in range(601)]
    values = [excess(knee) for knee in grid]
    brackets = [(grid[k], grid[k + 1]) for k in range(len(grid) - 1)
                if values[k] < 0 <= values[k + 1]]
    if not brackets:
        raise BenchError(f"no knee gives the step ratio {target:.3f}")
    lower, upper = min(brackets, key=lambda pair: abs(pair[0] - vbv))
    for _ in range(60):
        middle = 0.5 * (lower + upper)
        if excess(middle) < 0:
            lower = middle
        else:
            upper = middle
    knee = 0.5 * (lower + upper)

    s_low, s_mid = shape(FIT_VCTRLS[0], knee, width), shape(FIT_VCTRLS[1], knee, width)
    gain = (mid - low) / (s_mid - s_low)
    top = low - gain * s_low
    return top, gain, knee


def params_text(corner, temp_c, fits, source):
    """Parameter file for model/vco.sv."""
    lines = [
        "// " + "=" * 76,
        f"// {corner}.svh   VCO model parameters at {corner}",
        "// " + "=" * 76,
        f"// Generated by benches/model.py in {source}.",
        "// Rerun that bench to change it.",
        "",
        f"localparam real TEMP_C     = {temp_c:.2f};",
        f"localparam real EDGE_SLOPE = {EDGE_SLOPE};",
        f"localparam real SPAN_V     = {SPAN_V};",
        f"localparam real RESIDUAL   = {RESIDUAL};",
        "",
    ]
    for band in BANDS:
        top, gain, knee = fits[band]
        lines += [
            f"localparam real TOP_HZ_{band}        = {top:.9e};",
            f"localparam real GAIN_HZ_PER_V_{band} = {gain:.9e};",
            f"localparam real KNEE_V_{band}        = {knee:.6f};",
        ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

LINE = re.compile(r"band (\d) vctrl (\d+\.\d+) freq_hz (\S+)$")


def parse_model_output(text):
    """Frequencies printed by model_tb, by (band, VCTRL); every point must be there once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("band"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise BenchError(f"garbled model line: {line.strip()}")
        band, vctrl = int(match.group(1)), round(float(match.group(2)), 3)
        try:
            frequency = float(match.group(3))
        except ValueError:
            raise BenchError(f"garbled model frequency: {line.strip()}") from None
        if not math.isfinite(frequency) or frequency <= 0:
            raise BenchError(f"model frequency not positive: {line.strip()}")
        if (band, vctrl) in found:
            raise BenchError(f"model point given twice: {line.strip()}")
        found[(band, vctrl)] = frequency
    missing = [(band, vctrl) for band in BANDS for vctrl in VCTRLS if (band, vctrl) not in found]
    if missing:
        raise BenchError(f"model gave no frequency at {missing[0]} and {len(missing) - 1} more points")
    return found


def run_model(directory, params):
    image = os.path.join(directory, "model.vvp")
    define = f'-DVCO_PARAMS="{os.path.abspath(params)}"'
    steps = (["iverilog", "-g2012", define, "-o", image, *MODEL_SOURCES],
             ["vvp", "-n", image])
    for command in steps:
        result = subprocess.run(command, capture_output=True, text=True)
        with open(os.path.join(directory, os.path.basename(command[0]) + ".log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited with {result.returncode}: {result.stderr.strip()}")
    return parse_model_output(result.stdout)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def frequency_errors(transistors, model, points):
    """Model against transistors in percent, by point."""
    return {point: 100.0 * (model[point] - transistors[point]) / transistors[point] for point in points}


def segment_gain_errors(transistors, model, band):
    """Model gain against transistor gain on each VCTRL segment, in percent."""
    errors = {}
    for low, high in zip(VCTRLS, VCTRLS[1:]):
        measured = transistors[(band, high)] - transistors[(band, low)]
        modelled = model[(band, high)] - model[(band, low)]
        if measured == 0:
            raise BenchError(f"band {band}: no frequency step from {low} to {high} V")
        errors[(low, high)] = 100.0 * (modelled - measured) / measured
    return errors


def worst(values):
    """Largest magnitude, sign kept."""
    return max(values, key=abs)


def source_name(corner):
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"],
                                capture_output=True, text=True)
        commit = result.stdout.strip() if result.returncode == 0 else "unknown"
    except OSError:
        commit = "unknown"
    return f"the model bench at {corner}, commit {commit}"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    directory = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    points = [(band, vctrl) for band in BANDS for vctrl in VCTRLS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {point: pool.submit(run_point, directory, header, netlist, *point) for point in points}

    transistors, vbv = {}, {}
    failed = False
    for point, job in jobs.items():
        try:
            times, signals = edges.read_wrdata(job.result())
            transistors[point], vbv[point] = tank_frequency(times, signals, START_S)
        except (BenchError, edges.EdgeError, vco_tuning.BenchError) as error:
            print(f"model: band {point[0]} vctrl {point[1]}: {error}", file=sys.stderr)
            failed = True
    if failed:
        return 1

    # ---- fit and parameter file ----
    width = edge_width(temp_c)
    fits = {}
    try:
        for band in BANDS:
            bias = sum(vbv[(band, vctrl)] for vctrl in VCTRLS) / len(VCTRLS)
            fits[band] = fit_band([transistors[(band, vctrl)] for vctrl in FIT_VCTRLS], width, bias)
            top, gain, knee = fits[band]
            print(f"# band {band}: knee {knee:.3f} V (VBV {bias:.3f} V), "
                  f"gain {gain / 1e6:.1f} MHz/V, top {top / 1e9:.4f} GHz")
        params = os.path.join(directory, f"{corner}.svh")
        with open(params, "w") as handle:
            handle.write(params_text(corner, temp_c, fits, source_name(corner)))
        model = run_model(directory, params)
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # ---- agreement ----
    errors = frequency_errors(transistors, model, points)
    for band, vctrl in points:
        print(f"# band {band} vctrl {vctrl:.1f}: transistors {transistors[(band, vctrl)] / 1e9:.5f} GHz, "
              f"model {model[(band, vctrl)] / 1e9:.5f} GHz, {errors[(band, vctrl)]:+.3f} %")
    checked = [errors[(band, vctrl)] for band in BANDS for vctrl in CHECK_VCTRLS]
    print(f"model_error_pct = {abs(worst(checked)):.3f}")

    # ---- gain per segment ----
    gains = []
    for band in BANDS:
        segments = segment_gain_errors(transistors, model, band)
        print(f"# band {band} gain error: " + ", ".join(
            f"{low:.1f}-{high:.1f} V {error:+.1f} %" for (low, high), error in segments.items()))
        gains += segments.values()
    print(f"gain_error_pct = {abs(worst(gains)):.1f}")

    # ---- the model's own coverage ----
    spans = [(model[(band, VCTRLS[0])] / 1e9, model[(band, VCTRLS[-1])] / 1e9) for band in BANDS]
    cover_low, cover_high = vco_tuning.continuous_range(spans, TARGET_GHZ)
    print(f"model_cover_low_ghz = {cover_low:.4f}")
    print(f"model_cover_high_ghz = {cover_high:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
