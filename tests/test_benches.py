"""The ngspice benches run on stand-ins (tests/cases/standin_*.spice) whose figures are worked out here."""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# one thread for numpy's linear algebra, here and in the post scripts: the suite keeps to 2 cores
ONE_THREAD = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
for _name, _value in ONE_THREAD.items():
    os.environ.setdefault(_name, _value)

import numpy as np  # noqa: E402  (after the thread limits)
import pytest

from conftest import CASES, ROOT

TWO_PI = 2 * math.pi
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
# ngspice's own error lines ("Error: ...", "Error on line ...") and failed measures
ERROR = re.compile(r"^\s*(error\b|.*\bfailed!)", re.IGNORECASE)
# post scripts run as sign-off runs them; soa.py (dropout, startup, loadstep) is left out: it rates
# the product's MOS devices, and the stand-ins have none
POST = {"stability": "benches/pm.py"}


@dataclass
class Run:
    """One bench run: its folder, ngspice's output, the figures in printed order, errors."""

    folder: Path
    log: str
    figures: list
    errors: list
    post_status: int | None = None
    post_stderr: str = ""

    def values(self, name):
        return [value for key, value in self.figures if key == name]

    def value(self, name):
        found = self.values(name)
        assert len(found) == 1, f"{name}: {found} printed, expected one figure\n{self.log[-3000:]}"
        return found[0]


def figures_in(text):
    """[(name, value)] of every line 'name = number' (a blank or non-numeric value is no figure)."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found.append((match.group(1), value))
    return found


def run_bench(folder, bench, standin, vdd=3.3, params=None, dvdd=1.2):
    """Run benches/<bench>.sp on tests/cases/<standin> in folder, then the bench's post script."""
    # built as signoff builds a run: title, the corner's supplies, the cells, the deck without its
    # .include lines, the row's .param overrides
    folder.mkdir(parents=True, exist_ok=True)
    deck = [line for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
            if not line.strip().lower().startswith(".include")]
    while deck and deck[-1].strip().lower() in ("", ".end"):
        deck.pop()
    overrides = [f".param {name}={value}" for name, value in (params or {}).items()]
    deck = [line.replace("$ROOT", str(ROOT)) for line in deck]
    text = [f"* {bench} bench on the stand-in {standin}", f".param vdd={vdd} dvdd={dvdd}",
            (CASES / standin).read_text(), *deck, *overrides, ".end"]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    (folder / "cells.spice").write_text("")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environ = {**os.environ, **ONE_THREAD}
    done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "run.sp"], cwd=folder, env=environ,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    run = Run(folder, log, figures_in(done.stdout), [line for line in log.splitlines() if ERROR.match(line)])
    if bench in POST:
        environ = {**os.environ, **ONE_THREAD, "SIGNOFF_DIR": str(folder)}
        post = subprocess.run([sys.executable, POST[bench]], cwd=ROOT, env=environ, capture_output=True, text=True,
                              timeout=120)
        run.figures += figures_in(post.stdout)
        run.post_status, run.post_stderr = post.returncode, post.stderr
    return run


def clean(run):
    """Assert that ngspice ran without an error (any error voids a sign-off run)."""
    assert not run.errors, "\n".join(run.errors) + "\n" + run.log[-3000:]


def read_curves(path):
    """{name: column} of a file from wrdata with wr_vecnames and wr_singlescale (the datasheet's curves)."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    assert data.shape[1] == len(names)
    return dict(zip(names, data.T))


# regulate

def load_resistor(iload=0.03):
    """The benches' load: a resistor of 1.2 V / iload."""
    return 1.2 / iload


def test_regulate_ideal_regulator(tmp_path):
    """1.2 V behind 10 mOhm into 40 Ohm: 1.19970 V, no ripple."""
    run = run_bench(tmp_path, "regulate", "standin_regulator.spice")
    clean(run)
    rload = load_resistor()
    assert run.value("vout_v") == pytest.approx(1.2 * rload / (rload + 0.01), abs=2e-6)
    assert run.value("vout_v") == pytest.approx(1.2, abs=1e-3)
    assert run.value("ripple_mv") == pytest.approx(0, abs=1e-3)


def test_regulate_no_load(tmp_path):
    """At iload = 0 the deck adds no load resistor: exactly 1.2 V."""
    run = run_bench(tmp_path, "regulate", "standin_regulator.spice", params={"iload": 0})
    clean(run)
    assert run.value("vout_v") == pytest.approx(1.2, abs=1e-6)


def test_regulate_ripple_is_peak_to_peak(tmp_path):
    """A 5 mV-amplitude sine on the output: 10 mV peak-to-peak (less 10 mOhm / 40 Ohm), mean unchanged."""
    run = run_bench(tmp_path, "regulate", "standin_ripple.spice")
    clean(run)
    rload = load_resistor()
    share = rload / (rload + 0.01)
    assert run.value("ripple_mv") == pytest.approx(10 * share, abs=0.02)
    assert run.value("vout_v") == pytest.approx(1.2 * share, abs=1e-5)


# psrr

