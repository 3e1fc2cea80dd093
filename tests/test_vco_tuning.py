# ============================================================================
# test_vco_tuning.py   coverage range and tank figures on known signals
# ============================================================================

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import vco_tuning  # noqa: E402


# ----------------------------------------------------------------------------
# Continuous range
# ----------------------------------------------------------------------------

SPANS = [(5.38, 5.60), (5.22, 5.44), (5.08, 5.29), (4.95, 5.15)]


@pytest.mark.parametrize("spans", [SPANS, SPANS[::-1]])
def test_overlapping_bands_merge_in_either_order(spans):
    assert vco_tuning.continuous_range(spans, 5.25) == pytest.approx((4.95, 5.60))


def test_gap_below_target_cuts_the_range():
    spans = [(5.38, 5.60), (5.22, 5.44), (4.95, 5.15)]
    assert vco_tuning.continuous_range(spans, 5.25) == pytest.approx((5.22, 5.60))
    assert vco_tuning.continuous_range(spans[::-1], 5.25) == pytest.approx((5.22, 5.60))


def test_no_band_reaching_target_gives_target_twice():
    spans = [(5.30, 5.60), (4.95, 5.20)]
    assert vco_tuning.continuous_range(spans, 5.25) == (5.25, 5.25)


def test_reversed_span_is_ignored():
    assert vco_tuning.continuous_range([(5.40, 5.10)], 5.25) == (5.25, 5.25)


# ----------------------------------------------------------------------------
# Tank figures
# ----------------------------------------------------------------------------

def sine_waves(frequency, peak, duration, step):
    times = [k * step for k in range(int(duration / step) + 1)]
    waves = {name: [0.0] * len(times) for name in vco_tuning.NODES}
    waves["vdd"] = [1.2] * len(times)
    waves["vcop"] = [0.6 + 0.5 * peak * math.sin(2 * math.pi * frequency * t) for t in times]
    waves["vcon"] = [0.6 - 0.5 * peak * math.sin(2 * math.pi * frequency * t) for t in times]
    return times, waves


def test_known_sine_gives_frequency_peak_and_current():
    times, waves = sine_waves(5.2e9, 0.8, 30e-9, 1e-12)
    current = [-2e-3] * len(times)
    frequency, peak, supply, worst = vco_tuning.tank_figures(times, current, waves, 5e-9)
    assert frequency == pytest.approx(5.2e9, rel=1e-4)
    assert peak == pytest.approx(0.8, rel=0.01)
    assert supply == pytest.approx(2e-3, rel=0.01)
    # PMOS pair: VDD against the lowest tank node
    assert worst == pytest.approx(1.2 - 0.2, abs=0.01)


def test_settling_past_the_run_fails():
    times, waves = sine_waves(5.2e9, 0.8, 5e-9, 1e-12)
    with pytest.raises(vco_tuning.BenchError):
        vco_tuning.tank_figures(times, [0.0] * len(times), waves, 10e-9)


def test_dead_tank_fails():
    times, waves = sine_waves(5.2e9, 0.0, 20e-9, 1e-12)
    with pytest.raises(vco_tuning.BenchError):
        vco_tuning.tank_figures(times, [0.0] * len(times), waves, 2e-9)
