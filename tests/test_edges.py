# ============================================================================
# test_edges.py   edge-period extractor on signals with known answers
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import edges  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Wave writers
# ----------------------------------------------------------------------------

def write_pulses(path, period, high, count, rise=20e-12, low_level=0.0, high_level=1.2, start=1e-9):
    """Trapezoid pulse train in wrdata layout, two vectors: the pulses and a copy inverted."""
    points = [(0.0, low_level)]
    for k in range(count):
        edge = start + k * period
        points += [(edge, low_level), (edge + rise, high_level),
                   (edge + high, high_level), (edge + high + rise, low_level)]
    points.append((start + count * period, low_level))
    with open(path, "w") as handle:
        for time, value in points:
            handle.write(f"{time:.12e} {value:.6e} {time:.12e} {high_level - value:.6e}\n")
    return path


def edge_list(period, count, start=1e-9):
    return [start + k * period for k in range(count)]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_square_wave_period_and_frequency(tmp_path):
    wave = write_pulses(tmp_path / "square.txt", period=1e-9, high=0.5e-9, count=20)
    times, signals = edges.read_wrdata(wave)
    rises = edges.crossings(times, signals[0], 0.6, "rise")
    assert len(rises) == 20
    lengths = edges.periods(rises)
    assert len(lengths) == 19
    assert all(abs(length - 1e-9) < 1e-15 for length in lengths)
    assert rises[0] == pytest.approx(1e-9 + 10e-12, abs=1e-15)


def test_command_line_frequency(tmp_path, capsys):
    wave = write_pulses(tmp_path / "square.txt", period=2e-9, high=1e-9, count=10)
    assert edges.main([str(wave), "--level", "0.6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["freq_hz"]) == pytest.approx(5e8, rel=1e-6)
    assert int(printed["edges"]) == 10


def test_rise_and_fall_are_not_swapped(tmp_path):
    # 25 % duty: a swapped edge moves every crossing by three quarters of a period
    wave = write_pulses(tmp_path / "quarter.txt", period=4e-9, high=1e-9, count=5)
    times, signals = edges.read_wrdata(wave)
    rises = edges.crossings(times, signals[0], 0.6, "rise")
    falls = edges.crossings(times, signals[0], 0.6, "fall")
    assert rises[0] == pytest.approx(1.01e-9, abs=1e-15)
    assert falls[0] == pytest.approx(2.01e-9, abs=1e-15)
    inverted_rises = edges.crossings(times, signals[1], 0.6, "rise")
    assert inverted_rises == pytest.approx(falls, abs=1e-15)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(edges.EdgeError):
        edges.read_wrdata(tmp_path / "absent.txt")
    assert edges.main([str(tmp_path / "absent.txt"), "--level", "0.6"]) == 1


@pytest.mark.parametrize("name", ["garbled.txt", "text_in_column.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(edges.EdgeError):
        edges.read_wrdata(CASES / name)
    assert edges.main([str(CASES / name), "--level", "0.6"]) == 1


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(edges.EdgeError):
        edges.read_wrdata(empty)


# ----------------------------------------------------------------------------
# Dead and short dividers count as wrong
# ----------------------------------------------------------------------------

def test_flat_trace_counts_every_period_wrong(tmp_path):
    flat = tmp_path / "flat.txt"
    flat.write_text("".join(f"{k * 1e-10:.6e} 1.2e+00\n" for k in range(400)))
    times, signals = edges.read_wrdata(flat)
    rises = edges.crossings(times, signals[0], 0.6, "rise")
    assert rises == []
    assert edges.miscount(rises, 2e-9, 0.0, 40e-9, 0.1e-9) == 20
    assert edges.main([str(flat), "--level", "0.6"]) == 1


def test_nineteen_of_twenty_periods_fails():
    period = 3e-9
    complete = edge_list(period, 21)
    assert edges.miscount(complete, period, 1e-9, 1e-9 + 20 * period, 0.1e-9) == 0
    missing = complete[:10] + complete[11:]
    assert edges.miscount(missing, period, 1e-9, 1e-9 + 20 * period, 0.1e-9) > 0
    assert edges.miscount(complete[:20], period, 1e-9, 1e-9 + 20 * period, 0.1e-9) == 1


def test_ratio_1170_judged_against_1171_fails():
    input_period = 1 / 5.25e9
    inputs = edge_list(input_period, 1170 * 4 + 1)
    outputs = inputs[::1170]
    counts = edges.input_edges_per_period(outputs, inputs)
    assert counts == [1170, 1170, 1170, 1170]
    assert any(count != 1171 for count in counts)

    # a 0.5 % period test alone would pass 1170 for 1171
    errors = edges.period_errors(outputs, 1171 * input_period)
    assert all(abs(error) < 0.5 for error in errors)


def test_one_period_too_long_is_a_miscount_in_both_orders():
    period = 16 / 5.6e9
    input_period = 1 / 5.6e9
    good = edge_list(period, 11)
    long_first = [good[0]] + [time + input_period for time in good[1:]]
    long_last = good[:-1] + [good[-1] + input_period]
    for trace in (long_first, long_last):
        assert edges.miscount(trace, period, good[0], good[0] + 10 * period + 0.5 * input_period,
                              0.5 * input_period) >= 1


# ----------------------------------------------------------------------------
# Ratio from periods
# ----------------------------------------------------------------------------

def test_period_ratio_ignores_input_edges_at_the_window_ends():
    ratio = 63
    input_period = 1 / 5e9
    outputs = [k * ratio * input_period for k in range(4)]
    inputs = [k * input_period for k in range(3 * ratio + 1)]

    # the first output edge a hair after its input edge, the last a hair before
    shifted = [outputs[0] + 0.1e-12] + outputs[1:-1] + [outputs[-1] - 0.1e-12]
    assert edges.input_edges_per_period(shifted, inputs) == [ratio - 1, ratio, ratio]
    assert edges.period_ratios(shifted, inputs) == pytest.approx([ratio] * 3, rel=1e-4)
    assert edges.period_ratios(outputs, inputs) == pytest.approx([ratio] * 3, rel=1e-9)


def test_period_ratio_needs_two_input_edges():
    assert edges.period_ratios([0.0, 1e-9, 2e-9], [0.5e-9, 1.2e-9, 1.4e-9]) == [None, pytest.approx(5.0)]

