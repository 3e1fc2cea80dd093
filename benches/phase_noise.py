#!/usr/bin/env python3
# ============================================================================
# phase_noise.py   Leeson estimate of the VCO phase noise at 1 MHz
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

TARGET_HZ = 5.25e9
OFFSET_HZ = 1e6
TOLERANCE_HZ = 10e6
BAND = 1
BOLTZMANN = 1.380649e-23


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Carrier
# ----------------------------------------------------------------------------

def carrier(directory, header, netlist, vctrl):
    """Frequency and differential peak of a settled transient at BAND 1."""
    name, wave = vco_tuning.run_point(directory, header, netlist, BAND, vctrl)
    times, signals = edges.read_wrdata(wave)
    waves = dict(zip(vco_tuning.NODES, signals[1:]))
    settle = vco_tuning.SETTLE_PERIODS / vco_tuning.F_FLOOR_HZ
    frequency, peak, _, _ = vco_tuning.tank_figures(times, signals[0], waves, settle)
    return frequency, peak


def tune(directory, header, netlist):
    """Secant search on VCTRL for TARGET_HZ; returns VCTRL, frequency and peak."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(lambda v: carrier(directory, header, netlist, v), (0.2, 0.6))
    points = [(0.2, *low), (0.6, *high)]
    for _ in range(3):
        (v1, f1, _), (v2, f2, _) = points[-2], points[-1]
        if abs(f2 - TARGET_HZ) <= TOLERANCE_HZ:
            break
        if f2 == f1:
            raise BenchError("frequency does not move with VCTRL")
        vctrl = min(1.0, max(0.2, v2 + (TARGET_HZ - f2) * (v2 - v1) / (f2 - f1)))
        points.append((round(vctrl, 4), *carrier(directory, header, netlist, round(vctrl, 4))))
    best = min(points, key=lambda point: abs(point[1] - TARGET_HZ))
    return best


# ----------------------------------------------------------------------------
# Small-signal tank and noise
# ----------------------------------------------------------------------------

def small_signal_deck(header, netlist, vctrl, frequency):
    step = frequency * 1e-3
    return f"""VCO tank admittance and noise, BAND {BAND}, VCTRL {vctrl} V
.include {header}
.include {netlist}

* ---- Supplies and inputs ----
VDDV  vdd_vco   0  {{vdd}}
VDDB  vdd_bias  0  {{vdd}}
VDDD  vdd_div   0  {{vdd}}
IREF  vdd_bias  iref  {{iref}}
VPD   pd        0  0
VB0   band0_src 0  {{vdd*{BAND % 2}}}
VB1   band1_src 0  {{vdd*{BAND // 2}}}
RB0   band0_src band0  1k
RB1   band1_src band1  1k
VCT   vctrl_src 0  {vctrl}
RCT   vctrl_src vctrl  1k
CCT   vctrl     0  2p

* ---- Bias, VCO, inductor and divider load ----
XBIAS iref pd vbn vbv vbc1 vbc2 vm vdd_bias 0 bias
XVCO  vcop vcon vctrl band0 band1 pd vbn vbv vm vdd_vco 0 vco
XIND  vcop vcon ind_lumped
XDIV  vcop vcon vbc1 dp dn vdd_div 0 div2_full
XLDP  dp   0 cparasitic c=25f
XLDN  dn   0 cparasitic c=25f
XWTP  vcop 0 cparasitic c=6f
XWTN  vcon 0 cparasitic c=6f

* differential test current of 0.5 A through the tank port
IAP   0 vcop dc 0 ac 0.5
IAN   0 vcon dc 0 ac -0.5

.control
op
let gm_n = @n.xvco.xmn1.nsg13_lv_nmos[gm]
let gm_p = @n.xvco.xmp1.nsg13_lv_pmos[gm]
echo "ss gm_n = $&gm_n"
echo "ss gm_p = $&gm_p"

ac lin 3 {frequency - step:.6e} {frequency + step:.6e}
let admittance = 0.5 / (v(vcop) - v(vcon))
let conductance = real(admittance)
let susceptance = imag(admittance)
let coupling = real(v(xvco.gn1) / v(vcon))
let ss_conductance = conductance[1]
let ss_susceptance_low = susceptance[0]
let ss_susceptance_mid = susceptance[1]
let ss_susceptance_high = susceptance[2]
let ss_coupling = coupling[1]
echo "ss conductance = $&ss_conductance"
echo "ss susceptance_low = $&ss_susceptance_low"
echo "ss susceptance_mid = $&ss_susceptance_mid"
echo "ss susceptance_high = $&ss_susceptance_high"
echo "ss coupling = $&ss_coupling"

noise v(vcop,vcon) IAP lin 1 {frequency:.6e} {frequency:.6e} 1
setplot noise1
let ss_noise_total = onoise_spectrum
echo "ss noise_total = $&ss_noise_total"
.endc
.end
"""


def small_signal(directory, header, netlist, vctrl, frequency):
    deck = os.path.join(directory, "vco_small_signal.sp")
    with open(deck, "w") as handle:
        handle.write(small_signal_deck(header, netlist, vctrl, frequency))
    result = subprocess.run(["ngspice", "-b", "vco_small_signal.sp"], cwd=directory,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(directory, "vco_small_signal.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"small-signal run: ngspice exited with {result.returncode}")

    values = {}
    for line in log.splitlines():
        match = re.match(r"ss (\w+) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"small-signal run: {line.strip()}") from None
    wanted = ("gm_n", "gm_p", "conductance", "susceptance_low", "susceptance_mid",
              "susceptance_high", "coupling", "noise_total")
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"small-signal run: no {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    directory = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    try:
        vctrl, frequency, peak = tune(directory, header, netlist)
        values = small_signal(directory, header, netlist, vctrl, frequency)
    except (BenchError, vco_tuning.BenchError, edges.EdgeError) as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1

    # The pairs' negative conductance is added back, so the tank conductance
    # holds every loss, the pairs' own output conductance included.
    negative = (values["coupling"] * values["gm_n"] + values["gm_p"]) / 2.0
    tank = values["conductance"] + negative
    if tank <= 0:
        print(f"phase_noise: tank conductance {tank:.3e} S is not positive", file=sys.stderr)
        return 1
    slope = (values["susceptance_high"] - values["susceptance_low"]) / (2 * math.pi * frequency * 2e-3)
    quality = 2 * math.pi * frequency * slope / (2.0 * tank)

    # A noiseless VCO would still show the tank's own thermal noise, 4kT times
    # its conductance, through the same differential impedance.
    impedance_sq = 1.0 / (values["conductance"] ** 2 + values["susceptance_mid"] ** 2)
    reference = 4 * BOLTZMANN * temperature * tank * impedance_sq
    noise_factor = values["noise_total"] ** 2 / reference

    power = peak ** 2 * tank / 2.0
    leeson = 2 * noise_factor * BOLTZMANN * temperature / power * (frequency / (2 * quality * OFFSET_HZ)) ** 2

    print(f"# tuned at BAND {BAND}, VCTRL {vctrl:.3f} V; negative conductance {negative * 1e3:.2f} mS")
    print("# pn_1mhz_dbc is an estimate from .noise and a Leeson fit: ngspice has no")
    print("# periodic noise analysis, and flicker upconversion is not in the fit")
    print(f"f0_ghz = {frequency / 1e9:.4f}")
    print(f"tank_q = {quality:.2f}")
    print(f"noise_factor = {noise_factor:.2f}")
    print(f"carrier_dbm = {10 * math.log10(power / 1e-3):.2f}")
    print(f"pn_1mhz_dbc = {10 * math.log10(leeson):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
