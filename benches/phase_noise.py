#!/usr/bin/env python3
# ============================================================================
# phase_noise.py   VCO phase-noise estimate at 1 MHz
# ============================================================================

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, "tools")
sys.path.insert(0, "benches")
import edges  # noqa: E402
import vco_tuning  # noqa: E402

TARGET_HZ = 5.25e9
OFFSET_HZ = 1e6
TOLERANCE_HZ = 10e6
# bands tried in turn, from the top, until one reaches TARGET_HZ
BANDS = (1, 2, 3)
BOLTZMANN = 1.380649e-23


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Carrier
# ----------------------------------------------------------------------------

def carrier(directory, header, netlist, band, vctrl):
    """Frequency and differential peak of a settled transient."""
    name, wave = vco_tuning.run_point(directory, header, netlist, band, vctrl)
    times, signals = edges.read_wrdata(wave)
    waves = dict(zip(vco_tuning.NODES, signals[1:]))
    settle = vco_tuning.SETTLE_PERIODS / vco_tuning.F_FLOOR_HZ
    frequency, peak, _, _ = vco_tuning.tank_figures(times, signals[0], waves, settle)
    return frequency, peak


def tune(directory, header, netlist):
    """Secant search on VCTRL for TARGET_HZ; returns the band, the best point and every point run."""
    for band in BANDS:
        with ThreadPoolExecutor(max_workers=2) as pool:
            low, high = pool.map(lambda v: carrier(directory, header, netlist, band, v), (0.2, 0.6))
        if low[0] <= TARGET_HZ:
            break
    else:
        raise BenchError(f"no band reaches {TARGET_HZ / 1e9:.3f} GHz at VCTRL 0.2 V")
    points = [(0.2, *low), (0.6, *high)]
    for _ in range(3):
        (v1, f1, _), (v2, f2, _) = points[-2], points[-1]
        if abs(f2 - TARGET_HZ) <= TOLERANCE_HZ:
            break
        if f2 == f1:
            raise BenchError("frequency does not move with VCTRL")
        vctrl = min(1.0, max(0.2, v2 + (TARGET_HZ - f2) * (v2 - v1) / (f2 - f1)))
        points.append((round(vctrl, 4), *carrier(directory, header, netlist, band, round(vctrl, 4))))
    best = min(points, key=lambda point: abs(point[1] - TARGET_HZ))
    return band, best, points


def tuning_gain(points, vctrl):
    """Slope in Hz/V between the two tuning points nearest to vctrl."""
    nearest = sorted(points, key=lambda point: abs(point[0] - vctrl))[:2]
    if len(nearest) < 2:
        raise BenchError("fewer than two tuning points")
    (v1, f1, *_), (v2, f2, *_) = nearest
    if v1 == v2:
        raise BenchError(f"two tuning points at the same VCTRL {v1} V")
    gain = (f2 - f1) / (v2 - v1)
    if not gain > 0:
        raise BenchError(f"tuning gain {gain:.4g} Hz/V is not positive")
    return gain


# ----------------------------------------------------------------------------
# Small-signal tank and noise
# ----------------------------------------------------------------------------

def circuit(band, vctrl):
    return vco_tuning.circuit_text(band, f"dc {vctrl} ac 0")


def small_signal_deck(header, netlist, band, vctrl, frequency):
    step = frequency * 1e-3
    return f"""VCO tank admittance and noise, BAND {band}, VCTRL {vctrl} V
.include {header}
.include {netlist}

{circuit(band, vctrl)}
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


def control_deck(header, netlist, band, vctrl):
    return f"""VCO varactor control noise, BAND {band}, VCTRL {vctrl} V
.include {header}
.include {netlist}

{circuit(band, vctrl)}
* mean of the two varactor gates, through noiseless halving sources
EGP   gate_half 0          xvco.vgp 0  0.5
EGN   gate_mean gate_half  xvco.vgn 0  0.5

.control
noise v(gate_mean,vctrl) VCT lin 1 {OFFSET_HZ:.6e} {OFFSET_HZ:.6e}
setplot noise1
let ss_control_density = onoise_spectrum
echo "ss control_density = $&ss_control_density"
.endc
.end
"""


def parse_values(log, wanted, run):
    """Values echoed as 'ss NAME = NUMBER'; every wanted name must be there."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"ss (\w+) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{run}: {line.strip()}") from None
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"{run}: no {', '.join(missing)}")
    bad = [name for name in wanted if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"{run}: {', '.join(bad)} not finite")
    return values


def run_deck(directory, name, text, wanted):
    try:
        log = vco_tuning.run_ngspice(directory, name, text)
    except vco_tuning.BenchError as error:
        raise BenchError(str(error)) from None
    return parse_values(log, wanted, name)


def small_signal(directory, header, netlist, band, vctrl, frequency):
    wanted = ("gm_n", "gm_p", "conductance", "susceptance_low", "susceptance_mid",
              "susceptance_high", "coupling", "noise_total")
    return run_deck(directory, "vco_small_signal",
                    small_signal_deck(header, netlist, band, vctrl, frequency), wanted)


def control_noise(directory, header, netlist, band, vctrl):
    """Noise density in V/sqrt(Hz) at OFFSET_HZ of the mean varactor gate less VCTRL."""
    values = run_deck(directory, "vco_control_noise", control_deck(header, netlist, band, vctrl),
                      ("control_density",))
    density = values["control_density"]
    if not density > 0:
        raise BenchError(f"control noise density {density:.4g} V/sqrt(Hz) is not positive")
    return density


# ----------------------------------------------------------------------------
# Phase-noise terms
# ----------------------------------------------------------------------------

def control_term(gain, density, offset):
    """Single-sideband phase noise per Hz from frequency modulation by a white density."""
    if not (gain > 0 and density > 0 and offset > 0):
        raise BenchError(f"control term needs positive gain, density and offset, "
                         f"got {gain}, {density}, {offset}")
    return (gain * density / offset) ** 2 / 2.0


def dbc(ratio):
    if not ratio > 0:
        raise BenchError(f"phase-noise ratio {ratio} is not positive")
    return 10 * math.log10(ratio)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    directory = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    try:
        band, (vctrl, frequency, peak), points = tune(directory, header, netlist)
        gain = tuning_gain(points, vctrl)
        values = small_signal(directory, header, netlist, band, vctrl, frequency)
        density = control_noise(directory, header, netlist, band, vctrl)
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
    control = control_term(gain, density, OFFSET_HZ)

    print(f"# tuned at BAND {band}, VCTRL {vctrl:.3f} V; negative conductance {negative * 1e3:.2f} mS")
    print("# pn_1mhz_dbc is an estimate: the Leeson fit of the tank's .noise plus the FM")
    print("# term of the varactor control voltage's .noise at 1 MHz, times the tuning gain;")
    print("# ngspice has no periodic noise analysis, and flicker upconversion in the pairs")
    print("# is not in the fit")
    print(f"f0_ghz = {frequency / 1e9:.4f}")
    print(f"tank_q = {quality:.2f}")
    print(f"noise_factor = {noise_factor:.2f}")
    print(f"carrier_dbm = {10 * math.log10(power / 1e-3):.2f}")
    print(f"tuning_gain_mhz_v = {gain / 1e6:.1f}")
    print(f"control_noise_nv = {density * 1e9:.2f}")
    print(f"pn_tank_1mhz_dbc = {dbc(leeson):.1f}")
    print(f"pn_control_1mhz_dbc = {dbc(control):.1f}")
    print(f"pn_1mhz_dbc = {dbc(leeson + control):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
