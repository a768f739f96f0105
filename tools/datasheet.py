"""Kaudro's datasheet (doc/datasheet.md and its plots) from a sign-off run and the model's sweep records."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (after the backend)

sys.path.insert(0, str(Path(__file__).resolve().parent))
from table import TableError, finite, margins_table, read_spec_table, read_values, worst_margins  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kaudro.limits.toml"
# the drawn blocks: cell, title, picture, words
LAYOUTS = [
    ("driver", "Driver layout", ROOT / "doc" / "driver_layout.png",
     "The drawn driver core (stages 1 to 3 and Cm) from layout/driver.py"),
    ("pass", "Pass device layout", ROOT / "doc" / "pass_layout.png",
     "The pass device with its bond pads (GND, VIN and VOUT from the left) and VOUT's ESD diodes under "
     "the VOUT spine, from layout/pass.py"),
]

RECORD_COLUMNS = {
    "psrr_model.csv": ["corner", "iload_a", "vin_v", "cout_f", "freq_hz", "psrr_db"],
    "loadstep_model.csv": ["corner", "cout_f", "esr_ohm", "droop_mv", "overshoot_mv", "settle_us", "status"],
    "noise_model.csv": ["corner", "freq_hz", "vn_nv_rthz"],
}
TEXT_COLUMNS = {"corner", "status"}
MADE = re.compile(r"#\s*made by make sweeps at commit ([0-9a-fA-F]{7,40}), view: (\S+)\s*$")
CORNER = re.compile(r"#\s*corner: (\S.*?)\s*$")

# the psrr and noise benches' load and capacitor, and the noise bench's frequency
BENCH_LOAD = 30e-3
BENCH_COUT = 1e-6
NOISE_FREQ = 10e3
# the load step plot starts this long before the load does
STEP_LEAD = 20e-6
# the dropout bench holds VIN at 2.2 V until here, then ramps it down
DROPOUT_RAMP_START = 250e-6

SIZE = (6, 4)
DPI = 100


class DatasheetError(Exception):
    """Input that is missing or can't be read."""


@dataclass
class Record:
    path: Path
    commit: str
    corner: str
    rows: list


@dataclass
class Run:
    folder: Path
    name: str
    date: str
    commit: str
    table: str
    values: list
    blocks: dict


@dataclass
class Part:
    title: str
    text: str
    link: str | None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: can't read: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: not text") from None


# sweep records

