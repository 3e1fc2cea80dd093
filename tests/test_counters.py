# ============================================================================
# test_counters.py   counter testbench, its reset test and its parser
# ============================================================================

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import counters  # noqa: E402

CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


# ----------------------------------------------------------------------------
# Project copies
# ----------------------------------------------------------------------------

def project_copy(target, patch=None):
    """The testbench's sources in a folder of their own, with a patch applied."""
    for folder in ("rtl", "model", "benches"):
        shutil.copytree(ROOT / folder, target / folder)
    if patch is not None:
        subprocess.run(["patch", "-s", "-p1", "-d", str(target), "-i", str(patch)], check=True)
    return target


def run_bench(root, work):
    return subprocess.run(
        [sys.executable, str(root / "benches" / "counters.py"), "--root", str(root), "--work", str(work)],
        capture_output=True, text=True)


def figures_of(done):
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

def test_design_passes(tmp_path):
    figures = figures_of(run_bench(ROOT, tmp_path / "run"))
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["ratio"] == 1171


def test_unreset_valid_fails_the_reset_test(tmp_path):
    root = project_copy(tmp_path / "copy", CASES / "counters_valid_unreset.patch")
    figures = figures_of(run_bench(root, tmp_path / "run"))
    assert figures["unknown_outputs"] >= 1


def test_swallow_fault_fails_the_bench(tmp_path):
    root = project_copy(tmp_path / "copy", FAULTS / "counter_swallow.patch")
    figures = figures_of(run_bench(root, tmp_path / "run"))
    assert figures["failures"] >= 1
    assert figures["ratio"] == 1170


def test_broken_source_stops_the_bench(tmp_path):
    root = project_copy(tmp_path / "copy")
    source = root / "rtl" / "counters.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    done = run_bench(root, tmp_path / "run")
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def test_parse_reads_figures():
    text = "FAIL 3.000 ns: P 2 S 0: x\nfailures = 2\nunknown_outputs = 0\nratio = 1171\ncounters_tb done\n"
    assert counters.parse(text) == {"failures": 2, "unknown_outputs": 0, "ratio": 1171}


def test_parse_refuses_an_unfinished_run():
    with pytest.raises(counters.BenchError):
        counters.parse("failures = 0\nunknown_outputs = 0\n")


def test_parse_refuses_a_missing_figure():
    with pytest.raises(counters.BenchError):
        counters.parse("failures = 0\ncounters_tb done\n")


def test_parse_refuses_garbled_text():
    with pytest.raises(counters.BenchError):
        counters.parse((CASES / "garbled.txt").read_text())
