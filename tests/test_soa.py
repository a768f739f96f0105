"""Tests of benches/soa.py on the hand-made netlist and raw files in tests/cases."""

import importlib.util
import shutil
import struct

import pytest

from conftest import CASES, ROOT

# Two devices under xdut: xdut.xa.xm (in to xdut.mid) and xdut.xb.xm (xdut.mid to out). The
# raw files put the worst |VGS| and the worst |VDS| on different devices, in both orders.
NETLISTS = [CASES / "soa_run.sp", CASES / "soa_cells.spice"]
SECOND_FIRST = CASES / "soa_vgs_second_vds_first.raw.txt"
FIRST_SECOND = CASES / "soa_vgs_first_vds_second.raw.txt"


def load_soa():
    spec = importlib.util.spec_from_file_location("soa", ROOT / "benches" / "soa.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if line and not line.startswith("#"))}


def comments(stdout):
    return [line for line in stdout.splitlines() if line.startswith("#")]


def run_soa(run_script, raw, netlists=NETLISTS):
    return run_script("benches/soa.py", raw, *netlists)


@pytest.mark.parametrize("raw, vgs, vds, vgs_at, vds_at", [
    (SECOND_FIRST, 3.1, 3.3, "xdut.xb.xm at t = 2e-06", "xdut.xa.xm at t = 1e-06"),
    # xdut.xa.xm's labelled source (0.6 V) lies above its drain (0.5 V) at 1 us: the NMOS's
    # source is the lower, so |VGS| = |-2.9 - 0.5|
    (FIRST_SECOND, 3.4, 3.6, "xdut.xa.xm at t = 1e-06", "xdut.xb.xm at t = 2e-06"),
], ids=["vgs_second_vds_first", "vgs_first_vds_second"])
def test_worst_device_and_time(run_script, raw, vgs, vds, vgs_at, vds_at):
    done = run_soa(run_script, raw)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert list(found) == ["soa_vgs_max_v", "soa_vds_max_v"]
    assert found["soa_vgs_max_v"] == pytest.approx(vgs, abs=1e-9)
    assert found["soa_vds_max_v"] == pytest.approx(vds, abs=1e-9)
    assert comments(done.stdout) == [f"# worst vgs: {vgs_at}", f"# worst vds: {vds_at}"]


def test_reads_signoff_dir(run_script, tmp_path):
    shutil.copy(SECOND_FIRST, tmp_path / "soa.raw")
    shutil.copy(NETLISTS[0], tmp_path / "run.sp")
    shutil.copy(NETLISTS[1], tmp_path / "cells.spice")
    done = run_script("benches/soa.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["soa_vds_max_v"] == pytest.approx(3.3)


def test_flattening_names_nets_as_ngspice_does():
    soa = load_soa()
    devices = soa.flatten(*soa.parse_netlists(NETLISTS))
    nets = {device.path: device.nets for device in devices}
    assert nets == {
        "xdut.xa.xm": {"d": "in", "g": "ctl", "s": "xdut.mid", "b": "0"},
        "xdut.xb.xm": {"d": "xdut.mid", "g": "ctl", "s": "out", "b": "0"},
    }
    assert {device.model for device in devices} == {"sg13_hv_nmos"}


def test_local_nets_ground_and_globals(tmp_path):
    soa = load_soa()
    netlist = tmp_path / "n.sp"
    netlist.write_text(
        "* t\n.global vdd\n"
        ".subckt inner a\nxm a g 0 vdd sg13_hv_pmos w=1u l=1u\nxn a g gnd gnd sg13_hv_nmos\n.ends\n"
        ".subckt outer p gnd\nxi p inner\nxj gnd inner\n.ends\n"
        "xtop n1 gnd outer\n")
    devices = {d.path: d.nets for d in soa.flatten(*soa.parse_netlists([netlist]))}
    assert devices["xtop.xi.xm"] == {"d": "n1", "g": "xtop.xi.g", "s": "0", "b": "vdd"}
    assert devices["xtop.xi.xn"] == {"d": "n1", "g": "xtop.xi.g", "s": "0", "b": "0"}
    assert devices["xtop.xj.xm"]["d"] == "0"


def test_missing_net_fails(run_script):
    done = run_soa(run_script, CASES / "soa_missing_net.raw.txt")
    assert done.returncode != 0
    assert "soa_" not in done.stdout
    assert "xdut.mid" in done.stderr


def spoil(text, how):
    lines = text.splitlines(keepends=True)
    values = lines.index("Values:\n")
    if how == "empty":
        return ""
    if how == "not_a_number":
        lines[values + 3] = "\tabc\n"
    elif how == "nan":
        lines[values + 3] = "\tnan\n"
    elif how == "cut_short":
        lines = lines[:values + 12]
    elif how == "wrong_point_index":
        lines[values + 9] = lines[values + 9].replace(" 1\t", " 7\t")
    elif how == "no_values_line":
        del lines[values]
    elif how == "variable_count_too_high":
        lines = [line.replace("No. Variables: 7", "No. Variables: 8") for line in lines]
    elif how == "header_only":
        lines = lines[:values]
    elif how == "complex":
        lines = [line.replace("Flags: real", "Flags: complex") for line in lines]
    elif how == "unreadable_header":
        lines.insert(2, "this is not a header line\n")
    return "".join(lines)


GARBLED = ["empty", "not_a_number", "nan", "cut_short", "wrong_point_index", "no_values_line",
           "variable_count_too_high", "header_only", "complex", "unreadable_header"]


@pytest.mark.parametrize("how", GARBLED)
def test_garbled_raw_file_fails(run_script, tmp_path, how):
    raw = tmp_path / "soa.raw"
    text = SECOND_FIRST.read_text()
    spoiled = spoil(text, how)
    assert spoiled != text
    raw.write_text(spoiled)
    done = run_soa(run_script, raw)
    assert done.returncode != 0
    assert done.stdout.strip() == ""
    assert done.stderr.strip()


def test_binary_raw_file_fails(run_script, tmp_path):
    raw = tmp_path / "soa.raw"
    raw.write_bytes(b"Title: x\nBinary:\n\xff\xfe\x00\x81")
    done = run_soa(run_script, raw)
    assert done.returncode != 0
    assert done.stdout.strip() == ""


def binary_copy(text, cut=0):
    """The ASCII raw file's text as ngspice writes it with filetype=binary, less cut bytes."""
    lines = text.splitlines()
    values = next(i for i, line in enumerate(lines) if line.strip().lower() == "values:")
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    words = " ".join(lines[values + 1:]).split()
    numbers = [float(word) for i, word in enumerate(words) if i % (count + 1)]
    head = "\n".join(lines[:values] + ["Binary:"]) + "\n"
    body = struct.pack(f"<{len(numbers)}d", *numbers)
    return head.encode() + body[:len(body) - cut]


@pytest.mark.parametrize("raw", [SECOND_FIRST, FIRST_SECOND], ids=["vgs_second_vds_first", "vgs_first_vds_second"])
def test_binary_raw_file_reads_as_ascii(run_script, tmp_path, raw):
    binary = tmp_path / "soa.raw"
    binary.write_bytes(binary_copy(raw.read_text()))
    from_ascii, from_binary = run_soa(run_script, raw), run_soa(run_script, binary)
    assert from_binary.returncode == 0, from_binary.stderr
    assert from_binary.stdout == from_ascii.stdout


def test_binary_raw_file_cut_short_fails(run_script, tmp_path):
    binary = tmp_path / "soa.raw"
    binary.write_bytes(binary_copy(SECOND_FIRST.read_text(), cut=8))
    done = run_soa(run_script, binary)
    assert done.returncode != 0
    assert done.stdout.strip() == ""
    assert "cut short" in done.stderr


def test_missing_raw_file_fails(run_script, tmp_path):
    done = run_soa(run_script, tmp_path / "soa.raw")
    assert done.returncode != 0
    assert done.stdout.strip() == ""
    assert "soa.raw" in done.stderr


def test_missing_netlist_fails(run_script, tmp_path):
    done = run_soa(run_script, SECOND_FIRST, [NETLISTS[0], tmp_path / "cells.spice"])
    assert done.returncode != 0
    assert done.stdout.strip() == ""


def test_missing_default_files_fail(run_script, tmp_path):
    done = run_script("benches/soa.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert done.stdout.strip() == ""


@pytest.mark.parametrize("body, words", [
    ("xr a 0 rppd w=1u l=1u\n", "no sg13_hv"),
    ("xm a b 0 sg13_hv_nmos w=1u\n", "has 3 nodes"),
    (".subckt s a b\nxm a b 0 0 sg13_hv_nmos\n.ends\nx1 a s\n", "has 1 nodes"),
    (".subckt s a\n.subckt t b\n.ends\n.ends\nx1 a s\n", "inside .subckt"),
    (".subckt s a\nxm a a 0 0 sg13_hv_nmos\n", "no .ends"),
    (".subckt s a\nxm a a 0 0 sg13_hv_nmos\n.ends\n.subckt s a\nxm a 0 0 0 sg13_hv_nmos\n.ends\nx1 a s\n", "defined twice"),
    (".subckt s a\nx2 a s\n.ends\nx1 a s\n", "instantiates itself"),
    ("xm a b 0 0 sg13_hv_nmos w=1u extra\n", "after the parameters"),
    ("+ w=1u\nxm a b 0 0 sg13_hv_nmos\n", "continuation"),
])
def test_netlist_that_cannot_be_judged_fails(run_script, tmp_path, body, words):
    netlist = tmp_path / "run.sp"
    netlist.write_text("* t\n" + body)
    done = run_soa(run_script, SECOND_FIRST, [netlist])
    assert done.returncode != 0
    assert done.stdout.strip() == ""
    assert words in done.stderr


def test_control_block_and_dollar_comments_are_skipped(tmp_path):
    soa = load_soa()
    netlist = tmp_path / "run.sp"
    netlist.write_text("* t\nxm d g 0 0 sg13_hv_nmos w=1u $ xq a b c d sg13_hv_pmos\n"
                       ".control\nxbogus a b c d sg13_hv_pmos\n.endc\n")
    devices = soa.flatten(*soa.parse_netlists([netlist]))
    assert [device.path for device in devices] == ["xm"]


def test_remove_deletes_the_raw_file_only_once_judged(run_script, tmp_path):
    judged = tmp_path / "soa.raw"
    shutil.copy(SECOND_FIRST, judged)
    done = run_soa(run_script, "--remove", [judged, *NETLISTS])
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["soa_vds_max_v"] == pytest.approx(3.3)
    assert not judged.exists()
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(spoil(SECOND_FIRST.read_text(), "nan"))
    done = run_soa(run_script, "--remove", [garbled, *NETLISTS])
    assert done.returncode != 0
    assert garbled.exists()


@pytest.mark.parametrize("model, order", [("sg13_hv_pmos", "dgs"), ("sg13_hv_pmos", "sgd"),
                                          ("sg13_hv_nmos", "dgs"), ("sg13_hv_nmos", "sgd")])
def test_vgs_is_taken_from_the_source_the_device_sees(model, order):
    """An extraction names drain and source as it finds them: either order gives one figure."""
    soa = load_soa()
    import numpy as np
    # columns: time, vin, gate, vout; a PMOS from vin to vout, an NMOS from vout to vin
    data = np.array([[0.0, 3.6, 3.6, 0.0], [1e-6, 3.6, 0.5, 1.2]])
    plot = soa.Plot("time", {"time": 0, "vin": 1, "gate": 2, "vout": 3}, data)
    high, low = ("vin", "vout") if model.endswith("pmos") else ("vout", "vin")
    terminals = {"d": low, "g": "gate", "s": high} if model.endswith("pmos") else {"d": high, "g": "gate", "s": low}
    if order == "sgd":
        terminals["d"], terminals["s"] = terminals["s"], terminals["d"]
    device = soa.Device("xm", model, {**terminals, "b": "vin"})
    found = soa.worst([device], [plot])
    # PMOS: from vin, 3.1 V at 1 us; NMOS: from the lower of vout and vin, 3.6 V at 0
    expected = 3.1 if model.endswith("pmos") else 3.6
    assert found["vgs"][0] == pytest.approx(expected)
    assert found["vds"][0] == pytest.approx(3.6)
