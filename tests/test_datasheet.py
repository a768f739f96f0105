"""Tests of tools/datasheet.py on small run folders built here and the example records in tests/cases/records."""

import importlib.util
import json
import math
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT

RECORDS = CASES / "records"
RUN_NAME = "test run 3"
EXTRACTED_CELLS = "* The cells of bench x\n* driver, extracted by Magic\n.subckt driver a b\n.ends driver\n* bias\n"
SCHEMATIC_CELLS = "* The cells of bench x\n* driver\n.subckt driver a b\n.ends driver\n* bias\n"
PLOTS = ["psrr.png", "noise.png", "loops.png", "startup.png", "loadstep.png", "dropout.png"]

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def write_columns(path, names, columns):
    """A file as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    lines = [" " + "  ".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_loop(path, loop, freq):
    """T(f) as the stability bench writes it: freq, re, im, no header."""
    path.write_text("".join(f" {f:.10e}  {t.real:.10e}  {t.imag:.10e} \n" for f, t in zip(freq, loop)))


def bench(run, name, where, cells=EXTRACTED_CELLS):
    folder = run / "spec" / name / where.replace(" ", "_").replace("=", "_")
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    return folder


def make_run(root, settle=(62.0, 98.3)):
    """A run folder as a whole signoff run leaves it, with two start-up points (settle times in us)."""
    run = root / "build" / "signoff" / "kaudro"
    (run / "spec").mkdir(parents=True)
    for cell, area in (("driver", 83730.57), ("pass", 90663.0)):
        (run.parent / cell).mkdir()
        (run.parent / cell / "report.json").write_text(json.dumps({"figures": {f"{cell}.area_um2": area}}))
    (root / "build" / "layout").mkdir()
    (root / "build" / "layout" / "pass_straps.txt").write_text("# straps\nstrap_drop_side_mv = 1.40\nstrap_drop_mv = 2.79\n")
    (run / "netlists").mkdir()
    for name in ["bias.schematic.spice", "divider.schematic.spice", "driver.spice", "pass.schematic.spice"]:
        (run / "netlists" / name).write_text("* netlist\n")
    (run / "spec" / "table.md").write_text((CASES / "table_spec.md").read_text())

    values = ["row,where,value,unit,netlist"]
    freq = np.logspace(2, 7, 51)
    for where in ["tt vdd=1.6", "tt vdd=3.6"]:
        values.append(f"psrr_20k,{where},50,dB,schematic")
        write_columns(bench(run, "psrr", where) / "psrr.txt", ["frequency", "ps"],
                      [freq, 60 - 10 * np.log10(1 + (freq / 1e4) ** 2)])
    for where, noise in [("tt", 190.0), ("ff_hot", 240.0)]:
        values.append(f"noise_10k,{where},{noise},nV/rtHz,schematic")
        bench(run, "noise", where)

    loop_freq = np.logspace(0, 9, 361)
    for where, outer, miller in [("tt cout=0.3u esr=0 iload=0", 60, 50), ("tt cout=2.7u esr=0 iload=0", 55, 70)]:
        values += [f"phase_margin,{where},{outer},deg,schematic", f"phase_margin,{where},{miller},deg,schematic"]
        folder = bench(run, "stability", where)
        write_loop(folder / "outer.txt", 1e4 / (1j * loop_freq / 1e4 + 1) / (1j * loop_freq / 1e6 + 1), loop_freq)
        write_loop(folder / "miller.txt", 1j * loop_freq / 1e4 / (1j * loop_freq / 1e6 + 1), loop_freq)

    time = np.linspace(0, 400e-6, 401)
    for where, value in zip(["tt cout=0.3u iload=0 vdd=1.6", "tt cout=2.7u iload=0 vdd=1.6"], settle):
        values.append(f"startup_settle,{where},{value},us,schematic")
        pgok = np.where(time > 60e-6, 1.2, 0.0)
        write_columns(bench(run, "startup", where) / "startup.txt",
                      ["time", "v(vin)", "v(vout)", "iin", "v(pgok)", "v(pg)"],
                      [time, np.minimum(time / 10e-6, 1) * 1.6, np.minimum(time / 60e-6, 1) * 1.2,
                       np.full_like(time, 0.01), pgok, np.where(time > 80e-6, 1.2, 0.0)])

    values.append("load_step,tt,24,mV,schematic")
    share = np.clip((time - 300e-6) / 1e-6, 0, 1)
    write_columns(bench(run, "loadstep", "tt") / "loadstep.txt", ["time", "v(vout)", "iout"],
                  [time, 1.2 - 0.024 * share, 0.03 * share])

    values.append("dropout,tt,80,mV,schematic")
    ramp = np.linspace(0, 2250e-6, 226)
    vin = np.where(ramp < 250e-6, 2.2, 2.2 - 1.2 * (ramp - 250e-6) / 2e-3)
    write_columns(bench(run, "dropout", "tt") / "dropout.txt", ["time", "v(vin)", "v(vout)"],
                  [ramp, vin, np.minimum(1.2, vin - 0.08)])

    (run / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    return run


def run_datasheet(run_script, run, out, records=RECORDS):
    return run_script("tools/datasheet.py", "--run", run, "--records", records, "--out", out, "--name", RUN_NAME)


def copy_records(tmp_path):
    folder = tmp_path / "records"
    shutil.copytree(RECORDS, folder)
    return folder


# a whole run

def test_whole_run_writes_every_plot(run_script, tmp_path):
    out = tmp_path / "doc" / "datasheet.md"
    done = run_datasheet(run_script, make_run(tmp_path), out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "Not plotted" not in text
    for name in PLOTS:
        picture = out.parent / "datasheet" / name
        assert f"(datasheet/{name})" in text
        assert datasheet.plt.imread(picture).shape[:2] == (400, 600)
        assert picture.stat().st_size < 150_000
    for title, picture in (("Driver layout", "driver_layout.png"), ("Pass device layout", "pass_layout.png")):
        link = text.split(f"![{title}](")[1].split(")")[0]
        assert (out.parent / link).resolve() == ROOT / "doc" / picture
    assert "Its area is 83,731 um² (signoff's driver.area_um2" in text
    assert "Its area is 90,663 um² (signoff's pass.area_um2" in text
    assert "straps drop 2.79 mV at 30 mA and 125 C" in text


def test_a_missing_area_is_named(run_script, tmp_path):
    run = make_run(tmp_path)
    (run.parent / "pass" / "report.json").unlink()
    out = tmp_path / "datasheet.md"
    done = run_datasheet(run_script, run, out)
    assert done.returncode != 0
    assert "the area of pass is not known" in out.read_text()


def test_table_is_copied_as_written_under_the_run_name(run_script, tmp_path):
    out = tmp_path / "datasheet.md"
    done = run_datasheet(run_script, make_run(tmp_path), out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert (CASES / "table_spec.md").read_text().strip() in text
    assert f'sign-off run "{RUN_NAME}"' in text
    assert "the driver from its extraction and bias, divider and pass from their schematics" in text


def test_captions_name_the_run_and_the_view(run_script, tmp_path):
    run = make_run(tmp_path)
    for cells in (run / "spec" / "startup").glob("*/cells.spice"):
        cells.write_text(SCHEMATIC_CELLS)
    out = tmp_path / "datasheet.md"
    done = run_datasheet(run_script, run, out)
    assert done.returncode == 0, done.stderr
    captions = {block.split("\n")[0]: block for block in out.read_text().split("### ")[1:]}
    assert f'run "{RUN_NAME}"' in captions["Start-up"] and captions["Start-up"].rstrip().endswith(", on the schematic.")
    assert "on the extracted driver with the other blocks from schematic" in captions["Load step"]
    assert "the model, psrr_model.csv (make sweeps at commit 0000000, corner all)" in captions["Supply rejection"]


def test_failed_model_points_are_shown_as_failed(run_script, tmp_path):
    out = tmp_path / "datasheet.md"
    done = run_datasheet(run_script, make_run(tmp_path), out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "| ss_cold | 0.3 | 10 | 33.33 | 26.67 | 23 | **failed** (not_settled) |" in text
    assert "marked failed (1 of 16)" in text


# the run's own inputs

def test_missing_run_folder_fails(run_script, tmp_path):
    out = tmp_path / "datasheet.md"
    done = run_datasheet(run_script, tmp_path / "no_run", out)
    assert done.returncode != 0
    assert "no such run folder" in done.stderr
    assert not out.exists()


def test_missing_table_fails(run_script, tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "table.md").unlink()
    out = tmp_path / "datasheet.md"
    done = run_datasheet(run_script, run, out)
    assert done.returncode != 0
    assert "table.md" in done.stderr
    assert not out.exists()


def test_missing_waveform_fails_that_plot_and_says_so(run_script, tmp_path):
    """A run from before the benches wrote their curves: the other plots are drawn, this one is named."""
    run = make_run(tmp_path)
    (run / "spec" / "dropout" / "tt" / "dropout.txt").unlink()
    out = tmp_path / "datasheet.md"
    (tmp_path / "datasheet").mkdir()
    (tmp_path / "datasheet" / "dropout.png").write_bytes(b"an old picture")
    done = run_datasheet(run_script, run, out)
    assert done.returncode != 0
    assert "dropout.txt: missing" in done.stderr
    text = out.read_text()
    assert "**Not plotted:**" in text and "dropout.txt: missing" in text
    assert not (tmp_path / "datasheet" / "dropout.png").exists()
    assert (tmp_path / "datasheet" / "startup.png").exists()


# the sweep records

GARBLED = {
    "not_a_number": lambda text: text.replace("tt,0.03,1.6,1e-06,100,", "tt,0.03,1.6,1e-06,hundred,", 1),
    "missing_column": lambda text: text.replace("corner,iload_a,vin_v,cout_f,freq_hz,psrr_db",
                                                "corner,iload_a,vin_v,freq_hz,psrr_db").replace(",1e-06,", ","),
    "short_row": lambda text: text.rstrip("\n").rsplit(",", 1)[0] + "\n",
    "no_made_line": lambda text: text.replace("# made by make sweeps", "# made by hand"),
    "not_model_view": lambda text: text.replace("view: model", "view: schematic"),
    "no_rows": lambda text: "\n".join(line for line in text.splitlines()
                                      if line.startswith("#") or line.startswith("corner")) + "\n",
}


@pytest.mark.parametrize("how", sorted(GARBLED))
def test_garbled_record_fails(run_script, tmp_path, how):
    records = copy_records(tmp_path)
    path = records / "psrr_model.csv"
    garbled = GARBLED[how](path.read_text())
    assert garbled != path.read_text()
    path.write_text(garbled)
    out = tmp_path / "datasheet.md"
    done = run_datasheet(run_script, make_run(tmp_path), out, records)
    assert done.returncode != 0
    assert "psrr_model.csv" in done.stderr
    assert "**Not plotted:** " in out.read_text()
    assert not (tmp_path / "datasheet" / "psrr.png").exists()


def test_missing_record_fails(run_script, tmp_path):
    records = copy_records(tmp_path)
    (records / "noise_model.csv").unlink()
    done = run_datasheet(run_script, make_run(tmp_path), tmp_path / "datasheet.md", records)
    assert done.returncode != 0
    assert "noise_model.csv: missing (make sweeps writes it)" in done.stderr


def test_record_error_names_the_line(tmp_path):
    records = copy_records(tmp_path)
    path = records / "noise_model.csv"
    lines = path.read_text().splitlines()
    lines[7] = "tt,1000,nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="line 8: vn_nv_rthz is nan"):
        datasheet.read_record(records, "noise_model.csv")


# numbers the generator works out

@pytest.mark.parametrize("order", [1, -1], ids=["slow_last", "slow_first"])
def test_slowest_startup_is_picked_in_both_orders(run_script, tmp_path, order):
    """98.3 us at 0.3 uF against 62 us at 2.7 uF, listed in both orders: the caption names 0.3 uF."""
    out = tmp_path / "datasheet.md"
    done = run_datasheet(run_script, make_run(tmp_path, settle=(62.0, 98.3)[::order]), out)
    assert done.returncode == 0, done.stderr
    start = out.read_text().split("### Start-up")[1].split("###")[0]
    slow = "tt cout=0.3u iload=0 vdd=1.6" if order == -1 else "tt cout=2.7u iload=0 vdd=1.6"
    assert f"slowest point, {slow} (settled after 98.3 us)" in start


@pytest.mark.parametrize("values", [[("a", 62.0), ("b", 98.3)], [("b", 98.3), ("a", 62.0)]])
def test_worst_pick_in_both_orders(values):
    rows = [("startup_settle", where, value, "us") for where, value in values]
    assert datasheet.worst(rows, "startup_settle") == ("b", 98.3)
    assert datasheet.worst(rows, "startup_settle", highest=False) == ("a", 62.0)


def test_worst_margins_take_each_loop_apart():
    """The outer loop is lowest at 2.7u and the Miller loop at 0.3u: each keeps its own point."""
    rows = [("phase_margin", "tt cout=0.3u", 60.0, "deg"), ("phase_margin", "tt cout=0.3u", 50.0, "deg"),
            ("phase_margin", "tt cout=2.7u", 55.0, "deg"), ("phase_margin", "tt cout=2.7u", 70.0, "deg")]
    assert datasheet.worst_margins(rows) == (("tt cout=2.7u", 55.0), ("tt cout=0.3u", 50.0))


def test_gain_and_phase_of_known_loops():
    """T = 1, j, -10j and -10 - 1e-9 j: 0, 0, 20 and 20 dB; 0, 90, -90 and then -180 (not +180) deg."""
    gain, phase = datasheet.gain_phase(np.array([1, 1j, -10j, -10 - 1e-9j]))
    assert gain == pytest.approx([0, 0, 20, 20], abs=1e-9)
    assert phase == pytest.approx([0, 90, -90, -180], abs=1e-6)


def test_gain_and_phase_of_a_two_pole_loop():
    """1e4 / ((1 + s/w1)(1 + s/w2)) at f1 = 1 kHz and f2 = 1 MHz: at 1 MHz, 20 log10(1e4 / (sqrt(1e6 + 1)
    sqrt(2))) dB and -(atan(1000) + 45) deg."""
    freq = np.logspace(0, 6, 61)
    gain, phase = datasheet.gain_phase(1e4 / (1 + 1j * freq / 1e3) / (1 + 1j * freq / 1e6))
    assert gain[-1] == pytest.approx(20 * math.log10(1e4 / math.sqrt(1e6 + 1) / math.sqrt(2)), abs=1e-9)
    assert phase[-1] == pytest.approx(-math.degrees(math.atan(1000)) - 45, abs=1e-9)


def test_open_items_are_read_with_their_reasons(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nkaudro:spec:row_a  1.34 V against 1.32 V\n\ncrossings  inrush 188 mA\n")
    assert datasheet.open_items(path) == [("kaudro:spec:row_a", "1.34 V against 1.32 V"), ("crossings", "inrush 188 mA")]


def test_an_open_item_without_a_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("kaudro:spec:row_a\n")
    with pytest.raises(datasheet.DatasheetError, match="no reason"):
        datasheet.open_items(path)


def test_a_missing_list_of_open_items_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.open_items(tmp_path / "pending")
