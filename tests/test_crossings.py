# ============================================================================
# test_crossings.py   rows read from signoff sim output
# ============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

OUTPUT = """vco_tuning ff_hot temp=-40.0 vdd=1.32: cover_low_ghz=4.8157, cover_high_ghz=5.4456
row vco_coverage_low, met on the schematic: 4.8157 GHz (at most 5.15) at ff_hot temp=-40.0 vdd=1.32
row vco_coverage_high, missed on the schematic: 5.3100 GHz (at least 5.35) at ff_hot temp=-40.0 vdd=1.32
Not a sign-off. Schematic of bias, vco; runs in build/x
"""


def test_rows_keep_figure_limit_and_state():
    rows = crossings.judged("vco_tuning", "fast_cold_high", OUTPUT, 1)
    assert rows == [
        ("vco_coverage_low", "4.8157 GHz", "at most 5.15", "met on the schematic",
         "ff_hot temp=-40.0 vdd=1.32"),
        ("vco_coverage_high", "5.3100 GHz", "at least 5.35", "missed on the schematic",
         "ff_hot temp=-40.0 vdd=1.32"),
    ]


def test_bench_that_printed_no_figures_fails():
    failed = ("vco_tuning tt: the command of bench vco_tuning exited with 1\n"
              "row vco_amplitude, not measured: 1 of 1 runs gave no value (at least 400) at tt\n")
    with pytest.raises(crossings.CrossingError):
        crossings.judged("vco_tuning", "fast_cold_high", failed, 1)


def test_figures_without_rows_fail():
    with pytest.raises(crossings.CrossingError):
        crossings.judged("vco_tuning", "fast_cold_high", OUTPUT.splitlines()[0] + "\n", 0)


QUAD = ("quad ss_cold vdd=1.32: dp_amp_mv=652.63, i_amp_mv=919.68, q_amp_mv=919.98, phase_error_deg=-0.14083\n"
        "Not a sign-off. Schematic of bias, div2_full; runs in build/x\n")


def test_quad_with_no_row_prints_its_figures():
    rows = crossings.judged("quad", "slow_cold_high", QUAD, 0)
    assert ("phase_error_deg", "-0.14083", "no row", "printed", "ss_cold vdd=1.32") in rows
    assert len(rows) == 4


def test_quad_missing_a_printed_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.judged("quad", "slow_cold_high", QUAD.replace("phase_error_deg", "other"), 0)