def read_record(folder, name):
    """One of the model's sweep records, every field checked; raises DatasheetError."""
    path = Path(folder) / name
    columns = RECORD_COLUMNS[name]
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (make sweeps writes it)")
    numbered = list(enumerate(read_text(path).splitlines(), 1))

    notes = []
    while numbered and numbered[0][1].startswith("#"):
        notes.append(numbered.pop(0)[1])
    made = [match for match in map(MADE.match, notes) if match]
    corner = [match for match in map(CORNER.match, notes) if match]
    if len(made) != 1:
        raise DatasheetError(f"{path}: needs one line '# made by make sweeps at commit <hash>, view: model'")
    if made[0].group(2) != "model":
        raise DatasheetError(f"{path}: the view is {made[0].group(2)!r}, expected 'model'")
    if len(corner) != 1:
        raise DatasheetError(f"{path}: needs one line '# corner: <name or all>'")

    numbered = [(number, line) for number, line in numbered if line.strip()]
    if not numbered:
        raise DatasheetError(f"{path}: no header line after the '#' lines")
    header = [word.strip() for word in next(csv.reader([numbered[0][1]]))]
    missing = [column for column in columns if column not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    if len(header) != len(columns):
        raise DatasheetError(f"{path}: the header must hold exactly {','.join(columns)}")

    rows = []
    for number, line in numbered[1:]:
        where = f"{path} line {number}"
        words = next(csv.reader([line]))
        if len(words) != len(header):
            raise DatasheetError(f"{where}: {len(words)} fields, the header has {len(header)}")
        row = {}
        for column, word in zip(header, (word.strip() for word in words)):
            if column in TEXT_COLUMNS:
                if not word:
                    raise DatasheetError(f"{where}: {column} is empty")
                row[column] = word
                continue
            row[column] = finite(word, f"{where}: {column}", DatasheetError)
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no rows under the header")
    return Record(path, made[0].group(1), corner[0].group(1), rows)


def record_words(record):
    return f"the model, {record.path.name} (make sweeps at commit {record.commit}, corner {record.corner})"


# the sign-off run

def git(folder, *args):
    try:
        done = subprocess.run(["git", "-C", str(folder), *args], capture_output=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return 1, b""
    return done.returncode, done.stdout


def run_commit(folder):
    """HEAD of the clone that holds the run, checked against the inputs that report.json lists."""
    code, out = git(folder, "rev-parse", "--short", "HEAD")
    if code != 0:
        return "unknown (the run folder is not in a git clone)"
    commit = out.decode().strip()

    # A run left in build/ outlives the commit it was made at: every tracked input
    # it hashed must still match HEAD, or we must not name HEAD.
    report = folder / "report.json"
    if not report.is_file():
        return commit
    try:
        inputs = json.loads(read_text(report))["inputs"]
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{report}: no inputs to check the commit against") from None
    _, top = git(folder, "rev-parse", "--show-toplevel")
    for name, digest in sorted(inputs.items()):
        path = os.path.normpath(name)
        code, data = git(top.decode().strip(), "show", f"HEAD:{path}")
        if code == 0 and hashlib.sha256(data).hexdigest() != digest:
            return f"unknown (its {path} differs from the one at {commit})"
    return commit


def run_blocks(folder):
    """{cell: 'extracted' or 'schematic'} from the netlists signoff simulated."""
    netlists = folder / "netlists"
    if not netlists.is_dir():
        raise DatasheetError(f"{netlists}: missing, so the run's views are not known")
    blocks = {}
    for path in sorted(netlists.glob("*.spice")):
        cell, _, kind = path.name.removesuffix(".spice").partition(".")
        blocks[cell] = "schematic" if kind == "schematic" else "extracted"
    if not blocks:
        raise DatasheetError(f"{netlists}: no netlists")
    return blocks


def read_run(folder, name=None):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder (a whole signoff run of signoff/kaudro.toml leaves it)")
    spec = folder / "spec"
    table_path = spec / "table.md"
    if not table_path.is_file():
        raise DatasheetError(f"{table_path}: missing, so the run did not finish")
    table = read_spec_table(table_path)
    values = read_values(spec / "values.csv")
    date = datetime.date.fromtimestamp(table_path.stat().st_mtime).isoformat()
    return Run(folder, name or str(folder), date, run_commit(folder), table, values, run_blocks(folder))


def run_words(run, view):
    return f'sign-off run "{run.name}" of {run.date} at commit {run.commit}, on {view}'


def figures_of(values, row):
    """[(where, value)] of a row, in the order of values.csv."""
    found = [(where, value) for name, where, value, _ in values if name == row]
    if not found:
        raise DatasheetError(f"values.csv has no figure of row {row}")
    return found


def worst(values, row, highest=True):
    """(where, value) of the row's highest (or lowest) figure; the first of equal ones."""
    pick = max if highest else min
    return pick(figures_of(values, row), key=lambda item: item[1])


def bench_folder(run, bench, where):
    folder = run.folder / "spec" / bench / where.replace(" ", "_").replace("=", "_")
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: missing, though values.csv has {bench} figures at {where!r}")
    return folder


def view_of(folder):
    """The view a bench ran on, from the cells signoff gave its deck."""
    text = read_text(folder / "cells.spice")
    extracted = re.findall(r"^\*\s*(\w+), extracted\b", text, re.MULTILINE)
    if extracted:
        return f"the extracted {', '.join(extracted)} with the other blocks from schematic"
    return "the schematic"


def one_view(folders):
    views = sorted({view_of(folder) for folder in folders})
    return " and ".join(views)


# waveform files

def read_columns(path, names):
    """The named columns of a file from ngspice's wrdata with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; the bench wrote no waveform file in this run, "
                             "so the run predates it or the bench stopped early")
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise DatasheetError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)} in its header line")
    data = numbers(path, lines[1:], len(header))
    return {name: data[:, header.index(name)] for name in names}


def read_loop(path):
    """Frequency and complex T(f) from the stability bench's wrdata (freq, re, im; no header)."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; the stability bench wrote no loop data in this run")
    data = numbers(path, [line for line in read_text(path).splitlines() if line.strip()], 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def numbers(path, lines, width):
    try:
        data = np.array([line.split() for line in lines], dtype=float)
    except ValueError:
        raise DatasheetError(f"{path}: a line that is not {width} numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != width:
        raise DatasheetError(f"{path}: expected at least two lines of {width} numbers")
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: a value that is not finite")
    return data


def gain_phase(loop):
    """|T| in dB and the phase of T in degrees, unwrapped from the lowest frequency."""
    return 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


# plots

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, layout="constrained")
    return figure, axes


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def save_spectrum(figure, axes, ylabel, path):
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, path)


def close(a, b):
    return math.isclose(a, b, rel_tol=1e-6)


def colours(keys):
    """One colour a key, so that a corner's transistor and model curves match."""
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return {key: cycle[i % len(cycle)] for i, key in enumerate(sorted(set(keys)))}


def corner_and_supply(where):
    """('tt', '1.6') from 'tt vdd=1.6'; the supply is None where the row does not set it."""
    corner, *settings = where.split()
    supply = dict(setting.partition("=")[::2] for setting in settings).get("vdd")
    return corner, supply


def psrr_plot(run, records, path):
    record = read_record(records, "psrr_model.csv")
    curves = {}
    runs = []
    for where, _ in figures_of(run.values, "psrr_20k"):
        runs.append(bench_folder(run, "psrr", where))
        data = read_columns(runs[-1] / "psrr.txt", ["frequency", "ps"])
        curves[corner_and_supply(where)] = (data["frequency"], data["ps"])
    supplies = sorted({supply for _, supply in curves}, key=float)
    if None in supplies or not supplies:
        raise DatasheetError("psrr_20k: every run must name its supply (vdd)")

    sweeps = {}
    for row in record.rows:
        key = (row["corner"], f"{row['vin_v']:g}")
        if close(row["iload_a"], BENCH_LOAD) and close(row["cout_f"], BENCH_COUT) and key[1] in supplies:
            sweeps.setdefault(key, []).append((row["freq_hz"], row["psrr_db"]))
    if not sweeps:
        raise DatasheetError(f"{record.path}: no sweep at 30 mA and 1 uF, the load of the transistors' bench")

    # one colour a corner; one panel a supply
    colour = colours([corner for corner, _ in curves] + [corner for corner, _ in sweeps])
    figure, panels = new_figure(rows=len(supplies))
    panels = np.atleast_1d(panels)
    for axes, supply in zip(panels, supplies):
        for (corner, vin), (freq, psrr) in sorted(curves.items()):
            if vin == supply:
                axes.semilogx(freq, psrr, color=colour[corner], label=f"{corner}")
        for (corner, vin), points in sorted(sweeps.items()):
            if vin == supply:
                points.sort()
                axes.semilogx(*zip(*points), "--", color=colour[corner], label=f"{corner}, model")
        axes.set_title(f"VIN = {supply} V", fontsize=8)
        axes.set_ylabel("PSRR (dB)")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=6, ncol=2)
    panels[-1].set_xlabel("frequency (Hz)")
    save(figure, path)
    return ("PSRR from VIN to VOUT at 30 mA, 1 uF, one panel for each supply and one colour for each corner. "
            f"Solid: transistors, {run_words(run, one_view(runs))}. Dashed: {record_words(record)}. "
            "The model's other loads and capacitors are left to its sweep record.")


def noise_plot(run, records, path):
    record = read_record(records, "noise_model.csv")
    curves = {}
    for row in record.rows:
        curves.setdefault(row["corner"], []).append((row["freq_hz"], row["vn_nv_rthz"]))
    points = figures_of(run.values, "noise_10k")
    runs = [bench_folder(run, "noise", where) for where, _ in points]

    colour = colours(list(curves) + [where.split()[0] for where, _ in points])
    figure, axes = new_figure()
    for corner, curve in sorted(curves.items()):
        curve.sort()
        axes.semilogx(*zip(*curve), "--", color=colour[corner], label=f"model {corner}")
    for where, value in points:
        axes.semilogx([NOISE_FREQ], [value], "o", color=colour[where.split()[0]], label=f"transistors {where}")
    save_spectrum(figure, axes, "output noise (nV/rtHz)", path)
    return ("Output noise density at 30 mA, 1 uF, with a noiseless reference. Dashed: "
            f"{record_words(record)}. Points: the transistors at 10 kHz, {run_words(run, one_view(runs))}.")


def loops_plot(run, path):
    (outer_where, outer_margin), (miller_where, miller_margin) = worst_margins(run.values)
    outer_folder = bench_folder(run, "stability", outer_where)
    miller_folder = bench_folder(run, "stability", miller_where)
    figure, (gain_axes, phase_axes) = new_figure(rows=2)
    for name, loop_file, where, margin in [("outer", outer_folder / "outer.txt", outer_where, outer_margin),
                                           ("Miller", miller_folder / "miller.txt", miller_where, miller_margin)]:
        freq, loop = read_loop(loop_file)
        gain, phase = gain_phase(loop)
        label = f"{name} loop, {where}, margin {margin:.1f} deg"
        gain_axes.semilogx(freq, gain, label=label)
        phase_axes.semilogx(freq, phase, label=label)

    gain_axes.axhline(0, color="black", linewidth=0.5)
    gain_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("phase of T (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    gain_axes.legend(fontsize=6)
    save(figure, path)
    return ("Loop gain T of each loop at its lowest phase margin, by Tian's method (the "
            "outer loop broken at the feedback node, the Miller loop at its capacitor), "
            f"{run_words(run, one_view([outer_folder, miller_folder]))}.")


def startup_plot(run, path):
    where, settle = worst(run.values, "startup_settle")
    runs = bench_folder(run, "startup", where)
    data = read_columns(runs / "startup.txt", ["time", "v(vin)", "v(vout)", "iin", "v(pgok)", "v(pg)"])
    figure, (axes, flag) = new_figure(rows=2)
    time = data["time"] * 1e6
    axes.plot(time, data["v(vin)"], label="VIN")
    axes.plot(time, data["v(vout)"], label="VOUT")
    current = axes.twinx()
    current.plot(time, data["iin"] * 1e3, color="tab:red", linewidth=0.8, label="input current")
    axes.set_ylabel("voltage (V)")
    current.set_ylabel("input current (mA)")
    lines = axes.get_legend_handles_labels()
    more = current.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="center right")
    flag.plot(time, data["v(pgok)"], label="pgok (comparator)")
    flag.plot(time, data["v(pg)"], label="pg (after the deglitch)")
    flag.set_ylabel("flag (V)")
    flag.set_xlabel("time (us)")
    flag.legend(fontsize=7, loc="center right")
    for panel in (axes, flag):
        panel.grid(True, alpha=0.3)
    save(figure, path)
    return (f"Start-up from a 10 us supply ramp at the slowest point, {where} (settled "
            f"after {settle:.4g} us), with the power-good flag below, {run_words(run, view_of(runs))}.")


def loadstep_plot(run, path):
    where, step = worst(run.values, "load_step")
    runs = bench_folder(run, "loadstep", where)
    data = read_columns(runs / "loadstep.txt", ["time", "v(vout)", "iout"])
    loaded = np.flatnonzero(data["iout"] > 0.01 * data["iout"].max())
    if not loaded.size or data["iout"].max() <= 0:
        raise DatasheetError(f"{runs / 'loadstep.txt'}: the load never steps")
    # from shortly before the step, so the start-up at the beginning of the run is left out
    shown = data["time"] >= data["time"][loaded[0]] - STEP_LEAD
    figure, (voltage, current) = new_figure(rows=2)
    time = data["time"][shown] * 1e6
    voltage.plot(time, data["v(vout)"][shown])
    current.plot(time, data["iout"][shown] * 1e3, color="tab:red")
    voltage.set_ylabel("VOUT (V)")
    current.set_ylabel("load (mA)")
    current.set_xlabel("time (us)")
    for axes in (voltage, current):
        axes.grid(True, alpha=0.3)
    save(figure, path)
    return (f"A 0 to 30 mA load step and its release with 1 us edges, 1 uF, at the point "
            f"of the largest excursion, {where} ({step:.4g} mV), {run_words(run, view_of(runs))}.")


def loadstep_table(records):
    record = read_record(records, "loadstep_model.csv")
    failed = [row for row in record.rows if row["status"] != "ok"]
    lines = ["| Corner | Cout (uF) | ESR (mOhm) | Droop (mV) | Overshoot (mV) | Settling (us) | Status |",
             "|---|---|---|---|---|---|---|"]
    for row in record.rows:
        status = "ok" if row["status"] == "ok" else f"**failed** ({row['status']})"
        lines.append(f"| {row['corner']} | {row['cout_f'] * 1e6:.3g} | {row['esr_ohm'] * 1e3:.3g} | "
                     f"{row['droop_mv']:.4g} | {row['overshoot_mv']:.4g} | {row['settle_us']:.4g} | {status} |")
    if failed:
        summary = f"Points that failed in the sweep are marked failed ({len(failed)} of {len(record.rows)})."
    else:
        summary = f"None of the {len(record.rows)} points failed in the sweep."
    return (f"A 0 to 30 mA load step over output capacitor and ESR on {record_words(record)}. {summary}\n\n" + "\n".join(lines))


def dropout_plot(run, path):
    figure, axes = new_figure()
    runs = []
    for where, value in figures_of(run.values, "dropout"):
        runs.append(bench_folder(run, "dropout", where))
        data = read_columns(runs[-1] / "dropout.txt", ["time", "v(vin)", "v(vout)"])
        ramp = data["time"] >= DROPOUT_RAMP_START
        axes.plot(data["v(vin)"][ramp], data["v(vout)"][ramp], label=f"{where}, dropout {value:.4g} mV")
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("VOUT (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)
    return ("VOUT against VIN at 30 mA as VIN falls from 2.2 to 1.0 V over 2 ms, "
            f"{run_words(run, one_view(runs))}.")


def cell_area(run, cell):
    """(area in um², commit) from signoff's run of signoff/CELL.toml beside the whole run."""
    folder = run.folder.parent / cell
    report = folder / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: missing, so the area of {cell} is not known "
                             f"(a whole signoff run of signoff/{cell}.toml leaves it)")
    try:
        area = float(json.loads(read_text(report))["figures"][f"{cell}.area_um2"])
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{report}: no figure {cell}.area_um2") from None
    return area, run_commit(folder)


def strap_drop(run):
    """The pass device's strap drop (mV) as layout/pass.py wrote it beside the GDS of the run's clone."""
    path = run.folder.parent.parent / "layout" / "pass_straps.txt"
    for line in read_text(path).splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "strap_drop_mv":
            try:
                return float(value)
            except ValueError:
                break
    raise DatasheetError(f"{path}: no figure strap_drop_mv")


def layout_picture(out, run, cell, picture, words):
    """The link and caption of a drawn block's picture, with its area from signoff's run."""
    try:
        plt.imread(picture)
    except (OSError, ValueError, SyntaxError) as error:
        raise DatasheetError(f"{picture}: can't read: {error}") from None
    code, out_text = git(ROOT, "log", "-1", "--format=%h", "--", str(picture.relative_to(ROOT)))
    commit = out_text.decode().strip() if code == 0 and out_text.strip() else "unknown (not committed)"
    link = Path(os.path.relpath(picture, Path(out).resolve().parent)).as_posix()
    area, area_commit = cell_area(run, cell)
    caption = (f"{words}, pictured by layout/png.py at commit {commit}, from the drawn layout. Its area is "
               f"{area:,.0f} um² (signoff's {cell}.area_um2 in its run of signoff/{cell}.toml at commit "
               f"{area_commit}, beside the sign-off run above).")
    if cell == "pass":
        caption += (f" The source and drain straps drop {strap_drop(run):.2f} mV at 30 mA and 125 C from the pads "
                    "to the farthest finger, VIN and VOUT together: layout/pass.py's figure from its drawn widths "
                    "and the kit's sheet resistances, since the extraction holds capacitance only.")
    return link, caption


# the document

def pin_table():
    lines = read_text(ROOT / "README.md").splitlines()
    start = next((i for i, line in enumerate(lines) if line.startswith("| Pin |")), None)
    if start is None:
        raise DatasheetError(f"{ROOT / 'README.md'}: no pin table (a line starting '| Pin |')")
    end = start
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    return "\n".join(lines[start:end])


def corner_table():
    try:
        corners = tomllib.loads(read_text(LIMITS))["corner"]
        lines = ["| Corner | Process | VIN (V) | dvdd (V) | Temperature (C) |", "|---|---|---|---|---|"]
        lines += [f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['params']['dvdd']:g} | {c['temp']:g} |"
                  for c in corners]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{LIMITS}: can't read its corners: {error}") from None
    return "\n".join(lines)


