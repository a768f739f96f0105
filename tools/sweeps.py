#!/usr/bin/env python3
"""Kaudro's Verilog-A model swept at every locked corner: PSRR, load steps and noise, written to doc/records."""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402  (the model bench: card names, loads and ngspice's tables)

LIMITS = ROOT / "signoff" / "kaudro.limits.toml"
CONFIG = ROOT / "signoff" / "kaudro.toml"
VENV_BIN = ROOT / "build" / "venv" / "bin"

VOUT = 1.2
BAND = 0.02 * VOUT
EDGE_VINS = (1.6, 3.6)
COUTS = (0.3e-6, 1e-6, 2.7e-6)
ESRS = (0.0, 10e-3)
# every capacitor has at least this much ESR, as in the benches
ESR_FLOOR = 1e-6
RSUP = 0.1
SWEEP = "dec 10 10 10meg"
PSRR_AT = 20e3

# the load step: a resistor of 1.2 V / 30 mA switched in over 1 us at STEP_AT, then held
STEP_LOAD = 30e-3
STEP_AT = 50e-6
STEP_EDGE = 1e-6
STEP_HOLD = 300e-6
# the value before the step is the mean over this long before it, the final value over this long at the end
STEP_WINDOW = 20e-6

NOISE_LOAD = 30e-3
NOISE_COUT = 1e-6

# Newton's operating point, with a transient fallback as in the benches. The model has no start-up
# circuit, and for some cards Newton lands on its off state (VOUT at 0 V) without an error; such a deck
# is run again with its operating point from a start-up transient (VIN ramped over 200 us, run 2 ms).
NEWTON = "optran 1 1 1 1u 500u 0"
STARTUP = "optran 0 0 0 1u 2m 200u"

# stands in a figure that a failed point could not give; such a row's status is never "ok"
UNMEASURED = -1

RECORDS = {
    "psrr": ("psrr_model.csv", ["corner", "iload_a", "vin_v", "cout_f", "freq_hz", "psrr_db"]),
    "loadstep": ("loadstep_model.csv", ["corner", "cout_f", "esr_ohm", "droop_mv", "overshoot_mv", "settle_us",
                                        "status"]),
    "noise": ("noise_model.csv", ["corner", "freq_hz", "vn_nv_rthz"]),
}
MODEL_PRINT = re.compile(r"^# PSRR at 20 kHz, VIN (\S+) V: model (\S+) dB .*transistors (\S+) dB")

# the two worker threads share stdout
print_lock = threading.Lock()


class SweepError(Exception):
    """A run that failed, or an output that is missing or garbled."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float


@dataclass
class Result:
    corner: Corner
    psrr: list = field(default_factory=list)
    loadstep: list = field(default_factory=list)
    noise: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    # (kind, deck) of the decks whose operating point came from a start-up transient
    restarted: list = field(default_factory=list)
    # {vin: psrr in dB} at 20 kHz, 30 mA, 1 uF, from these sweeps and from the model bench's print
    psrr_20k: dict = field(default_factory=dict)
    bench_20k: dict = field(default_factory=dict)
    seconds: float = 0.0


def shown(path):
    """A path as the clone's root sees it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def say(text):
    with print_lock:
        print(text, flush=True)


# reading

def read_table(path, vectors, complex_values=True):
    try:
        return fit.read_table(path, vectors, complex_values)
    except fit.FitError as error:
        raise SweepError(str(error)) from None


def read_point(path, vectors):
    try:
        return fit.read_point(path, vectors)
    except fit.FitError as error:
        raise SweepError(str(error)) from None


def read_corners(path=LIMITS):
    try:
        corners = tomllib.loads(Path(path).read_text())["corner"]
        return [Corner(c["name"], float(c["vdd"]), float(c["temp"])) for c in corners]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SweepError(f"{path}: can't read its corners: {error}") from None


def read_cards(path):
    """{card name: {parameter: value}} of a model library that model/fit.py wrote."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    cards = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0] != ".model":
            continue
        if len(words) < 4 or words[2] != "kaudro":
            raise SweepError(f"{path} line {number}: not a kaudro card")
        try:
            cards[words[1]] = {key: float(value) for key, value in (word.split("=") for word in words[3:])}
        except ValueError:
            raise SweepError(f"{path} line {number}: a parameter that is not name=number") from None
    if not cards:
        raise SweepError(f"{path}: no model cards")
    return cards


def bench_print(text):
    """{vin: (model dB, transistors dB)} from the model bench's '# PSRR at 20 kHz' lines."""
    found = {}
    for line in text.splitlines():
        match = MODEL_PRINT.match(line)
        if match:
            try:
                found[float(match.group(1))] = (float(match.group(2)), float(match.group(3)))
            except ValueError:
                raise SweepError(f"garbled line in the model bench's print: {line.strip()[:80]!r}") from None
    return found


# load step figures

def step_figures(times, vout, step_at=STEP_AT, window=STEP_WINDOW, center=VOUT, band=BAND):
    """(droop mV, overshoot mV, settling us, status) of a load step that starts at step_at.

    Droop is the fall below the mean of the window before the step, overshoot the rise after the lowest point
    above the mean of the last window, settling the time from step_at until VOUT stays within band of center."""
    times = np.asarray(times, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if times.ndim != 1 or times.shape != vout.shape or len(times) < 3:
        raise SweepError("a waveform needs three or more points, as many in VOUT as in time")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(vout)):
        raise SweepError("a waveform value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise SweepError("the waveform's time does not rise")
    before = (times >= step_at - window) & (times <= step_at)
    after = times >= step_at
    end = times >= times[-1] - window
    if before.sum() < 2 or after.sum() < 3 or times[-1] - step_at < 2 * window:
        raise SweepError("the waveform does not cover the windows before and after the step")

    initial = vout[before].mean()
    final = vout[end].mean()
    low = np.flatnonzero(after)[np.argmin(vout[after])]
    droop = (initial - vout[low]) * 1e3
    overshoot = (vout[low:].max() - final) * 1e3
    if abs(initial - center) > band:
        return droop, overshoot, UNMEASURED, "not_regulating_before_step"

    outside = np.flatnonzero(after & (np.abs(vout - center) > band))
    if outside.size == 0:
        return droop, overshoot, 0.0, "ok"
    last = outside[-1]
    if last == len(times) - 1:
        return droop, overshoot, UNMEASURED, f"not_settled_in_{(times[-1] - step_at) * 1e6:.0f}us"
    # where VOUT re-enters the band, between the last sample outside it and the next
    edge = center + math.copysign(band, vout[last] - center)
    share = (edge - vout[last]) / (vout[last + 1] - vout[last])
    settled = times[last] + share * (times[last + 1] - times[last])
    return droop, overshoot, (settled - step_at) * 1e6, "ok"


def worst_droops(rows):
    """{corner: row} of the largest droop at each corner, among the rows whose status is ok."""
    found = {}
    for row in rows:
        if row["status"] != "ok":
            continue
        corner = row["corner"]
        if corner not in found or row["droop_mv"] > found[corner]["droop_mv"]:
            found[corner] = row
    return found


def psrr_at(freq, psrr, at):
    """PSRR in dB at one frequency, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise SweepError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(math.log10(at), np.log10(freq), psrr))


# decks

def deck(title, corner, library, body, control, start):
    return "\n".join([title, f".temp {corner.temp:g}", ".option reltol=1e-4 method=gear", f".include {library}",
                      *body, ".control", f"pre_osdi {fit.OSDI}", start, *control, ".endc", ".end", ""])


def regulator(tag, card, vin, cout, esr, load_line, supply_ac=False, quiet_reference=False):
    return [f"vsup{tag} vs{tag} 0 dc {vin:g}" + (" ac 1" if supply_ac else ""),
            f"rsup{tag} vs{tag} vin{tag} {RSUP:g}",
            f"vr{tag} vr{tag} 0 0.4",
            f"rref{tag} vr{tag} vref{tag} 1k" + (" noisy=0" if quiet_reference else ""),
            f"n{tag} vin{tag} vout{tag} vref{tag} 0 {card}",
            f"cout{tag} vout{tag} nesr{tag} {cout:g}",
            f"resr{tag} nesr{tag} 0 {esr + ESR_FLOOR:g}",
            load_line]


def sink(tag, load):
    # the load draws only on a live rail, as in benches/psrr.sp
    return f"bload{tag} vout{tag} 0 i = {load:g}*min(1, max(v(vout{tag}), 0)/0.1)"


def echo_outputs(tags):
    lines = []
    for tag in tags:
        lines += [f"let vout_op{tag} = v(vout{tag})", f'echo "op {tag} $&vout_op{tag}"']
    return lines


def psrr_deck(corner, library, card, vin, load, start=NEWTON):
    """One regulator a capacitor, all on one card, their supplies driven together."""
    body = []
    for i, cout in enumerate(COUTS):
        body += regulator(i, card, vin, cout, 0.0, sink(i, load), supply_ac=True)
    nodes = " ".join(f"v(vin{i}) v(vout{i})" for i in range(len(COUTS)))
    control = [f"save {nodes}", "op", *echo_outputs(range(len(COUTS))), f"ac {SWEEP}", f"wrdata psrr.txt {nodes}",
               f"ac lin 1 {PSRR_AT:g} {PSRR_AT:g}", f"wrdata psrr_20k.txt {nodes}"]
    return deck(f"* Kaudro model: supply rejection on {card} at {corner.name}", corner, library, body, control, start)


def step_deck(corner, library, card, cout, esr, start=NEWTON):
    ramp = f"pwl(0 0 {STEP_AT:g} 0 {STEP_AT + STEP_EDGE:g} 1)"
    body = regulator(0, card, corner.vdd, cout, esr, f"bload0 vout0 0 i = v(vout0)*v(nk)*{STEP_LOAD:g}/{VOUT:g}")
    body += [f"vk nk 0 {ramp}", "rk nk 0 1meg"]
    control = ["save v(vout0)", "op", *echo_outputs([0]), f"tran 50n {STEP_AT + STEP_HOLD:g} 0 100n",
               "wrdata step.txt v(vout0)"]
    return deck(f"* Kaudro model: 0 to 30 mA load step with 1 us edges on {card} at {corner.name}", corner, library,
                body, control, start)


def noise_deck(corner, library, card, start=NEWTON):
    body = regulator(0, card, corner.vdd, NOISE_COUT, 0.0, sink(0, NOISE_LOAD), supply_ac=True, quiet_reference=True)
    # the spectra land in the plot before the last
    control = ["op", *echo_outputs([0]), f"noise v(vout0) vsup0 {SWEEP}", "setplot previous",
               "wrdata noise.txt onoise_spectrum"]
    return deck(f"* Kaudro model: output noise on {card} at {corner.name}", corner, library, body, control, start)


# running

def run_ngspice(folder, text):
    """Run a deck in its own folder with one thread; its log, or SweepError on any ngspice error."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as out:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    errors = [line.strip() for line in output.splitlines() if fit.ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise SweepError(f"ngspice failed ({'; '.join(errors[:2]) or f'exit status {done.returncode}'}); "
                         f"see {shown(folder / 'run.log')}")
    return output


def outputs_at_op(output, tags):
    """{tag: VOUT at the operating point} from a deck's 'op tag value' lines."""
    try:
        found = fit.echoed(output, "op")
    except fit.FitError as error:
        raise SweepError(str(error)) from None
    checked = {}
    for tag in tags:
        value = found.get(str(tag))
        if not value:
            raise SweepError(f"no operating point of regulator {tag}")
        checked[tag] = value[0]
    return checked


def regulating(value):
    return abs(value - VOUT) <= BAND


def run_model(folder, build, tags, result, kind, where):
    """(log, {tag: VOUT at the operating point}) of the deck that build(start) writes, from a start-up
    transient when Newton leaves any regulator off."""
    output = run_ngspice(folder, build(NEWTON))
    found = outputs_at_op(output, tags)
    if all(regulating(value) for value in found.values()):
        return output, found
    result.restarted.append((kind, where))
    output = run_ngspice(folder, build(STARTUP))
    return output, outputs_at_op(output, tags)


def model_bench(corner, out):
    """Run the model bench at one corner through signoff; the path of its model library."""
    folder = out / corner.name
    log = out / f"{corner.name}.log"
    environ = dict(os.environ, PATH=f"{VENV_BIN}{os.pathsep}{os.environ.get('PATH', '')}")
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", str(CONFIG.relative_to(ROOT)), "model", "--corner",
               corner.name, "-j", "1", "--out", str(folder)]
    with open(log, "w") as text:
        done = subprocess.run(command, cwd=ROOT, env=environ, stdout=text, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise SweepError(f"signoff sim exited with {done.returncode}; see {shown(log)}")
    libraries = sorted(folder.glob("spec/model/*/kaudro_model.lib"))
    if len(libraries) != 1:
        raise SweepError(f"{len(libraries)} model libraries under {shown(folder)}, expected one; see {shown(log)}")
    return libraries[0]


def sweep_psrr(corner, library, cards, folder, result):
    for vin in sorted({EDGE_VINS[0], corner.vdd, EDGE_VINS[1]}):
        for load in fit.LOADS:
            card = fit.card_name(vin, load)
            where = f"{corner.name} {card}"
            if card not in cards:
                result.failures.append(("psrr", f"{where}: no such card in {shown(library)}"))
                continue
            try:
                _, found = run_model(folder / f"psrr_{card}",
                                     lambda start: psrr_deck(corner, library, card, vin, load, start),
                                     range(len(COUTS)), result, "psrr", where)
                freq, values = read_table(folder / f"psrr_{card}" / "psrr.txt", 2 * len(COUTS))
                point = read_point(folder / f"psrr_{card}" / "psrr_20k.txt", 2 * len(COUTS))
            except SweepError as error:
                result.failures.append(("psrr", f"{where}: {error}"))
                continue
            for i, cout in enumerate(COUTS):
                if not regulating(found[i]):
                    result.failures.append(("psrr", f"{where} cout={cout:g}: VOUT {found[i]:.4g} V at the "
                                                    "operating point, not regulating"))
                    continue
                psrr = fit.psrr_db(values[2 * i], values[2 * i + 1])
                result.psrr += [(corner.name, load, vin, cout, f, p) for f, p in zip(freq, psrr)]
                if load == STEP_LOAD and cout == NOISE_COUT:
                    result.psrr_20k[vin] = float(fit.psrr_db(point[2 * i], point[2 * i + 1]))


def sweep_steps(corner, library, cards, folder, result):
    card = fit.card_name(corner.vdd, STEP_LOAD)
    for cout in COUTS:
        for esr in ESRS:
            row = {"corner": corner.name, "cout_f": cout, "esr_ohm": esr, "droop_mv": UNMEASURED,
                   "overshoot_mv": UNMEASURED, "settle_us": UNMEASURED}
            place = folder / f"step_{cout * 1e6:g}u_{esr * 1e3:g}m".replace(".", "p")
            try:
                if card not in cards:
                    raise SweepError(f"no card {card}")
                run_model(place, lambda start: step_deck(corner, library, card, cout, esr, start), [0], result,
                          "load step", f"{corner.name} {card} cout={cout:g} esr={esr:g}")
                times, (vout,) = read_table(place / "step.txt", 1, complex_values=False)
                droop, overshoot, settle, status = step_figures(times, vout)
                row.update(droop_mv=droop, overshoot_mv=overshoot, settle_us=settle, status=status)
            except SweepError as error:
                row["status"] = status_of(error)
                result.failures.append(("load step", f"{corner.name} cout={cout:g} esr={esr:g}: {error}"))
                result.loadstep.append(row)
                continue
            if row["status"] != "ok":
                result.failures.append(("load step", f"{corner.name} cout={cout:g} esr={esr:g}: {row['status']}"))
            result.loadstep.append(row)


def status_of(error):
    text = str(error)
    if text.startswith("ngspice failed"):
        return "ngspice_error"
    if "missing" in text:
        return "no_output"
    if text.startswith("no card"):
        return "no_card"
    return "garbled_output"


def sweep_noise(corner, library, cards, folder, result):
    card = fit.card_name(corner.vdd, NOISE_LOAD)
    place = folder / "noise"
    try:
        if card not in cards:
            raise SweepError(f"no card {card}")
        _, found = run_model(place, lambda start: noise_deck(corner, library, card, start), [0], result, "noise",
                             f"{corner.name} {card}")
        found = found[0]
        if not regulating(found):
            raise SweepError(f"VOUT {found:.4g} V at the operating point, not regulating")
        freq, (density,) = read_table(place / "noise.txt", 1, complex_values=False)
    except SweepError as error:
        result.failures.append(("noise", f"{corner.name} {card}: {error}"))
        return
    result.noise += [(corner.name, f, d * 1e9) for f, d in zip(freq, density)]


def run_corner(corner, out):
    start = time.time()
    result = Result(corner)
    say(f"== {corner.name}: model bench (signoff sim, about 3 minutes)")
    try:
        library = model_bench(corner, out)
        cards = read_cards(library)
        command_log = library.parent / "command.log"
        result.bench_20k = bench_print(command_log.read_text(errors="replace")) if command_log.is_file() else {}
    except SweepError as error:
        result.failures.append(("model bench", f"{corner.name}: {error}"))
        result.loadstep = [{"corner": corner.name, "cout_f": cout, "esr_ohm": esr, "droop_mv": UNMEASURED,
                            "overshoot_mv": UNMEASURED, "settle_us": UNMEASURED, "status": "model_bench_failed"}
                           for cout in COUTS for esr in ESRS]
        result.seconds = time.time() - start
        say(f"== {corner.name}: model bench failed: {error}")
        return result

    say(f"== {corner.name}: model decks")
    folder = out / "decks" / corner.name
    sweep_psrr(corner, library, cards, folder, result)
    sweep_steps(corner, library, cards, folder, result)
    sweep_noise(corner, library, cards, folder, result)
    result.seconds = time.time() - start
    say(f"== {corner.name}: done in {result.seconds:.0f} s, {len(result.failures)} failure(s)")
    return result


# records

def number(value):
    return f"{value:.4g}"


def step_number(value):
    # to 1 uV and 1 ns: below that a step's figures are the integrator's rounding (reltol is 1e-4)
    return number(round(value, 3) + 0.0)


def git_commit():
    done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        raise SweepError("not in a git clone, so the records can't name their commit")
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no", "--", "model",
                              "tools/sweeps.py", "cells", "signoff", "layout"], capture_output=True, text=True)
    return done.stdout.strip(), changed.stdout.split("\n") if changed.stdout.strip() else []