def psrr_pole_db(freq):
    """The one-pole stand-in: 20 log10(|1 + s R C| / 0.1), R = 1 kOhm, C = 1.59155 nF."""
    return 20 * math.log10(abs(1 + 1j * TWO_PI * freq * 1e3 * 1.59155e-9) / 0.1)


@pytest.mark.parametrize("standin, at_20k, at_1m", [
    ("standin_psrr_flat.spice", 40.0, 40.0),
    ("standin_psrr_pole.spice", psrr_pole_db(20e3), psrr_pole_db(1e6)),
], ids=["k0.01_flat", "k0.1_pole_100k"])
def test_psrr_is_input_over_output(tmp_path, standin, at_20k, at_1m):
    """vout = k vin (k = 0.01 flat; k = 0.1 with a 100 kHz pole): 20 log10(1/k) and the pole's rise.

    A swapped ratio would print negative figures, swapped frequencies 40.04 and 20.17 dB."""
    run = run_bench(tmp_path, "psrr", standin)
    clean(run)
    assert run.value("vout_op_v") == pytest.approx(1.2, abs=1e-6)
    assert run.value("psrr_20k_db") == pytest.approx(at_20k, abs=0.01)
    assert run.value("psrr_1m_db") == pytest.approx(at_1m, abs=0.01)


def test_psrr_writes_its_curve(tmp_path):
    """psrr.txt holds the one-pole stand-in's rejection at every frequency of the sweep, 100 Hz to 10 MHz."""
    run = run_bench(tmp_path, "psrr", "standin_psrr_pole.spice")
    clean(run)
    curve = read_curves(tmp_path / "psrr.txt")
    assert list(curve) == ["frequency", "ps"]
    assert curve["frequency"][[0, -1]] == pytest.approx([100, 10e6])
    assert curve["ps"] == pytest.approx([psrr_pole_db(freq) for freq in curve["frequency"]], abs=0.01)


def test_psrr_with_an_open_output_prints_nothing(tmp_path):
    """A stand-in that leaves vout undriven: the operating point is out of the window, so no figure."""
    run = run_bench(tmp_path, "psrr", "standin_open_output.spice")
    assert not run.values("psrr_20k_db") and not run.values("psrr_1m_db")
    assert "outside 1.176 to 1.224 V" in run.log


# noise

def noise_rc_nv(freq=10e3, temp_c=27.0, r=100.0, cout=1e-6, resr=1e-6, rref_noisy=False):
    """Output noise of the stand-in in nV/rtHz: R's 4kTR into the bench's C + ESR, plus the ESR's own.

    With rref_noisy, the reference's 1 kOhm would add 4kT 1k through the stand-in's gain of 3."""
    kt4 = 4 * BOLTZMANN * (temp_c + KELVIN)
    zc = resr + 1 / (1j * TWO_PI * freq * cout)
    power = kt4 * r * abs(zc / (r + zc)) ** 2 + kt4 * resr * abs(r / (r + zc)) ** 2
    if rref_noisy:
        power += 9 * kt4 * 1e3 * abs(zc / (r + zc)) ** 2
    return math.sqrt(power) * 1e9


def test_noise_density_of_a_known_resistor(tmp_path):
    """100 Ohm into 1 uF: 0.2024 nV/rtHz at 10 kHz and 27 C; the reference's 1 kOhm adds nothing.

    Were it noisy, the figure would be 1.93 nV/rtHz."""
    run = run_bench(tmp_path, "noise", "standin_noise_rc.spice")
    clean(run)
    assert run.value("vout_op_v") == pytest.approx(1.2, abs=1e-6)
    assert noise_rc_nv() == pytest.approx(0.2024, abs=1e-4)
    assert noise_rc_nv(rref_noisy=True) > 5 * noise_rc_nv()
    assert run.value("vn_10k_nv") == pytest.approx(noise_rc_nv(), rel=1e-3)


# stability

class Loops:
    """The two loops of a stability stand-in: exact return ratios from its element values.

    outer: T = gain / ((1 + s/p1)(1 + s/p2)) * Zin / (Zin + Zs), Zin = rin || cin at fb_amp;
    outer_load is (rin, cin or None, Zs).
    Miller: T = gain (s/pa)^n / ((1 + s/pa)^n (1 + s/pb)(1 + s/pc)) * Z / (Z + Zs), Z the bench's
    cout + ESR (esr + 1 uOhm) in parallel with the 1 MOhm and the capacitor (if any) at cmb."""

    def __init__(self, outer_poles, miller_poles, outer_load=(1e6, None, 1.0), miller_zs=1e-3, zeros=1,
                 miller_gain=100.0, outer_gain=1000.0, miller_cin=0.0):
        self.outer_poles, self.miller_poles = outer_poles, miller_poles
        self.outer_load, self.miller_zs, self.zeros = outer_load, miller_zs, zeros
        self.miller_gain, self.outer_gain, self.miller_cin = miller_gain, outer_gain, miller_cin

    def outer(self, freq, cout=1e-6, esr=0.0):
        s = 1j * TWO_PI * np.asarray(freq, dtype=float)
        p1, p2 = self.outer_poles
        rin, cin, zs = self.outer_load
        zin = rin if cin is None else rin / (1 + s * rin * cin)
        return self.outer_gain / ((1 + s / p1) * (1 + s / p2)) * zin / (zin + zs)

    def miller(self, freq, cout=1e-6, esr=0.0):
        s = 1j * TWO_PI * np.asarray(freq, dtype=float)
        pa, pb, pc = self.miller_poles
        high_pass = (s / pa / (1 + s / pa)) ** self.zeros
        z = 1 / (1 / (esr + 1e-6 + 1 / (s * cout)) + s * self.miller_cin + 1e-6)
        return self.miller_gain * high_pass / ((1 + s / pb) * (1 + s / pc)) * z / (z + self.miller_zs)


