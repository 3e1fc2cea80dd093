#!/usr/bin/env python3
# ============================================================================
# vco_tuning.py   VCO band coverage, amplitude and core current
# ============================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, "tools")
import edges  # noqa: E402

BANDS = (0, 1, 2, 3)
VCTRLS = (0.2, 0.6, 1.0)
TARGET_GHZ = 5.25

# Periods are counted at the lowest frequency a band can reach.
F_FLOOR_HZ = 4.4e9
SETTLE_PERIODS = 120
WINDOW_PERIODS = 40
MIN_EDGES = 30
STEPS_PER_PERIOD = 40

# ---- Probed nodes -----------------------------------------------------------
# Terminal voltages of the VCO devices, as wrdata columns.
NODES = {
    "vcop": "v(vcop)", "vcon": "v(vcon)", "vdd": "v(vdd_vco)", "vctrl": "v(vctrl)",
    "gn1": "v(xvco.gn1)", "gn2": "v(xvco.gn2)", "ns": "v(xvco.ns)", "pdb": "v(xvco.pdb)",
    "vgp": "v(xvco.vgp)", "vgn": "v(xvco.vgn)",
    "d0p": "v(xvco.d0p)", "d0n": "v(xvco.d0n)", "g0": "v(xvco.g0)",
    "d1p": "v(xvco.d1p)", "d1n": "v(xvco.d1n)", "g1": "v(xvco.g1)",
}

# drain, gate, source, bulk
DEVICES = {
    "pmos_pair": [("vcop", "vcon", "vdd", "vdd"), ("vcon", "vcop", "vdd", "vdd")],
    "nmos_pair": [("vcop", "gn1", "ns", "0"), ("vcon", "gn2", "ns", "0")],
    "footer": [("ns", "pdb", "0", "0")],
    "varactor": [("vctrl", "vgp", "vctrl", "0"), ("vctrl", "vgn", "vctrl", "0")],
    "band_switch": [("d0p", "g0", "d0n", "0"), ("d1p", "g1", "d1n", "0")],
}


# The tank's mean steps as the oscillation builds up, and the pair coupling
# capacitors carry the step onto VBN, which then drains through the replica
# in about 26 ns at ss_cold. VBN and VBV are held at their operating point
# until the pair gates have drained through their resistors.
HOLD_S = 25e-9


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def hold_text(release):
    """Bench switches that keep VBN and VBV at their operating point until release."""
    lines = [".model hold_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e13)",
             f"VHOLD hold 0 pwl(0 1 {release:.4e} 1 {release + 1e-10:.4e} 0)"]
    for name, node in (("BN", "vbn"), ("BV", "vbv")):
        lines += [f"RS{name}  {node}  {node}_op  1meg",
                  f"CS{name}  {node}_op  0  1u",
                  f"EH{name}  {node}_drv  0  {node}_op  0  1",
                  f"RH{name}  {node}_drv  {node}_sw  50",
                  f"SH{name}  {node}_sw  {node}  hold  0  hold_switch"]
    return "\n".join(lines)


def circuit_text(band, vctrl_source):
    """Supplies, bias, VCO, inductor and divider load; vctrl_source is VCT's value."""
    return f"""* ---- Supplies and inputs ----
VDDV  vdd_vco   0  {{vdd}}
VDDB  vdd_bias  0  {{vdd}}
VDDD  vdd_div   0  {{vdd}}
IREF  vdd_bias  iref  {{iref}}
VPD   pd        0  0
VB0   band0_src 0  {{vdd*{band % 2}}}
VB1   band1_src 0  {{vdd*{band // 2}}}
RB0   band0_src band0  1k
RB1   band1_src band1  1k
VCT   vctrl_src 0  {vctrl_source}
RCT   vctrl_src vctrl  1k
CCT   vctrl     0  2p

* ---- Bias, VCO, inductor and divider load ----
XBIAS iref pd vbn vbv vbc1 vbc2 vm vdd_bias 0 bias
XVCO  vcop vcon vctrl band0 band1 pd vbn vbv vm vdd_vco 0 vco
XIND  vcop vcon ind_lumped
XDIV  vcop vcon vbc1 dp dn vdd_div 0 div2_full

* div2_quad clock coupling seen from DP and DN
XLDP  dp   0 cparasitic c=25f
XLDN  dn   0 cparasitic c=25f

* tank straps to the core and bias lines across the macro
XWTP  vcop 0 cparasitic c=6f
XWTN  vcon 0 cparasitic c=6f
XWBN  vbn  0 cparasitic c=10f
XWBV  vbv  0 cparasitic c=10f
XWC1  vbc1 0 cparasitic c=10f
XWVM  vm   0 cparasitic c=10f
"""


def deck_text(header, netlist, band, vctrl, wave):
    period = 1.0 / F_FLOOR_HZ
    stop = (SETTLE_PERIODS + WINDOW_PERIODS) * period
    step = period / STEPS_PER_PERIOD
    probes = " ".join(NODES.values())
    return f"""VCO tuning point, BAND {band}, VCTRL {vctrl} V
.include {header}
.include {netlist}

{circuit_text(band, vctrl)}
* ---- Start-up hold of the bias rails ----
{hold_text(HOLD_S)}

* A symmetric netlist has no noise to start from: a 100 ps pulse kicks the
* tank, and the divider starts from one valid state.
IKICK 0 vcop pwl(0 0 50p 20u 100p 0)
.ic v(dp)={{vdd}} v(dn)={{vdd-0.4}}

.save {probes} i(VDDV)
.tran {step:.4e} {stop:.4e} 0 {step:.4e}

.control
run
wrdata {wave} i(VDDV) {probes}
.endc
.end
"""


