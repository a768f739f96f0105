"""Tests of layout/pass_extract.py on a netlist as Magic writes it (tests/cases/magic_pass.spice)."""

import importlib.util

import pytest

from conftest import CASES, ROOT

pytest.importorskip("klayout.db", reason="layout/pass_extract.py needs the klayout package, which make venv installs")
spec = importlib.util.spec_from_file_location("pass_extract", ROOT / "layout" / "pass_extract.py")
pass_extract = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pass_extract)


def test_continued_lines_are_joined_and_comments_dropped():
    lines = pass_extract.body((CASES / "magic_pass.spice").read_text())
    assert lines[1].startswith("X1 vin gate vout vin sg13_hv_pmos") and lines[1].endswith("w=0.2m l=0.5u")
    assert lines[-1] == "C3 vout gnd 0.21175p"
    assert len(lines) == 7


def test_an_unknown_line_stops_it():
    with pytest.raises(SystemExit, match="unexpected line"):
        pass_extract.body("R0 vin vout 1\n")


def test_the_netlist_gets_the_ports_and_the_diodes(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pass_extract, "extract", lambda gds, work: (CASES / "magic_pass.spice").read_text())
    out = tmp_path / "pass.spice"
    pass_extract.main("unused.gds", out)
    text = out.read_text()
    assert ".subckt pass vin gate vout gnd isense\n" in text
    assert "X2 isense gate vin vin sg13_hv_pmos" in text
    assert "2 fingers, 1 sense device" in capsys.readouterr().out
    assert "xdvdd vin vout gnd diodevdd_2kv\nxdvss vin vout gnd diodevss_2kv\n.ends pass" in text


@pytest.mark.parametrize("port,dropped", [("gnd", " gnd "), ("isense", "isense")])
def test_a_port_without_a_device_stops_it(tmp_path, monkeypatch, port, dropped):
    netlist = "\n".join(line for line in (CASES / "magic_pass.spice").read_text().splitlines()
                        if dropped not in line)
    monkeypatch.setattr(pass_extract, "extract", lambda gds, work: netlist)
    with pytest.raises(SystemExit, match=port):
        pass_extract.main("unused.gds", tmp_path / "pass.spice")