def rc_pole(r, c):
    return 1 / (r * c)


OUTER_LOW = Loops(outer_poles=(rc_pole(1e6, 1.59155e-9), rc_pole(1e3, 1.59155e-9)),
                  miller_poles=(rc_pole(1e4, 15.9155e-9), rc_pole(1e4, 1.59155e-9), rc_pole(1e3, 79.5775e-12)),
                  outer_load=(1e6, None, 1.0))
MILLER_LOW = Loops(outer_poles=(rc_pole(1e6, 1.59155e-9), rc_pole(1e3, 530.516e-12)),
                   miller_poles=(rc_pole(1e4, 15.9155e-9), rc_pole(1e4, 1.59155e-9), rc_pole(1e3, 397.887e-12)),
                   outer_load=(1e6, None, 1.0))
BILATERAL = Loops(outer_poles=(rc_pole(1e6, 1.59155e-9), rc_pole(1e3, 159.155e-12)),
                  miller_poles=(rc_pole(1e4, 15.9155e-9), rc_pole(1e3, 1.59155e-9), rc_pole(1e3, 15.9155e-12)),
                  outer_load=(10e3, 1.59155e-9, 10e3), zeros=2, miller_gain=4.0, miller_zs=0.3, miller_cin=1e-6)
IDEAL_DRIVER = Loops(outer_poles=OUTER_LOW.outer_poles, miller_poles=OUTER_LOW.miller_poles,
                     outer_load=(1e6, None, 0.0), miller_zs=0.0)


def exact_margin(loop, low=1.0, high=1e9):
    """(margin, frequency) at the binding unity crossing of loop(f), by bisection in ln f."""
    grid = np.logspace(math.log10(low), math.log10(high), 9 * 400 + 1)
    level = np.log(np.abs(loop(grid)))
    found = []
    for i in np.nonzero(level[:-1] * level[1:] < 0)[0]:
        a, b = math.log(grid[i]), math.log(grid[i + 1])
        for _ in range(100):
            m = 0.5 * (a + b)
            if (math.log(abs(loop(math.exp(a)))) < 0) == (math.log(abs(loop(math.exp(m)))) < 0):
                a = m
            else:
                b = m
        at = math.exp(0.5 * (a + b))
        found.append((180.0 - abs(math.degrees(np.angle(loop(at)))), at))
    assert found, "the loop never crosses 1"
    return min(found)


