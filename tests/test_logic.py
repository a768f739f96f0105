"""benches/logic.py: the power-good logic's Icarus benches as signoff runs them."""

import importlib.util
import os
import re
import shutil
import tomllib

import pytest

from conftest import ROOT, require

FIGURE = re.compile(r"^(\w+) = (\d+)$")


def load_runner():
    spec = importlib.util.spec_from_file_location("logic_runner", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def row_min(name):
    with open(ROOT / "signoff" / "kaudro.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["min"] for row in rows if row["name"] == name)


@pytest.mark.parametrize("present", [[], ["iverilog"]], ids=["no_iverilog", "no_vvp"])
def test_missing_tool_fails(run_script, tmp_path, present):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in present:
        require(name)
        os.symlink(shutil.which(name), tools / name)

    result = run_script("benches/logic.py", tmp_path / "run", env={"PATH": str(tools)})

    assert result.returncode != 0
    assert "not on PATH" in result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines()), result.stdout


def test_figures(run_script, tmp_path):
    require("iverilog", "vvp")

    # a relative folder, as given by hand, from outside the project
    result = run_script("benches/logic.py", "run", cwd=tmp_path)

    assert result.returncode == 0, result.stderr[-3000:]
    lines = result.stdout.splitlines()
    figures = [FIGURE.match(line) for line in lines]
    assert all(figures), result.stdout
    values = {match.group(1): int(match.group(2)) for match in figures}
    assert [match.group(1) for match in figures] == ["failures", "reset_unknowns", "checks"]
    assert values["failures"] == 0, result.stderr[-3000:]
    assert values["reset_unknowns"] == 0, result.stderr[-3000:]
    # the row's floor is the exact count, so a new scenario must raise it
    assert values["checks"] == row_min("logic_checks")


@pytest.mark.parametrize("text", [
    "",
    "FAIL 1.000 us after a clock edge\n",
    "SUMMARY bench failures=0\n",
    "SUMMARY bench failures=0 checks=12 extra=1\n",
    "SUMMARY bench failures=-1 checks=12\n",
    "SUMMARY bench failures=0 checks=12\nSUMMARY bench failures=0 checks=12\n",
    "SUMMARY reset failures=0 checks=12\n",
    "SUMMARY bench failures=0 checks=12 \n",
], ids=["empty", "no_summary", "missing_key", "extra_key", "negative", "twice", "wrong_bench", "trailing_space"])
def test_summary_read_strictly(text):
    runner = load_runner()
    with pytest.raises(runner.LogicError):
        runner.parse_summary(text, "bench", ("failures", "checks"))


def test_summary_read():
    runner = load_runner()
    text = "FAIL 2.000 us timing: something\nSUMMARY bench failures=3 checks=120\n"
    assert runner.parse_summary(text, "bench", ("failures", "checks")) == {"failures": 3, "checks": 120}