def block_words(blocks):
    """'the driver from its extraction and bias, divider and pass from their schematics'"""
    groups = {}
    for cell, kind in blocks.items():
        groups.setdefault(kind, []).append(cell)
    words = []
    for kind, cells in sorted(groups.items()):
        names = cells[0] if len(cells) == 1 else f"{', '.join(cells[:-1])} and {cells[-1]}"
        source = "extraction" if kind == "extracted" else "schematic"
        words.append(f"{names} from its {source}" if len(cells) == 1 else f"{names} from their {source}s")
    return "the " + " and ".join(words)


def open_items(path=ROOT / "signoff" / "pending"):
    """The rows of the list of open items, as (key, reason)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    items = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path} line {number}: {key} has no reason")
        items.append((key, reason.strip()))
    return items


def document(run, parts, items=None):
    items = open_items() if items is None else items
    sections = [
        "<!-- written by tools/datasheet.py (make datasheet); do not edit by hand -->",
        "# Kaudro datasheet",
        DESCRIPTION,
        "## Pins",
        pin_table(),
        "## Operating conditions",
        CONDITIONS,
        "The design is signed off at these corners, each over the whole range of load, output capacitor "
        "and ESR that its rows ask for:",
        corner_table(),
        "## Results",
        f'These are the results of sign-off run "{run.name}" of {run.date} at commit {run.commit}, in which '
        f"signoff simulated {block_words(run.blocks)}. The table is signoff's own (spec/table.md), copied as "
        "it was written, with the status and the view of every row as signoff gives them.",
        run.table.strip(),
        "The phase margin of both loops at tt, at every load, output capacitor and ESR of the row "
        "phase_margin (from the same run's spec/values.csv, which signoff does not print as a table):",
        margins_table(run.values, "phase_margin").strip(),
        "## Open items",
        "What is not met yet, or not built yet, as the project's list of open items (signoff/pending) "
        "gives it when this datasheet was written:",
        "\n".join(f"- {key}: {reason}" for key, reason in items),
        "## Plots",
        "Each caption names the run or the sweep record behind its plot and its view: the model, the "
        "schematic, or the blocks extracted from their layouts with the others from schematic.",
    ]
    for part in parts:
        sections.append(f"### {part.title}")
        if part.link:
            sections.append(f"![{part.title}]({part.link})")
        sections.append(part.text)
    return "\n\n".join(sections) + "\n"


DESCRIPTION = """\
Kaudro is a low-dropout regulator for the RF and baseband rails of a radio SoC, built on IHP SG13G2's
3.3 V devices. It takes its reference and its output capacitor from outside the IP.

