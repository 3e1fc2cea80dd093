# ============================================================================
# test_packages.py   third-party imports found in scripts
# ============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import packages  # noqa: E402


def write(path, text):
    path.write_text(text)
    return str(path)


def test_standard_library_and_relative_imports_need_nothing(tmp_path):
    script = write(tmp_path / "a.py", "import os, sys\nfrom pathlib import Path\nfrom . import sibling\n")
    assert packages.third_party([script]) == []


def test_third_party_imports_are_found_once(tmp_path):
    script = write(tmp_path / "a.py", "import numpy.linalg\nfrom numpy import fft\n"
                                      "def plot():\n    import matplotlib.pyplot\n")
    assert packages.third_party([script]) == ["matplotlib", "numpy"]


def test_project_modules_are_followed(tmp_path):
    # macro_post reaches tools/edges.py, which needs the standard library only
    script = write(tmp_path / "a.py", "import macro_post\nimport pytest\n")
    assert packages.third_party([script]) == ["pytest"]


def test_bench_scripts_need_no_package_from_pypi():
    scripts = [str(path) for folder in ("benches", "flow") for path in (ROOT / folder).glob("*.py")]
    assert packages.third_party(scripts) == []


def test_present_modules_are_not_missing():
    assert packages.missing(["os", "no_such_module_here"]) == ["no_such_module_here"]
