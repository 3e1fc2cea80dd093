# ============================================================================
# test_macro_post.py   macro bench ratio and period figures on synthetic waves
# ============================================================================

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import edges  # noqa: E402
import macro_post  # noqa: E402

CASES = ROOT / "tests" / "cases"
RATIO = 63
T_VCO = 1 / 5e9
RELEASE = 2e-9
EDGE = 10e-12
VDD = 1.2


# ----------------------------------------------------------------------------
# Wave writers
# ----------------------------------------------------------------------------

def vco_points(stop, start=0.5e-9, swing=0.5):
    """Differential tank as a trapezoid about zero, rising through zero at start + k * T_VCO."""
    points = [(0.0, -swing)]
    crossing = start
    while crossing + T_VCO < stop:
        fall = crossing + T_VCO / 2
        points += [(crossing - EDGE / 2, -swing), (crossing + EDGE / 2, swing),
                   (fall - EDGE / 2, swing), (fall + EDGE / 2, -swing)]
        crossing += T_VCO
    points.append((stop, -swing))
    return points


def fdiv_points(rises, stop):
    """Divided output rising through VDD / 2 at each given time, high for half a period."""
    points = [(0.0, 0.0)]
    for rise in rises:
        high = rise + RATIO * T_VCO / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (high - EDGE / 2, VDD), (high + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    return points


def value_at(points, time, cursor):
    while cursor + 1 < len(points) and points[cursor + 1][0] <= time:
        cursor += 1
    if cursor + 1 == len(points):
        return points[-1][1], cursor
    (t0, v0), (t1, v1) = points[cursor], points[cursor + 1]
    return (v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)), cursor


def write_macro_wave(directory, rises, stop):
    """Both vectors on the union of their breakpoints, so every crossing is exact."""
    tank, fdiv = vco_points(stop), fdiv_points(rises, stop)
    times = sorted({time for time, _ in tank} | {time for time, _ in fdiv})
    tank_cursor = fdiv_cursor = 0
    with open(directory / "macro_wave.txt", "w") as handle:
        for time in times:
            tank_value, tank_cursor = value_at(tank, time, tank_cursor)
            fdiv_value, fdiv_cursor = value_at(fdiv, time, fdiv_cursor)
            handle.write(f"{time:.15e} {tank_value:.6e} {time:.15e} {fdiv_value:.6e}\n")


def vco_rise(k, start=0.5e-9):
    return start + k * T_VCO


@pytest.fixture
def run_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def run_post(capsys):
    assert macro_post.main(["--ratio", str(RATIO), "--release", str(RELEASE)]) == 0
    return figures(capsys.readouterr().out)


# ----------------------------------------------------------------------------
# Known ratio
# ----------------------------------------------------------------------------

def test_vco_edges_at_the_window_ends_keep_the_ratio(run_env, capsys):
    # Output edges up to the fifth land 0.1 ps after a VCO edge and the rest
    # 0.1 ps before, so the fifth period, the first of the later half, counts
    # 62 edges and every other one 63.
    periods = 8
    rises = [vco_rise(20 + RATIO * k) + (0.1e-12 if k <= 4 else -0.1e-12) for k in range(periods + 1)]
    stop = rises[-1] + 2e-9
    write_macro_wave(run_env, rises, stop)

    times, (tank, fdiv) = edges.read_wrdata(run_env / "macro_wave.txt")
    vco_edges = edges.crossings(times, tank, 0.0, "rise")
    out_edges = edges.crossings(times, fdiv, VDD / 2, "rise")
    counts = edges.input_edges_per_period(out_edges, vco_edges)
    assert counts[4] == RATIO - 1
    assert sum(counts) / len(counts) == pytest.approx(RATIO - 1 / periods)
    assert edges.period_ratios(out_edges, vco_edges) == pytest.approx([RATIO] * periods, rel=1e-4)

    printed = run_post(capsys)
    assert printed["ratio_measured"] == pytest.approx(63.00, abs=1e-9)
    assert printed["period_error_pct"] < 0.01
    assert printed["vco_edges_05"] == RATIO - 1
    assert printed["wake_ns"] == pytest.approx((rises[1] - RELEASE) * 1e9, abs=1e-3)


# ----------------------------------------------------------------------------
# Worst period in either order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [(0.1, -0.3), (-0.3, 0.1), (0.3, -0.1), (-0.1, 0.3)])
def test_worst_period_error_in_either_order(run_env, capsys, errors):
    lengths = [1.0, 1.0, 1 + errors[0] / 100, 1.0, 1.0, 1 + errors[1] / 100, 1.0, 1.0]
    rises = [vco_rise(20) + 0.5 * T_VCO]
    for length in lengths:
        rises.append(rises[-1] + length * RATIO * T_VCO)
    write_macro_wave(run_env, rises, rises[-1] + 2e-9)

    printed = run_post(capsys)
    assert printed["period_error_pct"] == pytest.approx(0.3, abs=1e-3)
    assert printed["periods_found"] == len(lengths)
    late = lengths[len(lengths) // 2:]
    assert printed["ratio_measured"] == pytest.approx(RATIO * sum(late) / len(late), abs=0.006)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_wave_fails(run_env):
    assert macro_post.main(["--ratio", str(RATIO), "--release", str(RELEASE)]) == 1


def test_garbled_wave_fails(run_env):
    shutil.copy(CASES / "garbled.txt", run_env / "macro_wave.txt")
    assert macro_post.main(["--ratio", str(RATIO), "--release", str(RELEASE)]) == 1


def test_single_vector_wave_fails(run_env):
    (run_env / "macro_wave.txt").write_text("".join(f"{k * 1e-10:.6e} 0.0\n" for k in range(50)))
    assert macro_post.main(["--ratio", str(RATIO), "--release", str(RELEASE)]) == 1