def header(commit, changed, corners, about):
    lines = [f"# Kaudro's Verilog-A model (model/kaudro.va): {about}",
             "# written by tools/sweeps.py (make sweeps); do not edit by hand",
             f"# made by make sweeps at commit {commit}, view: model",
             f"# corner: {corners}",
             "# cards from the model bench (model/fit.py) at each corner, fitted to that corner's block benches"]
    if changed:
        lines.append(f"# the clone had uncommitted changes: {', '.join(line.strip() for line in changed if line.strip())}")
    return lines


def write_record(folder, kind, notes, rows, failures):
    name, columns = RECORDS[kind]
    lines = [*notes, *(f"# failed: {failure}" for failure in failures), ",".join(columns), *rows]
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def write_records(folder, results, commit, changed, corners):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    def failed(*kinds):
        return [f"{kind} {text}" for result in results for kind, text in result.failures if kind in kinds]

    def restarted(kind):
        decks = [where for result in results for which, where in result.restarted if which == kind]
        if not decks:
            return []
        return ["# Newton's operating point left the model off (VOUT near 0 V) in these decks, so theirs came from a",
                f"# start-up transient instead: {', '.join(decks)}"]

    psrr = header(commit, changed, corners, "supply rejection over load, VIN and output capacitor")
    psrr += ["# VIN behind 0.1 Ohm, the load a sink of iload on VOUT, ESR 1 uOhm; psrr_db = 20 log10 |v(vin) / v(vout)|",
             *restarted("psrr")]
    rows = [",".join([c, number(i), number(v), number(co), number(f), number(p)])
            for result in results for c, i, v, co, f, p in result.psrr]
    paths = [write_record(folder, "psrr", psrr, rows, failed("model bench", "psrr"))]

    step = header(commit, changed, corners, "a 0 to 30 mA load step over output capacitor and ESR")
    step += ["# the step runs on the card fitted at 30 mA and the corner's vdd (kaudro_<vdd>v_30ma), with VIN = vdd,",
             "# because a card holds the stage gains of its own load and the step recovers and settles at 30 mA",
             "# the load is a resistor of 1.2 V / 30 mA switched in over 1 us and held 300 us, with no release:",
             "# the model lacks the discharge switch that acts after a release",
             "# droop below the mean of the 20 us before the step; overshoot above the mean of the last 20 us;",
             "# settling from the step's start until VOUT stays within 2% of 1.2 V (0 if it never leaves that band)",
             f"# a figure that a failed row could not give holds {UNMEASURED}", *restarted("load step")]
    rows = [",".join([row["corner"], number(row["cout_f"]), number(row["esr_ohm"]), step_number(row["droop_mv"]),
                      step_number(row["overshoot_mv"]), step_number(row["settle_us"]), row["status"]])
            for result in results for row in result.loadstep]
    paths.append(write_record(folder, "loadstep", step, rows, []))

    noise = header(commit, changed, corners, "output noise density at 30 mA, 1 uF, VIN = vdd")
    noise += ["# the card fitted at 30 mA and the corner's vdd; the reference's 1 kOhm is noiseless, ESR 1 uOhm",
              *restarted("noise")]
    rows = [",".join([c, number(f), number(d)]) for result in results for c, f, d in result.noise]
    paths.append(write_record(folder, "noise", noise, rows, failed("model bench", "noise")))
    return paths