Its loop has four stages and one Miller capacitor. The third stage, which drives the pass device's
gate, is biased dynamically: as the load rises, a PMOS that shares the pass device's gate-source
voltage switches a resistor into the driver's load, so the gate pole climbs with the output pole at heavy load while the driver
idles on a few microamps at no load. A soft start brings the output up in regulation, and stage 1's
slew rate bounds the input current that charges the output capacitor.

A power-good flag tells the SoC's power manager that the output is in regulation. A comparator in
the VIN domain, on two taps of the feedback divider, raises pgok when VOUT passes 1.105 V and drops
it when VOUT falls below 1.080 V (typical thresholds; the limits are 1.092 to 1.116 V and 1.068 to
1.092 V), and forces it low while VIN is below about 1.45 V once dvdd is up. While dvdd itself ramps
up, pgok follows it for part of the ramp, even with VIN absent. pgok comes out in the SoC's always-on
logic supply dvdd. A small synchronous block (rtl/pgood.sv, clocked at 1 MHz) raises pg on the 16th
consecutive good sample of pgok, and clears it at once, without a clock, when pgok or rst_n falls."""

CONDITIONS = """\
| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input voltage VIN | 1.6 | | 3.6 | V |
| Output voltage VOUT | | 1.2 | | V |
| Load current | 0 | | 30 | mA |
| Temperature | -40 | | 125 | C |
| Reference VREF, from outside | | 0.4 | | V |
| Output capacitor, outside | 0.3 | | 2.7 | uF |
| Its ESR | 0 | | 10 | mOhm |
| Logic supply dvdd | 1.08 | 1.2 | 1.32 | V |
| Logic clock clk | | 1 | | MHz |"""


def build(run_folder, records, out, name=None):
    """Writes the datasheet and its plots; returns the messages of the parts that failed."""
    run = read_run(run_folder, name)
    out = Path(out)
    folder = out.parent / out.stem
    folder.mkdir(parents=True, exist_ok=True)
    plots = [
        ("Supply rejection", "psrr.png", lambda path: psrr_plot(run, records, path)),
        ("Output noise", "noise.png", lambda path: noise_plot(run, records, path)),
        ("Loop gain", "loops.png", lambda path: loops_plot(run, path)),
        ("Start-up", "startup.png", lambda path: startup_plot(run, path)),
        ("Load step", "loadstep.png", lambda path: loadstep_plot(run, path)),
        ("Dropout", "dropout.png", lambda path: dropout_plot(run, path)),
    ]
    parts, failures = [], []

    def failed(title, error):
        plt.close("all")
        failures.append(str(error))
        parts.append(Part(title, f"**Not plotted:** {error}", None))

    for title, file, make in plots:
        try:
            parts.append(Part(title, make(folder / file), f"{folder.name}/{file}"))
        except (DatasheetError, TableError) as error:
            # an old picture must not stay beside a datasheet that no longer shows it
            (folder / file).unlink(missing_ok=True)
            failed(title, error)
        if title == "Load step":
            try:
                parts.append(Part("Load step on the model", loadstep_table(records), None))
            except DatasheetError as error:
                failed("Load step on the model", error)
    for cell, title, picture, words in LAYOUTS:
        try:
            link, caption = layout_picture(out, run, cell, picture, words)
            parts.append(Part(title, caption, link))
        except DatasheetError as error:
            failed(title, error)

    out.write_text(document(run, parts))
    return failures


def arguments(argv):
    parser = argparse.ArgumentParser(description="Writes Kaudro's datasheet from a sign-off run and the sweep records.")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "kaudro"),
                        help="the folder of a whole signoff run of signoff/kaudro.toml (default build/signoff/kaudro)")
    parser.add_argument("--records", default=str(ROOT / "doc" / "records"),
                        help="the folder of the model's sweep records (default doc/records)")
    parser.add_argument("--name", help="the run's name in the datasheet (default its folder)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"),
                        help="the datasheet; its plots go to the folder of the same name (default doc/datasheet.md)")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    try:
        failures = build(args.run, args.records, args.out, args.name)
    except (DatasheetError, TableError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"datasheet.py: can't write {error.filename or args.out}: {error.strerror or error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"datasheet.py: not plotted: {failure}", file=sys.stderr)
    if failures:
        print(f"datasheet.py: {args.out} written with {len(failures)} part(s) missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
