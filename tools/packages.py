#!/usr/bin/env python3
# ============================================================================
# packages.py   installs missing Python packages from PyPI
# ============================================================================

import argparse
import ast
import importlib.util
import os
import subprocess
import sys
import sysconfig

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Folders whose modules the scripts import by name through sys.path
PROJECT_FOLDERS = ("benches", "tools", "flow", "layout", "tests")

# Modules whose PyPI package has another name
PACKAGE_OF = {"pya": "klayout"}


class PackageError(Exception):
    pass


# ----------------------------------------------------------------------------
# Imports of the scripts
# ----------------------------------------------------------------------------

def project_module(name):
    """Path of the project's own module NAME, or None."""
    for folder in PROJECT_FOLDERS:
        path = os.path.join(ROOT, folder, name + ".py")
        if os.path.isfile(path):
            return path
    return None


def imported_names(path):
    with open(path) as handle:
        tree = ast.parse(handle.read(), path)
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names.add(node.module.split(".")[0])
    return names


def third_party(paths):
    """Modules imported by the scripts and the project modules that they reach,
    outside the standard library and the project."""
    found, seen, queue = set(), set(), list(paths)
    while queue:
        path = os.path.abspath(queue.pop())
        if path in seen:
            continue
        seen.add(path)
        for name in imported_names(path):
            own = project_module(name)
            if own:
                queue.append(own)
            elif name not in sys.stdlib_module_names:
                found.add(name)
    return sorted(found)


# ----------------------------------------------------------------------------
# Installation
# ----------------------------------------------------------------------------

def missing(modules):
    return [name for name in modules if importlib.util.find_spec(name) is None]


def install(modules):
    packages = sorted({PACKAGE_OF.get(name, name) for name in modules})
    command = [sys.executable, "-m", "pip", "install", "--quiet", "--disable-pip-version-check"]
    # outside a virtual environment a read-only site-packages takes a user install
    in_venv = sys.prefix != sys.base_prefix
    if not in_venv and not os.access(sysconfig.get_paths()["purelib"], os.W_OK):
        command.append("--user")
    print(f"packages: installing {' '.join(packages)} for {sys.executable}", flush=True)
    if subprocess.run(command + packages).returncode != 0:
        raise PackageError(f"pip could not install {' '.join(packages)}")
    importlib.invalidate_caches()
    still = missing(modules)
    if still:
        raise PackageError(f"{' '.join(still)} still missing after pip")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("modules", nargs="*", help="modules to import")
    parser.add_argument("--scripts", nargs="*", default=[],
                        help="scripts whose imports are needed as well")
    arguments = parser.parse_args(argv)

    try:
        wanted = set(arguments.modules) | set(third_party(arguments.scripts))
        absent = missing(sorted(wanted))
        if absent:
            install(absent)
    except (PackageError, OSError, SyntaxError) as error:
        print(f"packages: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
