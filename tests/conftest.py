"""Fixtures shared by the tests of Kaudro's measurement and table scripts."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# The scripts under test are loaded from their folders; leave no bytecode beside them.
sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def run_script():
    """Run a project script as signoff does (python3 from the project's root); returns CompletedProcess."""

    def run(script, *args, env=None, cwd=ROOT):
        environ = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        environ.update(env or {})
        return subprocess.run([sys.executable, str(ROOT / script), *map(str, args)], cwd=cwd, env=environ,
                              capture_output=True, text=True, timeout=120)

    return run


def require(*tools):
    """A test that needs a missing tool fails: it is never skipped."""
    missing = [tool for tool in tools if not shutil.which(tool)]
    if missing:
        pytest.fail(f"{', '.join(missing)} not on PATH")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The model compiled afresh by OpenVAF."""
    require("openvaf", "ngspice")
    path = tmp_path_factory.mktemp("model") / "kaudro.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "kaudro.va"), "-o", str(path)], check=True, capture_output=True)
    return path
