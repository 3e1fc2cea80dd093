# ============================================================================
# test_phase_noise.py   control-path term, tuning gain and log values
# ============================================================================

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import phase_noise  # noqa: E402


# ----------------------------------------------------------------------------
# Control-path term
# ----------------------------------------------------------------------------

def test_known_density_and_gain_give_known_term():
    # 350 MHz/V and 18.7 nV/sqrt(Hz) give a peak deviation of 6.545 Hz/sqrt(Hz)
    term = phase_noise.control_term(350e6, 18.7e-9, 1e6)
    assert phase_noise.dbc(term) == pytest.approx(-106.69, abs=0.02)


def test_term_scales_with_the_square_of_gain_and_density():
    base = phase_noise.control_term(350e6, 18.7e-9, 1e6)
    assert phase_noise.control_term(700e6, 18.7e-9, 1e6) == pytest.approx(4 * base)
    assert phase_noise.control_term(350e6, 9.35e-9, 1e6) == pytest.approx(base / 4)
    assert phase_noise.control_term(350e6, 18.7e-9, 2e6) == pytest.approx(base / 4)


@pytest.mark.parametrize("gain, density", [(-350e6, 18.7e-9), (350e6, 0.0), (350e6, float("nan"))])
def test_bad_gain_or_density_fails(gain, density):
    with pytest.raises(phase_noise.BenchError):
        phase_noise.control_term(gain, density, 1e6)


def test_terms_add_as_powers():
    total = phase_noise.dbc(10 ** (-113.8 / 10) + 10 ** (-106.7 / 10))
    assert total == pytest.approx(-105.93, abs=0.02)


# ----------------------------------------------------------------------------
# Tuning gain
# ----------------------------------------------------------------------------

POINTS = [(0.2, 5.10e9, 1.0), (0.6, 5.30e9, 1.0), (0.5, 5.26e9, 1.0)]


def test_gain_comes_from_the_two_nearest_points():
    # nearest to 0.5 V are 0.5 and 0.6 V: 40 MHz over 0.1 V
    assert phase_noise.tuning_gain(POINTS, 0.5) == pytest.approx(400e6)


def test_falling_frequency_fails():
    with pytest.raises(phase_noise.BenchError):
        phase_noise.tuning_gain([(0.2, 5.3e9, 1.0), (0.6, 5.1e9, 1.0)], 0.6)


def test_repeated_point_fails():
    with pytest.raises(phase_noise.BenchError):
        phase_noise.tuning_gain([(0.2, 5.1e9, 1.0), (0.2, 5.1e9, 1.0)], 0.2)


# ----------------------------------------------------------------------------
# Values echoed by the small-signal runs
# ----------------------------------------------------------------------------

def test_echoed_values_are_read():
    log = "Circuit: x\nss control_density = 1.870000e-08\nss gm_n = 2.5e-02\n"
    values = phase_noise.parse_values(log, ("control_density", "gm_n"), "run")
    assert values == {"control_density": pytest.approx(18.7e-9), "gm_n": pytest.approx(0.025)}


@pytest.mark.parametrize("log", [
    "ss gm_n = 2.5e-02\n",
    "ss control_density = n/a\n",
    "ss control_density = nan\n",
])
def test_missing_or_garbled_value_fails(log):
    with pytest.raises(phase_noise.BenchError):
        phase_noise.parse_values(log, ("control_density",), "run")
