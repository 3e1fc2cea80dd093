# ============================================================================
# test_core_post.py   core bench measures on synthetic prescaler waves
# ============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import core_post  # noqa: E402

FIN = 5e9
T_IN = 1 / FIN
EDGE = 10e-12


def pulse_train(starts, width, stop, high=1.2):
    """Piecewise-linear pulses, as (time, value) breakpoints."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + EDGE, high), (start + width, high), (start + width + EDGE, 0.0)]
    points.append((stop, 0.0))
    return points


def sample(points, times):
    values, k = [], 0
    for time in times:
        while k + 1 < len(points) and points[k + 1][0] <= time:
            k += 1
        if k + 1 == len(points):
            values.append(points[-1][1])
            continue
        (t0, v0), (t1, v1) = points[k], points[k + 1]
        values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return values


def write_core_wave(directory, fpre_ratio, stop=60e-9, step=5e-12, current=0.8e-3):
    times = [k * step for k in range(int(stop / step) + 1)]
    fpre = pulse_train([1e-9 + k * fpre_ratio * T_IN for k in range(100) if 1e-9 + k * fpre_ratio * T_IN < stop],
                       fpre_ratio * T_IN / 2, stop)
    ck = pulse_train([1e-9 + k * 4 * T_IN for k in range(400) if 1e-9 + k * 4 * T_IN < stop], T_IN, stop)
    signals = [sample(fpre, times), sample(ck, times)]
    # phases and selects held static: phase 0 selected, no steps
    signals += [[1.2] * len(times) for _ in range(4)]
    signals += [[0.0] * len(times)] + [[1.2] * len(times) for _ in range(3)]
    signals += [[0.0] * len(times) for _ in range(4)]
    signals += [[current] * len(times)]
    with open(directory / "core_wave.txt", "w") as handle:
        for k, time in enumerate(times):
            handle.write(" ".join(f"{time:.12e} {signal[k]:.6e}" for signal in signals) + "\n")


@pytest.fixture
def run_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    monkeypatch.setenv("SIGNOFF_MC", "0")
    return tmp_path


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_divide_by_16_counts_no_miss(run_env, capsys):
    write_core_wave(run_env, 16)
    assert core_post.main(["--start", "5e-9"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["miscount"] == 0
    assert printed["ck_high_min_ps"] == pytest.approx(200, abs=1)


def test_divide_by_17_is_a_miscount(run_env, capsys):
    write_core_wave(run_env, 17)
    assert core_post.main(["--start", "5e-9"]) == 0
    assert figures(capsys.readouterr().out)["miscount"] >= 9


def test_missing_wave_fails(run_env):
    assert core_post.main(["--start", "5e-9"]) == 1


def test_wave_without_the_step_and_current_vectors_fails(run_env):
    write_core_wave(run_env, 16)
    path = run_env / "core_wave.txt"
    rows = [line.split()[:20] for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    assert core_post.main(["--start", "5e-9"]) == 1


def test_selector_current_is_printed_in_milliamperes(run_env, capsys):
    write_core_wave(run_env, 16, current=0.45e-3)
    assert core_post.main(["--start", "5e-9"]) == 0
    assert figures(capsys.readouterr().out)["i_selector_ma"] == pytest.approx(0.45, abs=1e-3)


def test_mean_current_weights_by_time():
    # 1 mA for the first 2 ns of an uneven grid, 0 after, over a 8 ns window
    times = [0.0, 1e-9, 1.5e-9, 2e-9, 2.001e-9, 5e-9, 10e-9]
    current = [1e-3, 1e-3, 1e-3, 1e-3, 0.0, 0.0, 0.0]
    mean = core_post.mean_current(times, current, 0.0, 8e-9)
    assert mean == pytest.approx((2e-9 + 0.5e-12) * 1e-3 / 8e-9, rel=1e-6)


def test_mean_current_needs_the_whole_window():
    with pytest.raises(core_post.edges.EdgeError):
        core_post.mean_current([0.0, 1e-9], [1e-3, 1e-3], 0.0, 2e-9)


@pytest.mark.parametrize("widths", [(150e-12, 250e-12), (250e-12, 150e-12)])
def test_least_ck_high_time_in_either_order(widths):
    stop = 10e-9
    points = pulse_train([1e-9], widths[0], 4e-9)[:-1] + pulse_train([5e-9], widths[1], stop)[1:]
    times = [k * 1e-12 for k in range(int(stop / 1e-12) + 1)]
    found = core_post.high_times(times, sample(points, times), 0.6, 0.0, stop)
    assert min(found) == pytest.approx(150e-12, abs=1e-12)
    assert len(found) == 2


def test_phase_is_the_overlap_of_its_two_converter_outputs():
    stop = 4e-9
    times = [k * 1e-12 for k in range(int(stop / 1e-12) + 1)]
    first = sample(pulse_train([1e-9], 2 * T_IN, stop), times)
    second = sample(pulse_train([1e-9 - T_IN], 2 * T_IN, stop), times)
    phase = core_post.phase_wave(first, second)
    rises = core_post.edges.crossings(times, phase, 0.6, "rise")
    falls = core_post.edges.crossings(times, phase, 0.6, "fall")
    assert rises == [pytest.approx(1e-9 + EDGE / 2, abs=1e-12)]
    assert falls == [pytest.approx(1e-9 + T_IN + EDGE / 2, abs=1e-12)]


@pytest.mark.parametrize("select_at", [1.6e-9, 1.9e-9])
def test_step_margin_is_time_from_select_to_next_phase(select_at):
    # phase k runs from 1.0 to 1.2 ns and starts again at 2.0 ns, and a select
    # edge settles at select_at in between
    stop = 3e-9
    times = [k * 1e-12 for k in range(int(stop / 1e-12) + 1)]
    phase = sample(pulse_train([1e-9, 2e-9], 0.2e-9, stop), times)
    select = sample([(0.0, 0.0), (select_at - 0.9 * EDGE, 0.0), (select_at + 0.1 * EDGE, 1.2), (stop, 1.2)], times)
    setups, holds = core_post.select_margins(times, phase, select, 1.2, 0.0, stop)
    assert setups == [pytest.approx(2e-9 + EDGE / 2 - select_at, abs=1e-12)]
    assert holds == [pytest.approx(select_at - 0.8 * EDGE - (1.2e-9 + EDGE / 2), abs=1e-12)]


@pytest.mark.parametrize("late_first", [True, False])
def test_step_margin_is_time_from_step_to_its_select_clock(late_first):
    # converter j+2 rises at 1, 3, 5 and 7 ns; T(j) rises twice, settling 80
    # and 50 ps before a clock edge, in either order
    stop = 8e-9
    times = [k * 1e-12 for k in range(int(stop / 1e-12) + 1)]
    clock = sample(pulse_train([1e-9, 3e-9, 5e-9, 7e-9], 1e-9, stop), times)
    settles = [3e-9 + EDGE / 2 - 80e-12, 7e-9 + EDGE / 2 - 50e-12]
    if not late_first:
        settles = [3e-9 + EDGE / 2 - 50e-12, 7e-9 + EDGE / 2 - 80e-12]
    # a pulse whose 90 % point sits at each settling time
    starts = [t - 0.9 * EDGE for t in settles]
    step = sample(pulse_train(starts, 0.5e-9, stop), times)
    margins = core_post.step_margins(times, step, clock, 1.2, 0.0, stop)
    assert len(margins) == 2
    assert min(margins) == pytest.approx(50e-12, abs=1e-12)
    assert max(margins) == pytest.approx(80e-12, abs=1e-12)
