"""Tests of layout/rules.py on small GDS files drawn into tmp_path."""

import functools
import json
import math
import os
import random
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "topmetal2": (134, 0)}

# Drawing runs under the same interpreter as rules.py, because the pytest
# interpreter need not have klayout.
DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
for name, boxes in json.loads(sys.argv[2]).items():
    cell = layout.create_cell(name)
    for layer, datatype, *box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
layout.write(sys.argv[1])
"""


@functools.cache
def interpreter():
    python = os.environ.get("PYTHON_EXE") or sys.executable
    probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True)
    if probe.returncode:
        pytest.fail(f"{python} cannot import klayout.db: set PYTHON_EXE or install the PyPI package klayout")
    return python


def draw(path, cells):
    subprocess.run([interpreter(), "-c", DRAW, str(path), json.dumps(cells)], check=True)
    return path


def run(gds, *args):
    return subprocess.run([interpreter(), str(SCRIPT), str(gds), *args],
                          capture_output=True, text=True, timeout=300)


def figures(done):
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if not line.startswith("note: ")]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def measure(tmp_path, boxes):
    return figures(run(draw(tmp_path / "case.gds", {"top": boxes})))


# drawing
def box(layer, x1, y1, x2, y2):
    return [*layer, x1, y1, x2, y2]


def tie(x1, y1, x2, y2):
    return [box(ACTIV, x1, y1, x2, y2), box(PSD, x1, y1, x2, y2)]


def pair(layer, width, space, run, y=0.0):
    """A line of the given width and a 0.2 um line beside it, over the given run."""
    return [box(METAL[layer], 0, y, run, y + width),
            box(METAL[layer], 0, y + width + space, run, y + width + space + 0.2)]


TIE = tie(0, 0, 1, 1)


# latch-up tie distance
@pytest.mark.parametrize("distance", [19.95, 20.05])
def test_lub_beside_limit(tmp_path, distance):
    found = measure(tmp_path, TIE + [box(ACTIV, distance + 0.5, 0, distance + 1, 1)])
    assert found["lub_max_um"] == pytest.approx(distance, abs=0.01)


@pytest.mark.parametrize("end", [20, 21])
def test_lub_far_corner_of_long_region(tmp_path, end):
    found = measure(tmp_path, TIE + [box(ACTIV, 2, 5, end, 6)])
    assert found["lub_max_um"] == pytest.approx(math.hypot(end - 1, 5), abs=0.01)


def test_lub_wells(tmp_path):
    boxes = TIE + [box(ACTIV, 9.5, 0, 10, 1)]
    boxes += [box(ACTIV, 100, 0, 101, 1), box(NWELL, 99, -1, 102, 2)]
    boxes += tie(30, 0, 31, 1) + [box(NWELL, 29, -1, 32, 2), box(ACTIV, 33, 0, 34, 1)]
    assert measure(tmp_path, boxes)["lub_max_um"] == pytest.approx(33, abs=0.01)


@pytest.mark.parametrize("left, right", [(15, 18), (18, 15)])
def test_lub_worst_of_two(tmp_path, left, right):
    boxes = TIE + [box(ACTIV, -left, 0, 0.5 - left, 1), box(ACTIV, right + 0.5, 0, right + 1, 1)]
    assert measure(tmp_path, boxes)["lub_max_um"] == pytest.approx(max(left, right), abs=0.01)


def test_lub_no_nplus(tmp_path):
    done = run(draw(tmp_path / "case.gds", {"top": TIE}))
    assert "lub_max_um" not in figures(done)
    assert "note: no N+" in done.stdout


def test_lub_no_tie_fails(tmp_path):
    done = run(draw(tmp_path / "case.gds", {"top": [box(ACTIV, 0, 0, 1, 1)]}))
    assert done.returncode != 0
    assert "lub_max_um" not in done.stdout
    assert "no substrate tie" in done.stderr


# wide-line space
@pytest.mark.parametrize("layer, width, space, run, required", [
    ("metal1", 0.31, 0.23, 1.01, 0.22),
    ("metal1", 0.31, 0.21, 1.01, 0.22),
    ("metal1", 0.31, 0.21, 1.0, None),
    ("metal1", 0.3, 0.21, 2.0, None),
    ("metal1", 0.2, 0.1, 5.0, None),
    ("metal1", 10.01, 0.59, 10.01, 0.6),
    ("metal3", 0.4, 0.25, 2.0, 0.24),
    ("metal3", 0.4, 0.23, 2.0, 0.24),
    ("metal3", 0.39, 0.23, 2.0, None),
    ("metal3", 10.01, 0.59, 10.01, 0.6),
    ("metal3", 10.01, 0.61, 10.01, 0.6),
    ("metal3", 10.01, 0.59, 10.0, 0.24),
    ("metal3", 10.0, 0.59, 10.01, 0.24),
    ("topmetal2", 5.01, 4.99, 50.01, 5.0),
    ("topmetal2", 5.01, 5.01, 50.01, 5.0),
    ("topmetal2", 5.01, 4.99, 50.0, None),
    ("topmetal2", 5.0, 4.99, 50.01, None),
])
def test_wide_space(tmp_path, layer, width, space, run, required):
    found = measure(tmp_path, TIE + pair(layer, width, space, run))
    if required is None:
        assert not any(name.startswith("wide_space") for name in found)
        return
    assert found[f"wide_space_{layer}_um"] == pytest.approx(space, abs=0.001)
    assert found[f"wide_space_{layer}_required_um"] == pytest.approx(required, abs=0.001)
    assert found["wide_space_slack_um"] == pytest.approx(space - required, abs=0.001)


def test_notch(tmp_path):
    boxes = [box(METAL["metal2"], x1, y1, x2, y2) for x1, y1, x2, y2 in
             [(0, 0, 0.5, 5), (0, 0, 1.23, 0.5), (0.73, 0, 1.23, 5)]]
    found = measure(tmp_path, TIE + boxes)
    assert found["wide_space_metal2_um"] == pytest.approx(0.23, abs=0.001)


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("first, second, worst, slack", [
    (("metal1", 0.4, 0.20, 2.0), ("metal4", 0.4, 0.19, 2.0), {"metal1": 0.20, "metal4": 0.19}, -0.05),
    (("metal1", 0.4, 0.16, 2.0), ("metal4", 0.4, 0.22, 2.0), {"metal1": 0.16, "metal4": 0.22}, -0.06),
    (("metal1", 0.4, 0.20, 2.0), ("metal1", 0.4, 0.17, 2.0), {"metal1": 0.17}, -0.05),
    (("metal2", 10.01, 0.5, 10.01), ("metal2", 0.4, 0.23, 2.0), {"metal2": 0.5}, -0.1),
], ids=["metal4_worse", "metal1_worse", "same_layer", "wide_rule_worse"])
def test_worst_of_two(tmp_path, swap, first, second, worst, slack):
    if swap:
        first, second = second, first
    found = measure(tmp_path, TIE + pair(*first) + pair(*second, y=20))
    for layer, space in worst.items():
        assert found[f"wide_space_{layer}_um"] == pytest.approx(space, abs=0.001)
    assert found["wide_space_slack_um"] == pytest.approx(slack, abs=0.001)


# inputs that must fail
def test_missing_file(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode != 0 and done.stderr and " = " not in done.stdout


@pytest.mark.parametrize("garble", ["random", "truncated", "empty"])
def test_garbled_file(tmp_path, garble):
    gds = tmp_path / "case.gds"
    if garble == "random":
        gds.write_bytes(random.Random(1).randbytes(4096))
    else:
        whole = draw(tmp_path / "whole.gds", {"top": TIE + pair("metal1", 0.4, 0.2, 2.0)}).read_bytes()
        gds.write_bytes(whole[:len(whole) // 2] if garble == "truncated" else b"")
    done = run(gds)
    assert done.returncode != 0 and done.stderr and " = " not in done.stdout


def test_top_cell_choice(tmp_path):
    gds = draw(tmp_path / "case.gds", {"one": TIE + [box(ACTIV, 5.5, 0, 6, 1)], "two": TIE})
    assert run(gds).returncode != 0
    assert run(gds, "--top", "absent").returncode != 0
    assert figures(run(gds, "--top", "one"))["lub_max_um"] == pytest.approx(5, abs=0.01)