def read_wrdata(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def assert_loop_data(path, exact):
    """The deck's T(f) against the exact return ratio, wherever |T| > 0.01."""
    freq, loop = read_wrdata(path)
    assert freq[0] == pytest.approx(1.0) and freq[-1] == pytest.approx(1e9)
    want = exact(freq)
    where = np.abs(want) > 0.01
    error = np.abs(loop[where] - want[where]) / np.abs(want[where])
    assert error.max() < 1e-3, f"{path.name}: T off by {error.max():.3g} (relative) at {freq[where][error.argmax()]:.4g} Hz"


# the Miller loop's 1.2 V driver behind its source resistance, less the bench's 30 mA
STABILITY_VOUT = {
    "standin_loops_outer_low.spice": 1.2 - 0.03 * 1e-3,
    "standin_loops_miller_low.spice": 1.2 - 0.03 * 1e-3,
    "standin_loops_bilateral.spice": 1.2 - 0.03 * 0.3,
    "standin_loops_ideal_driver.spice": 1.2,
}

STABILITY_CASES = [
    ("standin_loops_outer_low.spice", OUTER_LOW, {}),
    ("standin_loops_miller_low.spice", MILLER_LOW, {}),
    ("standin_loops_bilateral.spice", BILATERAL, {}),
    ("standin_loops_outer_low.spice", OUTER_LOW, {"cout": 0.3e-6, "esr": 0.01}),
]


@pytest.mark.parametrize("standin, loops, params", STABILITY_CASES,
                         ids=["outer_lower", "miller_lower", "bilateral", "outer_lower_0.3u_10m"])
def test_stability_margins_of_known_loops(tmp_path, standin, loops, params):
    """pm.py's two pm_deg lines (outer, then Miller) match the exact margins within 1 deg.

    The deck's T(f) files match the exact return ratio too: for the bilateral break, Tian's
    formula must give 33.5 deg, not the 84 deg of the unloaded gain."""
    run = run_bench(tmp_path, "stability", standin, params=params)
    clean(run)
    assert run.value("vout_op_v") == pytest.approx(STABILITY_VOUT[standin], abs=1e-5)
    cout, esr = params.get("cout", 1e-6), params.get("esr", 0.0)

    def outer(freq):
        return loops.outer(freq, cout, esr)

    def miller(freq):
        return loops.miller(freq, cout, esr)

    assert_loop_data(tmp_path / "outer.txt", outer)
    assert_loop_data(tmp_path / "miller.txt", miller)
    assert run.post_status == 0, run.post_stderr
    pm_outer, pm_miller = run.values("pm_deg")
    assert pm_outer == pytest.approx(exact_margin(outer)[0], abs=1.0)
    assert pm_miller == pytest.approx(exact_margin(miller)[0], abs=1.0)


def test_stability_cases_have_unequal_margins_in_both_orders():
    """The stand-ins themselves: outer lower in one, Miller lower in the other, both by 10 deg or more;
    the bilateral loading moves the outer margin by 50 deg; the Miller loop binds at its high
    crossing in the first two and at its low crossing in the bilateral one."""
    assert exact_margin(OUTER_LOW.outer)[0] + 10 < exact_margin(OUTER_LOW.miller)[0]
    assert exact_margin(MILLER_LOW.miller)[0] + 10 < exact_margin(MILLER_LOW.outer)[0]
    unloaded = Loops(BILATERAL.outer_poles, BILATERAL.miller_poles, outer_load=(1e6, None, 0.0))
    assert exact_margin(unloaded.outer)[0] > exact_margin(BILATERAL.outer)[0] + 45
    assert exact_margin(OUTER_LOW.miller)[1] > 1e5
    assert exact_margin(BILATERAL.miller)[1] < 1e3


def test_stability_unilateral_loop_with_an_ideal_driver(tmp_path):
    """Both loops driven by ideal sources at their breaks: T = Tv, margins 51.9 and 66.2 deg."""
    run = run_bench(tmp_path, "stability", "standin_loops_ideal_driver.spice")
    clean(run)
    assert run.value("vout_op_v") == pytest.approx(1.2, abs=1e-6)
    assert run.post_status == 0, run.post_stderr
    pm_outer, pm_miller = run.values("pm_deg")
    assert pm_outer == pytest.approx(exact_margin(IDEAL_DRIVER.outer)[0], abs=1.0)
    assert pm_miller == pytest.approx(exact_margin(IDEAL_DRIVER.miller)[0], abs=1.0)


def test_stability_with_an_undriven_divider_tap_prints_no_margin(tmp_path):
    """fb_div left unconnected in kaudro_loop: ngspice fails the outer loop and pm.py prints nothing."""
    run = run_bench(tmp_path, "stability", "standin_loops_open_outer.spice")
    assert run.errors
    assert run.post_status == 1
    assert not run.values("pm_deg")


# operating-point window

WINDOW_NOTE = "outside 1.176 to 1.224 V"
WRONG_OP = [("standin_op_low.spice", 1.10), ("standin_op_high.spice", 1.30), ("standin_op_droop.spice", 1.2 - 0.03 * 4)]


@pytest.mark.parametrize("bench", ["psrr", "noise", "stability"])
@pytest.mark.parametrize("standin, vout", WRONG_OP, ids=["1.10V", "1.30V", "droop_1.08V_at_30mA"])
def test_wrong_operating_point_prints_no_figure(tmp_path, bench, standin, vout):
    """Only vout_op_v and the note are printed; the droop stand-in is 1.2 V until the bench's 30 mA."""
    run = run_bench(tmp_path, bench, standin)
    clean(run)
    assert run.figures == [("vout_op_v", pytest.approx(vout, abs=1e-4))]
    assert WINDOW_NOTE in run.log
    if bench == "stability":
        assert not (tmp_path / "outer.txt").exists() and not (tmp_path / "miller.txt").exists()
        assert run.post_status == 1
        assert "missing" in run.post_stderr


@pytest.mark.parametrize("standin, vout", WRONG_OP[:2], ids=["1.10V", "1.30V"])
def test_opt_wrong_operating_point_at_both_loads(tmp_path, standin, vout):
    run = run_bench(tmp_path, "opt", standin)
    clean(run)
    assert run.figures == [("vout_op_v_0", pytest.approx(vout, abs=1e-6)),
                           ("vout_op_v_30m", pytest.approx(vout, abs=1e-6))]
    assert run.log.count(WINDOW_NOTE) == 2


def test_opt_checks_each_load(tmp_path):
    """1.2 V behind 4 Ohm: 1.08 V at 30 mA gives the note and no _30m figure. At no load the deck
    goes on to read the driver's nodes, which this stand-in lacks, so that half is not judged here."""
    run = run_bench(tmp_path, "opt", "standin_op_droop.spice")
    assert run.value("vout_op_v_0") == pytest.approx(1.2, abs=1e-6)
    assert run.value("vout_op_v_30m") == pytest.approx(1.08, abs=1e-6)
    assert [name for name, _ in run.figures if name.endswith("_30m")] == ["vout_op_v_30m"]
    assert f"{WINDOW_NOTE} at 30m A" in run.log
    assert f"{WINDOW_NOTE} at 0 A" not in run.log


def test_opt_stage2_gain_and_gate(tmp_path):
    """Stage 2's gain as |v(out2) / v(out1)| at 10 Hz (3.5, not 7 against vref) and VSG = 500 mV,
    at both loads."""
    run = run_bench(tmp_path, "opt", "standin_opt.spice")
    clean(run)
    for load in ("0", "30m"):
        assert run.value(f"vout_op_v_{load}") == pytest.approx(1.2, abs=1e-6)
        assert run.value(f"a2_{load}") == pytest.approx(3.5, rel=1e-3)
        assert run.value(f"vsg_mv_{load}") == pytest.approx(500, abs=0.1)


# accuracy

def accuracy_extremes(line, rout):
    """(min, max) of vout = 1.2 + line (vin - 2.6) - rout I over the deck's ramps, vin = supply - 0.1 I.

    The deck ramps the supply from 1.6 to 3.6 V at no load and again with a resistor of
    1.2 V / 30 mA, so there I = vout / 40 Ohm: vout = (1.2 + line (supply - 2.6)) / (1 + (rout +
    0.1 line) / 40). The extremes lie at the ends of the ramps."""
    supply = np.array([1.6, 3.6])
    unloaded = 1.2 + line * (supply - 2.6)
    loaded = unloaded / (1 + (rout + 0.1 * line) / 40.0)
    values = np.concatenate([unloaded, loaded])
    return float(np.min(values)), float(np.max(values))


@pytest.mark.parametrize("standin, line, rout", [
    ("standin_line_load.spice", 0.005, 0.2),
    ("standin_line_load_neg.spice", -0.004, 0.3),
], ids=["line_positive", "line_negative"])
def test_accuracy_extremes_over_line_and_load(tmp_path, standin, line, rout):
    """Both corners of the ramps (1.6 or 3.6 V, no load or 30 mA) are reached: min and max exact."""
    run = run_bench(tmp_path, "accuracy", standin)
    clean(run)
    low, high = accuracy_extremes(line, rout)
    assert run.value("vout_min_v") == pytest.approx(low, abs=1e-5)
    assert run.value("vout_max_v") == pytest.approx(high, abs=1e-5)


# dropout

def test_dropout_at_the_two_percent_point(tmp_path):
    """vout = min(1.2 + 0.01 (vin - 2.2), 2 (vin - 0.7)); the 30 mA load drawn from vin through 0.1 Ohm.

    vout at VIN = 2.2 V is 1.2 - 0.01 * 3 mV; the output falls to 98% of it on the dropout branch
    at vin = 0.7 + vlim / 2, where vin - vout is 112.015 mV (106 at 99%, 160 at 90%).
    The post script (soa.py) is not run: it needs the product's MOS devices."""
    run = run_bench(tmp_path, "dropout", "standin_dropout.spice")
    clean(run)
    load = 0.03
    vin_head = 2.2 - 0.1 * load
    head = min(1.2 + 0.01 * (vin_head - 2.2), 2 * (vin_head - 0.7))
    vlim = 0.98 * head
    vin_do = 0.7 + vlim / 2
    assert 2 * (vin_do - 0.7) < 1.2 + 0.01 * (vin_do - 2.2)
    assert run.value("vout_head_v") == pytest.approx(head, abs=1e-5)
    assert run.value("vdo_mv") == pytest.approx((vin_do - vlim) * 1000, abs=0.01)


def test_dropout_writes_its_curve(tmp_path):
    """dropout.txt: VIN ends at 1.0 V less 0.1 Ohm times 28.8 mA (the 30 mA load less the 1.2 mA that
    1 uF gives up while the output falls at twice VIN's 0.6 mV/us), and every output point is the
    stand-in's min(1.2 + 0.01 (vin - 2.2), 2 (vin - 0.7)) of its VIN."""
    run = run_bench(tmp_path, "dropout", "standin_dropout.spice")
    clean(run)
    waves = read_curves(tmp_path / "dropout.txt")
    assert list(waves) == ["time", "v(vin)", "v(vout)"]
    vin = waves["v(vin)"]
    assert vin[-1] == pytest.approx(1.0 - 0.1 * (0.03 - 1e-6 * 2 * 0.6e3), abs=1e-6)
    assert waves["v(vout)"] == pytest.approx(np.minimum(1.2 + 0.01 * (vin - 2.2), 2 * (vin - 0.7)), abs=1e-6)


def test_dropout_never_reached_prints_no_figure(tmp_path):
    """An output held at 0.5 V never falls 2%: the deck finds no crossing, says so, and prints no
    vdo_mv number. The post script (soa.py) is not run: it needs the product's MOS devices."""
    run = run_bench(tmp_path, "dropout", "standin_no_dropout.spice")
    assert run.value("vout_head_v") == pytest.approx(0.5, abs=1e-9)
    assert not run.values("vdo_mv")
    assert "never fell 2%" in run.log


# iq

@pytest.mark.parametrize("standin", ["standin_iq.spice", "standin_iq_low.spice"], ids=["vout_1.2", "vout_1.1"])
@pytest.mark.parametrize("iload", ["0", "30m"])
def test_iq_subtracts_the_load(tmp_path, standin, iload):
    """60 uA from vin to gnd plus the load current drawn from vin: 60 uA at any load and output level."""
    run = run_bench(tmp_path, "iq", standin, vdd=3.6, params={"iload": iload})
    clean(run)
    assert run.value("ignd_ua") == pytest.approx(60.0, abs=0.01)


# startup

def first_order_settle(start, ramp, tau, target=1.2, band=0.024):
    """When a first-order follower of a ramp from 0 (at start, ramp long) to target enters the band."""
    tail = target * (tau / ramp) * (1 - math.exp(-ramp / tau))
    assert tail > band
    return start + ramp + tau * math.log(tail / band)


@pytest.mark.parametrize("tramp, vdd", [(10e-6, 3.3), (1e-3, 1.6)], ids=["tramp10u_3.3V", "tramp1m_1.6V"])
def test_startup_settle_of_a_first_order_output(tmp_path, tramp, vdd):
    """Target ramps 0 -> 1.2 V while VIN goes 1.0 -> 1.5 V, tau = 10 us: settle time exact within one
    output step of the deck (200 ns + tramp / 2000). Post script (soa.py) not run: no MOS devices."""
    run = run_bench(tmp_path, "startup", "standin_first_order.spice", vdd=vdd, params={"tramp": tramp})
    clean(run)
    settle = first_order_settle(tramp * 1.0 / vdd, tramp * 0.5 / vdd, 10e-6)
    step = 200e-9 + tramp / 2000
    assert run.value("t_settle_us") == pytest.approx(settle * 1e6, abs=(step + 50e-9) * 1e6)
    assert run.value("vout_peak_v") == pytest.approx(1.2, abs=1e-4)
    assert run.value("vout_peak_v") <= 1.2 + 1e-9
    assert run.value("vout_end_v") == pytest.approx(1.2, abs=1e-4)


def overshoot_response(t):
    """The second-order stand-in: fn = 50 kHz, zeta = 0.6, started at 20 us."""
    a, wd = 0.6 * TWO_PI * 50e3, 0.8 * TWO_PI * 50e3
    tp = np.maximum(t - 20e-6, 0)
    return 1.2 * (1 - np.exp(-a * tp) * (np.cos(wd * tp) + a / wd * np.sin(wd * tp)))


def test_startup_overshoot_peak_and_settle(tmp_path):
    """Peak 1.2 (1 + exp(-0.75 pi)) = 1.3137 V; settle is the last time outside 1.2 V +- 2%.
    Post script (soa.py) not run: no MOS devices."""
    run = run_bench(tmp_path, "startup", "standin_overshoot.spice")
    clean(run)
    peak = 1.2 * (1 + math.exp(-0.75 * math.pi))
    t = np.linspace(0, 410e-6, 410_001)
    outside = np.abs(overshoot_response(t) - 1.2) > 0.024
    settle = t[outside].max()
    assert run.value("vout_peak_v") == pytest.approx(peak, abs=1e-3)
    assert run.value("t_settle_us") == pytest.approx(settle * 1e6, abs=0.3)


# loadstep

def test_loadstep_step_and_release(tmp_path):
    """1.2 V behind 0.5 Ohm into the switched 40 Ohm: 14.815 mV down; on release, back to 1.2 V and a
    4 mV glitch at 600 us: 18.815 mV. Post script (soa.py) not run: no MOS devices."""
    run = run_bench(tmp_path, "loadstep", "standin_rout.spice")
    clean(run)
    rload = load_resistor()
    drop = 1.2 * 0.5 / (rload + 0.5) * 1000
    assert run.value("dv_mv") == pytest.approx(drop, abs=0.01)
    assert run.value("dv_release_mv") == pytest.approx(drop + 4.0, abs=0.01)


def test_loadstep_follows_its_step_times(tmp_path):
    """The load edges moved to 150 and 350 us: the same 14.815 mV. Post script (soa.py) not run."""
    run = run_bench(tmp_path, "loadstep", "standin_rout.spice", params={"tstep": "150u", "trel": "350u"})
    clean(run)
    rload = load_resistor()
    assert run.value("dv_mv") == pytest.approx(1.2 * 0.5 / (rload + 0.5) * 1000, abs=0.01)


def test_loadstep_writes_its_waveforms(tmp_path):
    """loadstep.txt: no load before the step at 300 us, 30 mA x 40 / 40.5 while it is held (the
    output 14.8 mV low behind 0.5 Ohm), none after the release at 500 us."""
    run = run_bench(tmp_path, "loadstep", "standin_rout.spice")
    clean(run)
    waves = read_curves(tmp_path / "loadstep.txt")
    assert list(waves) == ["time", "v(vout)", "iout"]
    time, load = waves["time"], waves["iout"]
    assert np.all(load[(time > 50e-6) & (time < 299e-6)] == pytest.approx(0, abs=1e-12))
    held = (time > 400e-6) & (time < 499e-6)
    assert np.all(load[held] == pytest.approx(0.03 * 40 / 40.5, rel=1e-4))
    assert np.all(waves["v(vout)"][held] == pytest.approx(1.2 * 40 / 40.5, rel=1e-4))
    assert np.all(load[time > 502e-6] == pytest.approx(0, abs=1e-12))


# powercycle

@pytest.mark.parametrize("iload", ["0", "30m"])
def test_powercycle_settle_after_the_second_ramp(tmp_path, iload):
    """A follower of min(vin, 1.2 V), tau = 10 us: after the ramp from 1520 us (VIN at 1.2 V after
    10 us * 1.2 / 3.6) it settles at the exact first-order time and never exceeds 1.2 V."""
    vdd = 3.6
    run = run_bench(tmp_path, "powercycle", "standin_follower.spice", vdd=vdd, params={"iload": iload})
    clean(run)
    settle = first_order_settle(0.0, 10e-6 * 1.2 / vdd, 10e-6)
    assert run.value("t_settle_us") == pytest.approx(settle * 1e6, abs=0.25)
    assert run.value("vout_peak_v") == pytest.approx(1.2, abs=1e-4)
    assert run.value("vout_peak_v") <= 1.2 + 1e-9


def test_powercycle_counts_only_after_the_second_ramp(tmp_path):
    """Bumps of +100 mV at 300 us (first power-up: ignored) and +50 mV at 1700 us: peak 1.25 V, and
    the output is last outside the band 1700 + 10 sqrt(ln(50/24)) us, 188.57 us after 1520 us."""
    run = run_bench(tmp_path, "powercycle", "standin_follower_bumps.spice", vdd=3.6)
    clean(run)
    assert run.value("vout_peak_v") == pytest.approx(1.25, abs=5e-4)
    assert run.value("t_settle_us") == pytest.approx(180 + 10 * math.sqrt(math.log(50 / 24)), abs=0.25)


def test_powercycle_follows_its_second_ramp_time(tmp_path):
    """The second ramp moved to 1200 us: the same first-order settle time, counted from 1200 us."""
    vdd = 3.6
    run = run_bench(tmp_path, "powercycle", "standin_follower.spice", vdd=vdd, params={"ton2": "1200u"})
    clean(run)
    settle = first_order_settle(0.0, 10e-6 * 1.2 / vdd, 10e-6)
    assert run.value("t_settle_us") == pytest.approx(settle * 1e6, abs=0.25)


# biasup

def bias_ratio(tramp, vdd, tau):
    """nr(tramp + 20 us) / nr(op) for the target 0.083 min(vin / 1.5, 1) through tau."""
    ramp = tramp * 1.5 / vdd
    tmeas = tramp + 20e-6
    return 1 - (tau / ramp) * (1 - math.exp(-ramp / tau)) * math.exp(-(tmeas - ramp) / tau)


@pytest.mark.parametrize("standin, tau", [("standin_bias.spice", 1e-6), ("standin_bias_slow.spice", 10e-6)],
                         ids=["tau1u", "tau10u"])
@pytest.mark.parametrize("tramp", [10e-6, 1e-3], ids=["tramp10u", "tramp1m"])
def test_biasup_ratio_of_a_known_reference(tmp_path, standin, tau, tramp):
    """nr settles to 83 mV: ratio 1 with a 1 us lag; 0.937 with a 10 us lag 20 us after a 10 us ramp."""
    run = run_bench(tmp_path, "biasup", standin, params={"tramp": tramp})
    clean(run)
    assert run.value("ibias_ratio") == pytest.approx(bias_ratio(tramp, 3.3, tau), abs=1e-4)


def test_biasup_ratio_cases_differ():
    """The slow stand-in's ratio is far enough from 1 that a wrong measuring time shows."""
    assert bias_ratio(10e-6, 3.3, 10e-6) == pytest.approx(0.937, abs=1e-3)


def test_biasup_stuck_at_zero_prints_no_ratio(tmp_path):
    """nr at 0 V in the forced operating point: no ibias_ratio (0/0 cannot pass)."""
    run = run_bench(tmp_path, "biasup", "standin_bias_stuck.spice")
    clean(run)
    assert not run.values("ibias_ratio")
    assert "no ratio" in run.log


def test_biasup_reference_that_does_not_start(tmp_path):
    """A bistable reference without start-up: the nodeset forces 83 mV in the operating point, the
    transient stays at 0 V from the unpowered state: ibias_ratio = 0."""
    run = run_bench(tmp_path, "biasup", "standin_bias_latch.spice")
    clean(run)
    assert run.value("ibias_ratio") == pytest.approx(0.0, abs=1e-6)


# ---- offset -------------------------------------------------------------------------------------

@pytest.mark.parametrize("standin, offset_mv, vout", [
    ("standin_offset.spice", 2.0, 3 * 0.402),
    ("standin_offset_negative.spice", -3.0, 3 * 0.397),
])
def test_offset_is_fb_less_vref(tmp_path, standin, offset_mv, vout):
    """An ideal driver with a known input offset: v(fb) - v(vref) in mV, with its sign."""
    run = run_bench(tmp_path, "offset", standin)
    clean(run)
    assert run.value("offset_mv") == pytest.approx(offset_mv, abs=0.01)
    assert run.value("vout_v") == pytest.approx(vout, abs=1e-3)


def test_offset_out_of_regulation_prints_nothing(tmp_path):
    """A driver stuck at 0 V: the output is 0 V and no offset is printed."""
    run = run_bench(tmp_path, "offset", "standin_offset_dead.spice")
    clean(run)
    assert run.value("vout_v") == pytest.approx(0, abs=1e-3)
    assert run.values("offset_mv") == []


# startup input current

@pytest.mark.parametrize("vdd, tramp", [(3.3, "10u"), (1.6, "20u")])
def test_startup_input_current_peak(tmp_path, vdd, tramp):
    """10 nF and 3.3 kOhm on VIN: the peak is C vdd / tramp + vdd / R at the ramp's end."""
    run = run_bench(tmp_path, "startup", "standin_inrush.spice", vdd=vdd, params={"tramp": tramp})
    clean(run)
    ramp = float(tramp[:-1]) * 1e-6
    peak = (10e-9 * vdd / ramp + vdd / 3.3e3) * 1000
    assert run.value("iin_peak_ma") == pytest.approx(peak, rel=0.01)


def test_startup_writes_its_waveforms(tmp_path):
    """startup.txt: VIN ramps to 3.3 V, the output is 1.2 V at the end, the input current is the printed
    peak at most and 3.3 V / 3.3 kOhm once the ramp is over."""
    run = run_bench(tmp_path, "startup", "standin_inrush.spice", vdd=3.3)
    clean(run)
    waves = read_curves(tmp_path / "startup.txt")
    assert list(waves) == ["time", "v(vin)", "v(vout)", "iin", "v(pgok)", "v(pg)"]
    assert waves["time"][-1] == pytest.approx(410e-6)
    # the stand-in's pgok rises with VOUT, when VIN passes 1 V (3.03 us); rst_n lets go at 5 us,
    # the synchroniser passes the release at the clock's edges at 5.5 and 6.5 us, and the 16th
    # good sample is the edge at 22.5 us; the bridges add about 2 ns. pgok's first point
    # above half may come up to one step late, and the run's steps are at most 100 ns
    pgok_up = waves["time"][np.argmax(waves["v(pgok)"] > 0.6)]
    pg_up = waves["time"][np.argmax(waves["v(pg)"] > 0.6)]
    assert pgok_up == pytest.approx(10e-6 / 3.3 + 50e-9, abs=50e-9)
    assert pg_up == pytest.approx(22.5e-6, abs=10e-9)
    assert waves["v(pg)"][0] == pytest.approx(0, abs=1e-6)
    assert waves["v(pgok)"][-1] == pytest.approx(1.2, abs=1e-6)
    assert waves["v(pg)"][-1] == pytest.approx(1.2, abs=1e-6)
    assert waves["v(vin)"][-1] == pytest.approx(3.3, abs=1e-3)
    assert waves["v(vout)"][-1] == pytest.approx(1.2, abs=1e-6)
    assert waves["iin"][-1] == pytest.approx(3.3 / 3.3e3, rel=1e-3)
    assert waves["iin"].max() * 1000 == pytest.approx(run.value("iin_peak_ma"), rel=1e-4)


# linestep

@pytest.mark.parametrize("standin", ["standin_line_up.spice", "standin_line_down.spice"])
@pytest.mark.parametrize("iload", ["0", "30m"])
def test_linestep_lowest_and_highest(tmp_path, standin, iload):
    """1.18 V at one supply and 1.22 V at the other, in either order; a source with no output
    resistance, so the load changes nothing; the early bump is outside the window."""
    run = run_bench(tmp_path, "linestep", standin, params={"iload": iload})
    clean(run)
    assert run.value("vout_min_v") == pytest.approx(1.18, abs=1e-4)
    assert run.value("vout_max_v") == pytest.approx(1.22, abs=1e-4)


# loadrelease

def test_loadrelease_measures_the_second_step(tmp_path):
    """The output resistance doubles between the release and the second step: 29.27 mV, not the
    first step's 14.8 mV."""
    run = run_bench(tmp_path, "loadrelease", "standin_rout_later.spice")
    clean(run)
    rload = load_resistor()
    assert run.value("dv2_mv") == pytest.approx(1.2 * 1.0 / (rload + 1.0) * 1000, abs=0.05)


def test_loadrelease_on_a_constant_output_resistance(tmp_path):
    run = run_bench(tmp_path, "loadrelease", "standin_rout.spice")
    clean(run)
    rload = load_resistor()
    assert run.value("dv2_mv") == pytest.approx(1.2 * 0.5 / (rload + 0.5) * 1000, abs=0.05)


# dropexit

def test_dropexit_peak_after_the_exit_only(tmp_path):
    """1.12 V in dropout; after the exit 1.3 V; the 1.5 V before the dropout is outside the window."""
    run = run_bench(tmp_path, "dropexit", "standin_dropexit.spice")
    clean(run)
    assert run.value("vout_deep_v") == pytest.approx(1.12, abs=1e-3)
    assert run.value("vout_peak_v") == pytest.approx(1.3, abs=1e-3)