# summary

def summary(results):
    lines = []
    droops = worst_droops([row for result in results for row in result.loadstep])
    for result in results:
        name = result.corner.name
        lines.append(f"{name} ({result.seconds:.0f} s):")
        row = droops.get(name)
        if row:
            lines.append(f"  worst droop {row['droop_mv']:.4g} mV at {row['cout_f'] * 1e6:g} uF, "
                         f"{row['esr_ohm'] * 1e3:g} mOhm (overshoot {row['overshoot_mv']:.3g} mV, "
                         f"settling {row['settle_us']:.3g} us)")
        for vin, value in sorted(result.psrr_20k.items()):
            bench = result.bench_20k.get(vin)
            printed = (f"; the model bench printed model {bench[0]:.2f} dB, transistors {bench[1]:.2f} dB" if bench
                       else "; not in the model bench's print")
            lines.append(f"  PSRR at 20 kHz, 30 mA, 1 uF, VIN {vin:g} V: {value:.2f} dB{printed}")
        tenk = [(f, d) for _, f, d in result.noise]
        if tenk:
            freq, density = zip(*tenk)
            lines.append(f"  noise at 10 kHz: {psrr_at(freq, density, 10e3):.4g} nV/rtHz")
    restarts = [f"{kind} {where}" for result in results for kind, where in result.restarted]
    if restarts:
        lines.append(f"operating point from a start-up transient in {len(restarts)} deck(s): {', '.join(restarts)}")
    failures = [f"{kind} {text}" for result in results for kind, text in result.failures]
    if failures:
        lines.append(f"{len(failures)} failure(s):")
        lines += [f"  {failure}" for failure in failures]
    return "\n".join(lines)