def run_ngspice(directory, name, text):
    """Write NAME.sp, run it in batch and keep its log; returns the log."""
    with open(os.path.join(directory, name + ".sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=directory,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    return log


def run_point(directory, header, netlist, band, vctrl):
    name = f"vco_b{band}_v{vctrl:.1f}"
    wave = name + ".txt"
    log = run_ngspice(directory, name, deck_text(header, netlist, band, vctrl, wave))
    for line in log.splitlines():
        if re.search(r"\berror\b|timestep too small|singular matrix", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()}")
    return name, os.path.join(directory, wave)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def tank_figures(times, current, waves, settle):
    """Frequency, differential peak and mean VCO current after settle, and the largest device voltage."""
    start = next((k for k, time in enumerate(times) if time >= settle), None)
    if start is None:
        raise BenchError("run ends before the settling time")
    window = times[start:]
    differential = [p - n for p, n in zip(waves["vcop"][start:], waves["vcon"][start:])]

    rising = edges.crossings(window, differential, 0.0, "rise")
    if len(rising) < MIN_EDGES:
        raise BenchError(f"{len(rising)} rising zero crossings after settling, need {MIN_EDGES}")
    lengths = edges.periods(rising)
    frequency = 1.0 / (sum(lengths) / len(lengths))

    # whole periods only, so the peak search sees every phase equally
    first, last = rising[0], rising[-1]
    inside = [k for k, time in enumerate(window) if first <= time <= last]
    peak = (max(differential[k] for k in inside) - min(differential[k] for k in inside)) / 2.0

    # time average: the simulator's steps are not equal
    charge = sum((window[k + 1] - window[k]) * (current[start + k] + current[start + k + 1]) / 2.0
                 for k in inside[:-1])
    supply = -charge / (window[inside[-1]] - window[inside[0]])

    # device voltages over the whole run, start-up included
    worst = 0.0
    for terminals in DEVICES.values():
        for device in terminals:
            columns = [waves[node] if node != "0" else None for node in device]
            for a in range(4):
                for b in range(a + 1, 4):
                    for k in range(len(times)):
                        va = columns[a][k] if columns[a] is not None else 0.0
                        vb = columns[b][k] if columns[b] is not None else 0.0
                        worst = max(worst, abs(va - vb))
    return frequency, peak, supply, worst


def continuous_range(spans, target):
    """Ends of the union of [low, high] spans that holds target, or (target, target)."""
    usable = sorted((low, high) for low, high in spans if high > low)
    merged = []
    for low, high in usable:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= target <= high:
            return low, high
    return target, target


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    directory = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    iref = float(os.environ["SIGNOFF_IREF"])
    settle = SETTLE_PERIODS / F_FLOOR_HZ

    points = [(band, vctrl) for band in BANDS for vctrl in VCTRLS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {point: pool.submit(run_point, directory, header, netlist, *point) for point in points}

    results = {}
    failed = False
    for point, job in jobs.items():
        try:
            name, wave = job.result()
            times, signals = edges.read_wrdata(wave)
            if len(signals) != 1 + len(NODES):
                raise BenchError(f"{name}: {len(signals)} vectors in {wave}, expected {1 + len(NODES)}")
            waves = dict(zip(NODES, signals[1:]))
            results[point] = tank_figures(times, signals[0], waves, settle) + (-signals[0][0],)
        except (BenchError, edges.EdgeError) as error:
            print(f"vco_tuning: {error}", file=sys.stderr)
            failed = True
    if failed:
        return 1

    for (band, vctrl), (frequency, peak, supply, worst, start_current) in sorted(results.items()):
        print(f"# band {band} vctrl {vctrl:.1f}: {frequency / 1e9:.4f} GHz, "
              f"{peak * 1e3:.0f} mV peak, {supply * 1e3:.3f} mA, {worst:.3f} V")

    spans = []
    for band in BANDS:
        low, mid, high = (results[(band, vctrl)][0] / 1e9 for vctrl in VCTRLS)
        if not low < mid < high:
            print(f"# band {band}: frequency does not rise with VCTRL", file=sys.stderr)
        spans.append((low, high))
        print(f"band{band}_low_ghz = {low:.4f}")
        print(f"band{band}_high_ghz = {high:.4f}")

    cover_low, cover_high = continuous_range(spans, TARGET_GHZ)
    print(f"cover_low_ghz = {cover_low:.4f}")
    print(f"cover_high_ghz = {cover_high:.4f}")

    print(f"amp_min_mv = {min(r[1] for r in results.values()) * 1e3:.1f}")

    # the operating point before start-up shows the mirror; the running
    # current includes the rise from the gate swing
    core = max(r[2] for r in results.values())
    start_core = max(r[4] for r in results.values())
    print(f"core_ma = {core * 1e3:.3f}")
    print(f"core_ratio = {core / iref:.1f}")
    print(f"core_dc_ma = {start_core * 1e3:.3f}")
    print(f"core_dc_ratio = {start_core / iref:.1f}")

    print(f"vmax_device_v = {max(r[3] for r in results.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
