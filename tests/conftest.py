"""Fixtures shared by the tests of Kaudro's measurement and table scripts."""

import os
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