def arguments(argv):
    parser = argparse.ArgumentParser(description="Sweeps Kaudro's Verilog-A model at every locked corner.")
    parser.add_argument("--corner", action="append", help="one corner (repeat for more; default every locked one)")
    parser.add_argument("--out", default=str(ROOT / "build" / "sweeps"), help="the working folder (default build/sweeps)")
    parser.add_argument("--records", default=str(ROOT / "doc" / "records"), help="where the records go (default doc/records)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="corners at once, one ngspice each (default 2)")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    start = time.time()
    try:
        if not fit.OSDI.exists():
            raise SweepError(f"{fit.OSDI} is missing; 'make model' builds it")
        commit, changed = git_commit()
        corners = read_corners()
        if args.corner:
            known = {corner.name: corner for corner in corners}
            unknown = [name for name in args.corner if name not in known]
            if unknown:
                raise SweepError(f"no locked corner {', '.join(unknown)}")
            corners = [known[name] for name in args.corner]
        out = Path(args.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda corner: run_corner(corner, out), corners))
        named = "all" if not args.corner else ", ".join(corner.name for corner in corners)
        paths = write_records(args.records, results, commit, changed, named)
    except SweepError as error:
        print(f"sweeps.py: {error}", file=sys.stderr)
        return 1
    print(summary(results))
    print(f"records: {', '.join(str(path) for path in paths)}")
    print(f"make sweeps took {time.time() - start:.0f} s")
    return 1 if any(result.failures for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
