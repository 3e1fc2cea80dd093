# ============================================================================
# test_model.py   model bench fit, parsing and figures on known inputs
# ============================================================================

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402


# ----------------------------------------------------------------------------
# Tank frequency
# ----------------------------------------------------------------------------

def tank_waves(frequency, peak, duration, step, vbv=0.72):
    times = [k * step for k in range(int(duration / step) + 1)]
    vcop = [0.6 + 0.5 * peak * math.sin(2 * math.pi * frequency * t) for t in times]
    vcon = [0.6 - 0.5 * peak * math.sin(2 * math.pi * frequency * t) for t in times]
    return times, [vcop, vcon, [vbv] * len(times)]


def test_known_sine_gives_frequency_and_bias():
    times, signals = tank_waves(5.2e9, 1.0, 9e-9, 2e-12)
    frequency, vbv = model.tank_frequency(times, signals, 5e-9)
    assert frequency == pytest.approx(5.2e9, rel=1e-4)
    assert vbv == pytest.approx(0.72, rel=1e-6)


def test_swapped_tank_nodes_keep_the_frequency():
    times, (vcop, vcon, vbv) = tank_waves(4.9e9, 1.0, 9e-9, 2e-12)
    frequency, _ = model.tank_frequency(times, [vcon, vcop, vbv], 5e-9)
    assert frequency == pytest.approx(4.9e9, rel=1e-4)


def test_dead_tank_fails():
    times, signals = tank_waves(5.2e9, 0.0, 9e-9, 2e-12)
    with pytest.raises(model.BenchError):
        model.tank_frequency(times, signals, 5e-9)


def test_run_shorter_than_settling_fails():
    times, signals = tank_waves(5.2e9, 1.0, 4e-9, 2e-12)
    with pytest.raises(model.BenchError):
        model.tank_frequency(times, signals, 5e-9)


def test_missing_vector_fails():
    times, signals = tank_waves(5.2e9, 1.0, 9e-9, 2e-12)
    with pytest.raises(model.BenchError):
        model.tank_frequency(times, signals[:2], 5e-9)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("knee, temp_c", [(0.68, -40.0), (0.79, 27.0), (0.97, 125.0)])
def test_fit_recovers_known_parameters(knee, temp_c):
    width = model.edge_width(temp_c)
    top, gain = 5.6e9, 480e6
    frequencies = [model.model_frequency(v, top, gain, knee, width) for v in model.FIT_VCTRLS]
    fitted = model.fit_band(frequencies, width, 0.75)
    assert fitted[0] == pytest.approx(top, rel=1e-9)
    assert fitted[1] == pytest.approx(gain, rel=1e-6)
    assert fitted[2] == pytest.approx(knee, abs=1e-6)


def test_fit_of_a_curve_that_falls_fails():
    with pytest.raises(model.BenchError):
        model.fit_band([5.3e9, 5.2e9, 5.1e9], model.edge_width(27.0), 0.79)


def test_slope_falls_past_the_knee():
    width = model.edge_width(-40.0)
    below = model.shape(0.4, 0.6, width) - model.shape(0.3, 0.6, width)
    above = model.shape(1.0, 0.6, width) - model.shape(0.9, 0.6, width)
    assert below == pytest.approx(0.1 * (1 + model.RESIDUAL), rel=0.02)
    assert above == pytest.approx(0.1 * model.RESIDUAL, rel=0.05)


# ----------------------------------------------------------------------------
# Model output
# ----------------------------------------------------------------------------

def model_lines(skip=None, extra=""):
    lines = ["VCD info: nothing dumped"]
    for band in model.BANDS:
        for vctrl in model.VCTRLS:
            if (band, vctrl) != skip:
                lines.append(f"band {band} vctrl {vctrl:.3f} freq_hz {5.0e9 + band * 1e8 + vctrl * 1e8:.9e}")
    lines.append(extra)
    lines.append("benches/model_tb.sv:40: $finish called at 9000000000 (1fs)")
    return "\n".join(lines)


def test_model_output_is_read_by_point():
    found = model.parse_model_output(model_lines())
    assert len(found) == 20
    assert found[(2, 0.6)] == pytest.approx(5.26e9)
    assert found[(0, 1.0)] == pytest.approx(5.1e9)


def test_missing_model_point_fails():
    with pytest.raises(model.BenchError):
        model.parse_model_output(model_lines(skip=(3, 0.8)))


@pytest.mark.parametrize("extra", [
    "band 1 vctrl 0.400 freq_hz five",
    "band 1 vctrl 0.400 freq_hz -5.0e9",
    "band 1 vctrl 0.400 freq_hz nan",
    "band 1 vctrl 0.4OO freq_hz 5.0e9",
])
def test_garbled_model_line_fails(extra):
    with pytest.raises(model.BenchError):
        model.parse_model_output(model_lines(skip=(1, 0.4), extra=extra))


def test_model_point_given_twice_fails():
    with pytest.raises(model.BenchError):
        model.parse_model_output(model_lines(extra="band 1 vctrl 0.400 freq_hz 5.2e9"))


def test_empty_model_output_fails():
    with pytest.raises(model.BenchError):
        model.parse_model_output("")


# ----------------------------------------------------------------------------
# Model in Icarus against its equation
# ----------------------------------------------------------------------------

def test_icarus_model_follows_the_fitted_equation(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    temp_c = -40.0
    fits = {0: (5.66e9, 505e6, 0.70), 1: (5.47e9, 470e6, 0.69),
            2: (5.27e9, 420e6, 0.69), 3: (5.06e9, 380e6, 0.686)}
    params = tmp_path / "test.svh"
    params.write_text(model.params_text("test", temp_c, fits, "a test"))
    found = model.run_model(str(tmp_path), str(params))
    width = model.edge_width(temp_c)
    for (band, vctrl), frequency in found.items():
        assert frequency == pytest.approx(model.model_frequency(vctrl, *fits[band], width), rel=1e-7)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_frequency_error_sign_and_size():
    transistors = {(0, 0.4): 5.0e9, (0, 0.8): 5.2e9}
    model_values = {(0, 0.4): 5.05e9, (0, 0.8): 5.148e9}
    errors = model.frequency_errors(transistors, model_values, list(transistors))
    assert errors[(0, 0.4)] == pytest.approx(1.0)
    assert errors[(0, 0.8)] == pytest.approx(-1.0)


def test_segment_gain_errors_on_known_steps():
    transistors = {(0, v): 5.0e9 + step for v, step in zip(model.VCTRLS, (0, 100e6, 200e6, 240e6, 244e6))}
    model_values = {(0, v): 5.0e9 + step for v, step in zip(model.VCTRLS, (0, 90e6, 200e6, 250e6, 249e6))}
    errors = model.segment_gain_errors(transistors, model_values, 0)
    assert errors[(0.2, 0.4)] == pytest.approx(-10.0)
    assert errors[(0.4, 0.6)] == pytest.approx(10.0)
    assert errors[(0.6, 0.8)] == pytest.approx(25.0)
    assert errors[(0.8, 1.0)] == pytest.approx(-125.0)


def test_flat_transistor_segment_fails():
    transistors = {(0, v): 5.0e9 for v in model.VCTRLS}
    with pytest.raises(model.BenchError):
        model.segment_gain_errors(transistors, transistors, 0)


@pytest.mark.parametrize("values", [[-3.0, 2.0, 1.0], [1.0, 2.0, -3.0]])
def test_worst_keeps_the_largest_magnitude_in_either_order(values):
    assert model.worst(values) == -3.0
