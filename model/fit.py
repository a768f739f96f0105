#!/usr/bin/env python3
"""Kaudro's Verilog-A model: block benches, the fit of its parameters, and its PSRR against the transistors'."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "kaudro.osdi"
sys.path.insert(0, str(ROOT / "benches"))
import pm  # noqa: E402  (the stability bench's phase margin, shared)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

VREF = 0.4
VOUT_LOW, VOUT_HIGH = 1.176, 1.224
LOADS = (0.0, 100e-6, 1e-3, 3e-3, 10e-3, 30e-3)
PSRR_VINS = (1.6, 3.6)
PSRR_LOAD = 30e-3
PSRR_COUT = 1e-6
PSRR_AT = 20e3
RSUP = 0.1
# (load, output capacitor) of the two phase-margin cases
MARGIN_CASES = ((0.0, 2.7e-6), (30e-3, 0.3e-6))
SWEEP = "dec 10 10 10meg"
# MN5 = 200 MN4: out2's voltages are measured, so this only sets out2's scale in the model
MIRROR_RATIO = 200.0
# stage 1's tail, three bias units; no bench reaches it, so it is taken from the design
TAIL_CURRENT = 3e-6

# the pass bench: a DC grid, and capacitances at a row of VSG
PASS_VSG = (0.3, 1.3, 0.01)
PASS_VIN = (1.3, 3.8, 0.05)
PASS_AC_VSG = tuple(round(0.40 + 0.05 * k, 2) for k in range(15))
PASS_AC_FREQ = 100e3

# ngspice's errors, and the warning that a saved or written vector does not exist
ERROR_LINE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|simulation interrupted|"
                        r"is not available or has zero length", re.IGNORECASE)


class FitError(Exception):
    """A bench that failed, a missing or garbled result, or a fit that cannot be made."""


# ---- reading ngspice's tables ------------------------------------------------------

def numbers(words, where):
    """Finite floats of a table's words, or FitError naming where they stood."""
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise FitError(f"{where}: not a number: {' '.join(words)[:60]!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"{where}: not a finite number")
    return values


def read_table(path, vectors, complex_values=True):
    """(scale, [vector, ...]) of an ngspice wrdata file with two or more rows."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path.name}: missing")
    per_vector = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != per_vector * vectors:
            raise FitError(f"{path.name} line {number}: {len(words)} fields, expected {per_vector * vectors}")
        rows.append(numbers(words, f"{path.name} line {number}"))
    if len(rows) < 2:
        raise FitError(f"{path.name}: {len(rows)} data lines, expected a sweep")
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(data[:, 0::per_vector] != scale[:, None]):
        raise FitError(f"{path.name}: the vectors do not share one scale")
    if complex_values:
        return scale, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
    return scale, [data[:, 2 * k + 1] for k in range(vectors)]


def read_point(path, vectors):
    """[value, ...] of an ngspice wrdata file of one AC frequency."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path.name}: missing")
    words = path.read_text(errors="replace").split()
    if len(words) != 3 * vectors:
        raise FitError(f"{path.name}: {len(words)} fields, expected {3 * vectors}")
    values = numbers(words, path.name)
    return [values[3 * k + 1] + 1j * values[3 * k + 2] for k in range(vectors)]


def echoed(output, key):
    """{tag: [number, ...]} of a deck's 'KEY tag number ...' lines."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == key:
            try:
                found[words[1]] = [float(word) for word in words[2:]]
            except ValueError:
                raise FitError(f"garbled line in the log: {line.strip()[:80]!r}") from None
    return found


# ---- measurements --------------------------------------------------------------------

def in_band(freq, low, high):
    band = (freq >= low) & (freq <= high)
    if band.sum() < 2:
        raise FitError(f"fewer than two points between {low:g} and {high:g} Hz")
    return band


def gain_and_pole(freq, response, low=0.0, high=math.inf):
    """(gain, pole in Hz) of H = gain / (1 + j f / pole), by least squares on 1/H."""
    band = in_band(freq, low, high)
    inverse = 1 / response[band]
    f = freq[band]
    # 1/H = 1/gain + j f / (gain pole)
    inverse_gain = np.mean(inverse.real)
    slope = np.sum(inverse.imag * f) / np.sum(f * f)
    if inverse_gain == 0 or slope * inverse_gain <= 0:
        raise FitError("the response has no single pole")
    return 1 / inverse_gain, inverse_gain / slope


def conductance_and_capacitance(freq, admittance, low=0.0, high=math.inf):
    """(G, C) of Y = G + j 2 pi f C by least squares, each point weighted by 1/|Y|."""
    band = in_band(freq, low, high)
    omega = 2 * math.pi * freq[band]
    y = admittance[band]
    weight = 1 / np.maximum(np.abs(y), 1e-30)
    zero = np.zeros_like(omega)
    matrix = np.vstack([np.column_stack([weight, zero]), np.column_stack([zero, weight * omega])])
    target = np.concatenate([weight * y.real, weight * y.imag])
    (conductance, capacitance), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return conductance, capacitance


def resistance_and_capacitance(freq, voltage, current, low=0.0, high=math.inf):
    """(R, C) of a shunt R || C from the AC voltage across it and the current into it."""
    conductance, capacitance = conductance_and_capacitance(freq, current / voltage, low, high)
    if conductance <= 0:
        raise FitError(f"a shunt conductance of {conductance:.3g} S is no resistance")
    return 1 / conductance, capacitance


def slopes(x, y):
    """dy/dx at every point of a DC table, by second-order differences on an uneven grid."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3 or len(x) != len(y):
        raise FitError("a slope needs three or more points, as many in y as in x")
    if np.any(np.diff(x) <= 0):
        raise FitError("the DC points must rise")
    return np.gradient(y, x)


def worst(values):
    """(key, value) of the entry of largest magnitude in {key: value}."""
    if not values:
        raise FitError("nothing to pick the worst of")
    for key, value in values.items():
        if not math.isfinite(value):
            raise FitError(f"{key}: not a finite value")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


# ---- supply paths ------------------------------------------------------------------

SUPPLY_TERMS = ("g", "c", "ha", "hb", "hc")
SUPPLY_LAGS = ("ta", "tb", "tc")


def supply_columns(freq, lags):
    """The terms of a supply path at each frequency: 1, s and three high-passes s t / (1 + s t)."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return np.column_stack([np.ones_like(s), s, *(s * lag / (1 + s * lag) for lag in lags)])


def supply_admittance(path, freq):
    return supply_columns(freq, [path[name] for name in SUPPLY_LAGS]) @ np.array([path[name] for name in SUPPLY_TERMS])


def fit_supply_path(freq, admittance, scale=None, low=10.0, high=1e7):
    """{g, c, ha, hb, hc, ta, tb, tc} of y = g + s c + ha hp(ta) + hb hp(tb) + hc hp(tc).

    The lags are searched from a few starts, the coefficients found by linear least squares at each;
    errors are weighted by 1/|scale|, by default 1/|y|."""
    band = in_band(freq, low, high)
    f, y = freq[band], admittance[band]
    weight = 1 / np.maximum(np.abs(y if scale is None else scale[band]), 1e-30)

    def coefficients(lags):
        columns = supply_columns(f, lags) * weight[:, None]
        matrix = np.vstack([columns.real, columns.imag])
        target = np.concatenate([(y * weight).real, (y * weight).imag])
        norm = np.linalg.norm(matrix, axis=0)
        norm[norm == 0] = 1
        solution, *_ = np.linalg.lstsq(matrix / norm, target, rcond=None)
        solution = solution / norm
        return solution, matrix @ solution - target

    # Every corner lies inside the band, each at least 3 times below the one before: a corner outside
    # the band only copies the constant or the capacitance, and two close ones cancel each other with
    # huge coefficients that the compiled model then loses in rounding.
    slow, fast = math.log(1 / (6 * math.pi * low)), math.log(3 / (2 * math.pi * high))
    spread = math.log(3)
    if slow - fast < 3 * spread:
        raise FitError("the supply path's band is too narrow")

    def lags_of(x):
        first = fast + 2 * spread + (slow - fast - 2 * spread) * x[0]
        second = fast + spread + (first - fast - 2 * spread) * x[1]
        third = fast + (second - fast - spread) * x[2]
        return math.exp(first), math.exp(second), math.exp(third)

    best = None
    for start in ((0.9, 0.5, 0.5), (0.6, 0.5, 0.5), (0.3, 0.5, 0.5), (0.9, 0.2, 0.8), (0.9, 0.8, 0.2),
                  (0.6, 0.8, 0.8)):
        found = least_squares(lambda x: coefficients(lags_of(x))[1], start, bounds=([0, 0, 0], [1, 1, 1]),
                              max_nfev=100)
        if best is None or found.cost < best.cost:
            best = found
    lags = lags_of(best.x)
    solution, _ = coefficients(lags)
    return dict(zip(SUPPLY_TERMS, solution)) | dict(zip(SUPPLY_LAGS, lags))


# ---- the pass device's law, as in model/kaudro.va ------------------------------------

LAW_NAMES = ("ispec", "vt0", "nslope", "sigma", "a0", "a1", "mknee", "lambda")
LAW_START = (1.3e-3, 0.59, 1.35, 0.003, 1.0, 0.6, 1.9, 0.004)
LAW_LOW = (1e-7, 0.0, 1.0, 0.0, 0.1, 0.0, 0.5, 0.0)
LAW_HIGH = (10.0, 1.5, 3.0, 0.1, 50.0, 20.0, 8.0, 1.0)


def softplus(x):
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def law(p, vsg, vsd, ut):
    ispec, vt0, nslope, sigma, a0, a1, mknee, lam = p
    q = softplus((vsg - vt0 + sigma * vsd) / (2 * nslope * ut))
    u = vsd / (ut * (a0 + a1 * q))
    knee = u / (1 + np.sqrt(u * u + 1e-6) ** mknee) ** (1 / mknee)
    return ispec * q * q * knee * (1 + lam * vsd)


def law_slopes(p, vsg, vsd, ut, step=1e-5):
    """(gm, gds) of the law."""
    gm = (law(p, vsg + step, vsd, ut) - law(p, vsg - step, vsd, ut)) / (2 * step)
    gds = (law(p, vsg, vsd + step, ut) - law(p, vsg, vsd - step, ut)) / (2 * step)
    return gm, gds


def fit_law(vsg, vsd, current, ut):
    """The law's parameters from a grid current[vsd, vsg], matching I, gm and gds."""
    gm = np.array([slopes(vsg, row) for row in current])
    gds = np.array([slopes(vsd, column) for column in current.T]).T
    grid_vsg, grid_vsd = np.meshgrid(vsg, vsd)
    # where the regulator works: 20 uA to 60 mA, 0.25 to 2.6 V across the device
    use = (current > 2e-5) & (current < 6e-2) & (grid_vsd > 0.25) & (grid_vsd < 2.6) & (gm > 0) & (gds > 0)
    if use.sum() < 20:
        raise FitError(f"the pass bench's grid has {use.sum()} usable points")

    def residual(p):
        model = law(p, grid_vsg, grid_vsd, ut)
        model_gm = np.gradient(model, vsg, axis=1)
        model_gds = np.gradient(model, vsd, axis=0)
        with np.errstate(divide="ignore", invalid="ignore"):
            parts = np.concatenate([np.log(model[use] / current[use]), np.log(np.abs(model_gm[use] / gm[use])),
                                    np.log(np.abs(model_gds[use] / gds[use]))])
        return np.nan_to_num(parts, nan=10.0, posinf=10.0, neginf=10.0)

    best = least_squares(residual, LAW_START, bounds=(LAW_LOW, LAW_HIGH))
    if not best.success:
        raise FitError(f"the pass device's law did not fit: {best.message}")
    return best.x


def vsg_for(p, current, vsd, ut):
    return brentq(lambda v: law(p, v, vsd, ut) - current, -0.5, 3.0, xtol=1e-9)


# ---- stage 3's load: R1 from VIN to the gate beside MP3 (the pass device's VSG) and R2 --------

def branch_state(p, w3, r2, vsg, ut):
    """(current, small-signal conductance from VIN to the gate) of MP3 in series with R2."""
    if w3 <= 0 or vsg <= 0:
        return 0.0, 0.0
    # MP3's own VSD x: w3 law(vsg, x) = (vsg - x) / r2
    x = brentq(lambda v: w3 * law(p, vsg, v, ut) - (vsg - v) / r2, 0.0, vsg, xtol=1e-12)
    gm, gds = law_slopes(p, vsg, x, ut)
    return (vsg - x) / r2, w3 * (gm + gds) / (1 + w3 * gds * r2)


def gate_load(p, r1, r2, w3, vsg, ut):
    """(current, conductance) of stage 3's whole load at VSG."""
    current, conductance = branch_state(p, w3, r2, vsg, ut)
    return vsg / r1 + current, 1 / r1 + conductance


def fit_gate_load(p, vsg, conductance, ut):
    """(r1, r2, w3) from the gate's conductance at several VSG (loads)."""
    def residual(x):
        r1, r2, w3 = np.exp(x)
        return [math.log(gate_load(p, r1, r2, w3, v, ut)[1] / g) for v, g in zip(vsg, conductance)]

    start = np.log([1 / min(conductance), 2e3, 0.02])
    best = least_squares(residual, start, bounds=(np.log([1e3, 10.0, 1e-5]), np.log([1e7, 1e6, 1.0])))
    if not best.success:
        raise FitError(f"stage 3's load did not fit: {best.message}")
    return tuple(np.exp(best.x))


def capacitance_law(current, c0, c1, icap):
    return c0 + c1 * current / (current + icap)


def fit_capacitances(current, cgs, cgd):
    """(cgs0, cgs1, cgd0, cgd1, icap) of C = c0 + c1 I / (I + icap), one icap for both."""
    def residual(x):
        icap = math.exp(x[4])
        return np.concatenate([(capacitance_law(current, x[0], x[1], icap) - cgs) / np.mean(cgs),
                               (capacitance_law(current, x[2], x[3], icap) - cgd) / np.mean(cgd)])

    start = [min(cgs), max(cgs) - min(cgs), min(cgd), max(cgd) - min(cgd), math.log(2e-3)]
    best = least_squares(residual, start, bounds=([0, 0, 0, 0, math.log(1e-6)], [1e-9, 1e-9, 1e-9, 1e-9, 0.0]))
    if not best.success:
        raise FitError(f"the pass device's capacitances did not fit: {best.message}")
    cgs0, cgs1, cgd0, cgd1, log_icap = best.x
    return cgs0, cgs1, cgd0, cgd1, math.exp(log_icap)


def noise_parts(freq, density, low=10.0, high=1e5):
    """(white in V^2/Hz, flicker in V^2) of S = white + flicker / f from a density in V/rtHz."""
    band = in_band(freq, low, high)
    power = density[band] ** 2
    matrix = np.column_stack([np.ones(band.sum()), 1 / freq[band]]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(band.sum()), rcond=None)
    if white <= 0 or flicker < 0:
        raise FitError(f"the noise did not fit: white {white:.3g}, flicker {flicker:.3g}")
    return white, flicker


# ---- decks ---------------------------------------------------------------------------

def run_ngspice(folder, name, text):
    """Write the deck, run it in folder and return its log; FitError on any ngspice error."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    notes = folder / f"{name}.err"
    deck.write_text(text)
    # stderr apart: ngspice's notes there can land in the middle of an echoed line
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    output = log.read_text(errors="replace")
    both = output + notes.read_text(errors="replace")
    errors = [line.strip() for line in both.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {done.returncode}"
        raise FitError(f"{name}: ngspice failed ({shown}); see {log}")
    return output


def operating_point(check):
    """Control lines: an operating point with the small-signal benches' retries, then check."""
    lines = ["option rshunt=1e12", "op", "let vout_op = v(vout)"]
    for rshunt in ("1e10", "1e11"):
        lines += ["if vout_op < 1.176 | vout_op > 1.224", f"  option rshunt={rshunt}", "  op",
                  "  let vout_op = v(vout)", "end"]
    return lines + check


def includes(environ, *cells):
    return "\n".join(f".include {path}" for path in (environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], *cells))


def deck(title, body, control):
    return "\n".join([title, *body, ".control", *control, ".endc", ".end", ""])


def driver_deck(environ, vins, noise_vin):
    """Bias, driver, pass device and divider wired here (not through kaudro_loop), each loop
    closed at DC through an inductor and driven through a capacitor for AC."""
    body = [includes(environ), """
vsup vin 0 dc 3.3 ac 0
vr vr 0 0.4
rref vr vref 1k noisy=0
xbias vin 0 pb vcas ss hold bias
xdrv vin 0 vref fb ss gate cmb pb vcas hold off driver
xpass vin gate vout 0 vin pass
xdiv vout fb_div pgfb pgr 0 off divider

* outer loop: closed at DC by lfb, driven for AC by vfb through cfb
lfb fb_div fb 1e9
cfb fb nfb 1
vfb nfb 0 dc 0 ac 0

* Miller loop: the same at Cm's lower plate
lcm vout cmb 1e9
ccm cmb ncm 1
vcm ncm 0 dc 0 ac 0

* output held at AC ground; vam reads the pass device's current
cout vout nam 1
vam nam 0 dc 0
igate 0 gate dc 0 ac 0

vil nil 0 dc 0
bload vout 0 i = v(nil)*min(1, max(v(vout), 0)/0.1)
"""]
    # the fallback start-up cannot settle behind 1 F and 1 GH; the output check catches it
    control = ["optran 1 1 1 1u 500u 0"]
    probes = "v(xdrv.out1) v(xdrv.out2) v(gate) i(vam)"
    for i, vin in enumerate(vins):
        for j, load in enumerate(LOADS):
            tag = f"{i}_{j}"
            control += ["save v(vin) v(vout) v(fb) v(fb_div) v(gate) v(xdrv.out1) v(xdrv.out2) i(vfb) i(vcm) i(vam)",
                        f"alter vsup dc={vin}", f"alter vil dc={load:g}"]
            control += operating_point(["let gate_op = v(gate)", "let fb_error = v(fb) - v(fb_div)",
                                        f'echo "point {tag} $&vout_op $&gate_op $&fb_error"'])
            control += ["if vout_op >= 1.176 & vout_op <= 1.224"]
            for source, name, extra in (("vfb", "fb", "i(vfb)"), ("vcm", "cm", "i(vcm)"), ("vsup", "vin", "v(vout)"),
                                        ("igate", "gate", "v(vout)")):
                control += [f"  alter {source} ac=1", f"  ac {SWEEP}", f"  wrdata drv_{tag}_{name}.txt {probes} {extra}",
                            f"  alter {source} ac=0"]
            if vin == noise_vin and load == PSRR_LOAD:
                # .noise runs only with every vector saved; its spectra land in the plot before the last
                control += ["  save all", "  noise v(xdrv.out1) vfb dec 10 10 1meg", "  setplot previous",
                            "  wrdata drv_noise.txt inoise_spectrum"]
            control += ["end"]
    return deck("* Kaudro driver block bench: both loops closed at DC and opened for AC", body, control)


def pass_deck(environ, vins):
    """The pass device alone: an I-V grid, and at each VIN its capacitances at a row of VSG."""
    body = [includes(environ), "vs vin 0 dc 3.6", "vg vin gate dc 0.9", "vd vout 0 dc 1.2", "xp vin gate vout 0 vin pass",
            "* one device per VSG driven at the gate (a), one at the drain (b): one AC run for each VIN"]
    for k, vsg in enumerate(PASS_AC_VSG):
        body += [f"vga{k} vin ga{k} dc {vsg} ac 1", f"vda{k} da{k} 0 dc 1.2 ac 0", f"xpa{k} vin ga{k} da{k} 0 vin pass",
                 f"vgb{k} vin gb{k} dc {vsg} ac 0", f"vdb{k} db{k} 0 dc 1.2 ac 1", f"xpb{k} vin gb{k} db{k} 0 vin pass"]
    control = ["save i(vd)", f"dc vg {PASS_VSG[0]} {PASS_VSG[1]} {PASS_VSG[2]} vs {PASS_VIN[0]} {PASS_VIN[1]} {PASS_VIN[2]}",
               "wrdata pass_iv.txt i(vd)"]
    currents = " ".join(f"i(vga{k}) i(vda{k}) i(vgb{k}) i(vdb{k})" for k in range(len(PASS_AC_VSG)))
    for i, vin in enumerate(vins):
        control += [f"save {currents}", f"alter vs dc={vin}", f"ac lin 1 {PASS_AC_FREQ:g} {PASS_AC_FREQ:g}",
                    f"wrdata pass_ac_{i}.txt {currents}"]
    return deck("* Kaudro pass device bench: I-V grid and capacitances", body, control)


def divider_deck(environ):
    """The divider alone: its ratio with the tap free, its branches with the tap held."""
    body = [includes(environ), """
* tap free
vo1 vout1 0 dc 1.2
xd1 vout1 fb1 pgfb1 pgr1 0 0 divider

* tap held at VREF, each end driven in turn
vo2 vout2 0 dc 1.2 ac 0
vf2 fb2 0 dc 0.4 ac 0
xd2 vout2 fb2 pgfb2 pgr2 0 0 divider
"""]
    control = ["save v(fb1) i(vo1) i(vo2) i(vf2)", "op", "let ratio = v(fb1)/1.2", "let current = -i(vo1)",
               'echo "divider dc $&ratio $&current"',
               "alter vo2 ac=1", "ac dec 10 1k 10meg", "wrdata div_out.txt i(vo2) i(vf2)", "alter vo2 ac=0",
               "alter vf2 ac=1", "ac dec 10 1k 10meg", "wrdata div_fb.txt i(vo2) i(vf2)"]
    return deck("* Kaudro divider bench: ratio, branches and their capacitors", body, control)


def regulator_deck(environ):
    """The whole regulator on transistors, as benches/psrr.sp, at each PSRR supply."""
    body = [includes(environ, Path.cwd() / "cells" / "kaudro_loop.spice", Path.cwd() / "cells" / "kaudro.spice"),
            f"vsup vs 0 dc {PSRR_VINS[0]} ac 1", f"rsup vs vin {RSUP}", "vr vr 0 0.4", "rref vr vref 1k",
            "xdut vin vout vref 0 dvdd pgok kaudro", f"vdvdd dvdd 0 dc {environ['SIGNOFF_DVDD']}",
            f"cout vout nesr {PSRR_COUT:g}", "resr nesr 0 1u",
            f"bload vout 0 i = {PSRR_LOAD:g}*min(1, max(v(vout), 0)/0.1)"]
    control = ["optran 1 1 1 1u 500u 0"]
    for i, vin in enumerate(PSRR_VINS):
        control += ["save v(vin) v(vout)", f"alter vsup dc={vin}"]
        control += operating_point([f'echo "regulator {i} $&vout_op"'])
        control += ["if vout_op >= 1.176 & vout_op <= 1.224", f"  ac {SWEEP}", f"  wrdata tr_psrr_{i}.txt v(vin) v(vout)",
                    f"  ac lin 1 {PSRR_AT:g} {PSRR_AT:g}", f"  wrdata tr_psrr_point_{i}.txt v(vin) v(vout)", "end"]
    return deck("* Kaudro on transistors: supply rejection at 30 mA, 1 uF", body, control)


def loops_deck(environ, vdd):
    """Both loop gains on transistors by Tian's method, as benches/stability.sp."""
    body = [includes(environ, Path.cwd() / "cells" / "kaudro_loop.spice"),
            f"vsup vs 0 dc {vdd}", f"rsup vs vin {RSUP}", "vr vr 0 0.4", "rref vr vref 1k",
            "xdut vin vout vref 0 dvdd pgok fb_div fb_amp cmb kaudro_loop", f"vdvdd dvdd 0 dc {environ['SIGNOFF_DVDD']}",
            "vpo fb_amp fb_div dc 0 ac 0", "iio 0 fb_div dc 0 ac 0", "vpm cmb vout dc 0 ac 0", "iim 0 vout dc 0 ac 0",
            "cout vout nesr 1u", "resr nesr 0 1u", "vil nil 0 dc 0", "bload vout 0 i = v(nil)*min(1, max(v(vout), 0)/0.1)"]
    control = ["optran 1 1 1 1u 500u 0"]
    for i, (load, cout) in enumerate(MARGIN_CASES):
        control += ["save v(fb_div) v(fb_amp) v(vout) v(cmb) i(vpo) i(vpm)", f"alter cout {cout:g}", f"alter vil dc={load:g}"]
        control += operating_point([f'echo "loops {i} $&vout_op"'])
        control += ["if vout_op >= 1.176 & vout_op <= 1.224"]
        for name, vsource, isource, near, far in (("outer", "vpo", "iio", "fb_div", "fb_amp"),
                                                   ("miller", "vpm", "iim", "vout", "cmb")):
            control += [f"  alter {vsource} ac=1", "  ac dec 40 1 1g", f"  let tv = -v({near})/v({far})",
                        "  set tv_plot = $curplot", f"  alter {vsource} ac=0", f"  alter {isource} ac=1", "  ac dec 40 1 1g",
                        f"  let ip = i({vsource})", "  let t = ({$tv_plot}.tv*(1+ip) + ip)/(1 - ip - {$tv_plot}.tv*ip)",
                        f"  wrdata tr_{name}_{i}.txt t", f"  alter {isource} ac=0"]
        control += ["end"]
    return deck("* Kaudro on transistors: loop gains of the outer and the Miller loop", body, control)


def model_deck(cards, temp):
    """The model's PSRR, one regulator for each card at the card's own VIN."""
    body = [f".temp {temp:g}", ".option reltol=1e-4 method=gear", *(card_text(name, card) for name, card in cards.items())]
    for i, (name, card) in enumerate(cards.items()):
        body += [f"vsup{i} vs{i} 0 dc {card['vfit']:g} ac 1", f"rsup{i} vs{i} vin{i} {RSUP}", f"vr{i} vr{i} 0 0.4",
                 f"rref{i} vr{i} vref{i} 1k", f"n{i} vin{i} vout{i} vref{i} 0 {name}",
                 f"cout{i} vout{i} nesr{i} {PSRR_COUT:g}", f"resr{i} nesr{i} 0 1u",
                 f"bload{i} vout{i} 0 i = {card['iload']:g}*min(1, max(v(vout{i}), 0)/0.1)"]
    nodes = " ".join(f"v(vin{i}) v(vout{i})" for i in range(len(cards)))
    control = [f"pre_osdi {OSDI}", "optran 1 1 1 1u 500u 0", f"save {nodes}", "op"]
    for i in range(len(cards)):
        control += [f"let vout_op{i} = v(vout{i})", f'echo "model {i} $&vout_op{i}"']
    control += [f"ac {SWEEP}", f"wrdata model_psrr.txt {nodes}", f"ac lin 1 {PSRR_AT:g} {PSRR_AT:g}",
                f"wrdata model_psrr_point.txt {nodes}"]
    return deck("* Kaudro Verilog-A model: supply rejection at 30 mA, 1 uF", body, control)


# ---- fits ----------------------------------------------------------------------------

def fit_divider(folder, output):
    point = echoed(output, "divider").get("dc")
    if not point or len(point) != 2:
        raise FitError("divider bench: no DC result")
    ratio, current = point
    if not 0.2 < ratio < 0.5 or current <= 0:
        raise FitError(f"divider bench: ratio {ratio:.4g}, current {current:.3g} A")
    freq, (out_out, fb_out) = read_table(folder / "div_out.txt", 2)
    _, (out_fb, fb_fb) = read_table(folder / "div_fb.txt", 2)
    # the current into the far, held end is the branch between the ends; the rest is each end's shunt
    top = fb_out
    bottom = -fb_fb - top
    rtop, ctop = resistance_and_capacitance(freq, 1.0, top, high=1e6)
    rbot, cbot = resistance_and_capacitance(freq, 1.0, bottom, high=1e6)
    _, cpo = conductance_and_capacitance(freq, -out_out - top, high=1e6)
    return {"rtop": rtop, "rbot": rbot, "ctop": ctop, "cbot": cbot, "cpo": max(cpo, 0.0)}


def fit_pass(folder, vins, ut):
    _, (flat,) = read_table(folder / "pass_iv.txt", 1, complex_values=False)
    vsg = np.arange(PASS_VSG[0], PASS_VSG[1] + PASS_VSG[2] / 2, PASS_VSG[2])
    vin = np.arange(PASS_VIN[0], PASS_VIN[1] + PASS_VIN[2] / 2, PASS_VIN[2])
    if len(flat) != len(vsg) * len(vin):
        raise FitError(f"pass_iv.txt: {len(flat)} points, expected {len(vsg) * len(vin)}")
    p = fit_law(vsg, vin - 1.2, flat.reshape(len(vin), len(vsg)), ut)
    omega = 2 * math.pi * PASS_AC_FREQ
    rows = []
    for i, v in enumerate(vins):
        values = read_point(folder / f"pass_ac_{i}.txt", 4 * len(PASS_AC_VSG))
        for k, vs in enumerate(PASS_AC_VSG):
            # gate drive raises VSG (the gate falls) by 1; drain drive raises the drain by 1
            gate_a, _, gate_b, drain_b = values[4 * k:4 * k + 4]
            cgg, cgd, cdd = -gate_a.imag / omega, -gate_b.imag / omega, -drain_b.imag / omega
            rows.append((float(law(p, vs, v - 1.2, ut)), cgg - cgd, cgd, cdd - cgd))
    rows = np.array(rows)
    use = (rows[:, 0] > 1e-5) & (rows[:, 0] < 0.1)
    cgs0, cgs1, cgd0, cgd1, icap = fit_capacitances(rows[use, 0], rows[use, 1], rows[use, 2])
    return dict(zip(LAW_NAMES, p)) | {"cgs0": cgs0, "cgs1": cgs1, "cgd0": cgd0, "cgd1": cgd1, "icap": icap,
                                      "cdb": max(float(np.median(rows[use, 3])), 0.0)}


def pass_capacitances(params, current):
    return (capacitance_law(current, params["cgs0"], params["cgs1"], params["icap"]),
            capacitance_law(current, params["cgd0"], params["cgd1"], params["icap"]))


def fit_point(folder, tag, vin, point):
    """The loop's small-signal parameters at one VIN and load, from its four AC runs."""
    freq, (v1f, v2f, vgf, _, ifb) = read_table(folder / f"drv_{tag}_fb.txt", 5)
    _, (v1c, _, _, _, icm) = read_table(folder / f"drv_{tag}_cm.txt", 5)
    _, (v1s, v2s, vgs, ips, _) = read_table(folder / f"drv_{tag}_vin.txt", 5)
    _, (_, _, vgg, ipg, _) = read_table(folder / f"drv_{tag}_gate.txt", 5)
    s = 2j * math.pi * freq
    low, mid = in_band(freq, 100, 1e6), in_band(freq, 100, 1e5)

    # Cm from the current into its lower plate, less that plate's own shunt
    delivered = -icm
    matrix = np.column_stack([s * (1 - v1c), s])[low]
    matrix = np.vstack([matrix.real, matrix.imag])
    (cm, _), *_ = np.linalg.lstsq(matrix, np.concatenate([delivered[low].real, delivered[low].imag]), rcond=None)
    if not 10e-12 < cm < 1e-9:
        raise FitError(f"point {tag}: Cm = {cm:.3g} F")

    # stage 1: out1's admittance from the drive on Cm, then gm1 and its pole from the drive on fb
    y1 = s * cm / v1c
    g1, c1_total = conductance_and_capacitance(freq, y1, 100, 1e6)
    gm1, p1 = gain_and_pole(freq, v1f * y1, 100, 1e6)
    _, cin1 = conductance_and_capacitance(freq, -ifb, 100, 1e6)

    # stage 2 into out2, stage 3 into the gate, whose admittance comes from the injected current
    a2, p2 = gain_and_pole(freq, v2f / v1f, 100, 1e6)
    yg = 1 / vgg
    gg, cg = conductance_and_capacitance(freq, yg, 100, 1e6)
    gm3 = float(np.median((-yg * vgf / v2f)[mid].real))
    gm4 = float(np.median((-ipg / vgg)[mid].real))
    ro2 = MIRROR_RATIO / gm3
    gm2 = -a2 / ro2
    c2 = 1 / (2 * math.pi * p2 * ro2)

    # supply paths: the current VIN drives into each node, through the model's own node admittances
    y1_model = g1 + s * c1_total
    y2_model = (1 + s * ro2 * c2) / ro2
    yg_model = gg + s * cg
    gds4, _ = conductance_and_capacitance(freq, ips - gm4 * (1 - vgs) - (ipg / vgg + gm4) * vgs, 100, 1e5)
    return {"vin": vin, "vsg": vin - point[1], "cm": cm, "ro1": 1 / g1, "c1": c1_total - cm, "gm1": gm1,
            "tau1": 1 / (2 * math.pi * p1), "cin1": cin1, "gm2": gm2, "ro2": ro2, "c2": c2, "gm3": gm3, "gg": gg, "cg": cg,
            "gm4": gm4, "gds4": gds4, "supply1": fit_supply_path(freq, y1_model * v1s),
            "supply2": fit_supply_path(freq, y2_model * v2s + gm2 * v1s),
            "gate_supply": (freq, yg_model * vgs + gm3 * v2s, yg_model)}


SUPPLY_NAMES = {n: {"g": f"gs{n}", "c": f"cs{n}", "ha": f"hs{n}a", "hb": f"hs{n}b", "hc": f"hs{n}c", "ta": f"ts{n}a",
                    "tb": f"ts{n}b", "tc": f"ts{n}c"} for n in (1, 2, 3)}
SHARED = (*LAW_NAMES, "cgs0", "cgs1", "cgd0", "cgd1", "icap", "cdb", "r1", "r2", "w3", "rtop", "rbot", "ctop", "cbot",
          "cpo", "nwhite", "nflicker")
CARD_ORDER = ("iload", "vfit", "vg0", "gm1", "tau1", "itail", "ro1", "c1", "cin1", "cm", "gm2", "ro2", "c2", "gm3", "i3",
              "g0", "cg0", *(SUPPLY_NAMES[n][term] for n in (1, 2, 3) for term in SUPPLY_TERMS + SUPPLY_LAGS), *SHARED)


def supply_of(card, n):
    return {term: card[name] for term, name in SUPPLY_NAMES[n].items()}


def make_card(point, load, shared, ut):
    """Every parameter of the model at one point: the point's own, then the laws shared by all."""
    p = [shared[name] for name in LAW_NAMES]
    vsg = point["vsg"]
    i3, g3 = gate_load(p, shared["r1"], shared["r2"], shared["w3"], vsg, ut)
    cgs, cgd = pass_capacitances(shared, load + 1.2 / (shared["rtop"] + shared["rbot"]))
    freq, gate_supply, yg_model = point["gate_supply"]
    # The gate's own capacitance is what the pass device leaves of the measured one; if that is
    # negative it is clipped, and the supply path takes the difference, which keeps vg / vin.
    cg0 = point["cg"] - cgs - cgd
    supply3 = fit_supply_path(freq, gate_supply - g3 - 2j * math.pi * freq * cgs, scale=yg_model)
    supply3["c"] += max(cg0, 0.0) - cg0
    card = {name: shared[name] for name in SHARED}
    card.update({name: point[name] for name in ("gm1", "tau1", "ro1", "cin1", "cm", "gm2", "ro2", "c2", "gm3")})
    for n, supply in ((1, point["supply1"]), (2, point["supply2"]), (3, supply3)):
        card.update({SUPPLY_NAMES[n][term]: value for term, value in supply.items()})
    card.update(iload=load, vfit=point["vin"], vg0=point["vin"] - vsg, itail=TAIL_CURRENT, i3=i3,
                c1=max(point["c1"], 0.0), g0=point["gg"] - g3, cg0=max(cg0, 0.0))
    return card


def card_text(name, card):
    return f".model {name} kaudro " + " ".join(f"{key}={card[key]:.8g}" for key in CARD_ORDER)


def card_name(vin, load):
    return f"kaudro_{vin:g}v_{load * 1e3:g}ma".replace(".", "p")


# ---- the model's equations in numpy ----------------------------------------------------

class Network:
    """Nodal analysis at one frequency, with voltage sources as extra unknowns."""

    def __init__(self, nodes, sources):
        self.index = {name: k for k, name in enumerate(nodes)}
        self.branch = {name: len(nodes) + k for k, name in enumerate(sources)}
        size = len(nodes) + len(sources)
        self.matrix = np.zeros((size, size), complex)
        self.rhs = np.zeros(size, complex)

    def _at(self, node):
        return None if node == "0" else self.index[node]

    def admittance(self, a, b, y):
        self.transconductance(a, b, a, b, y)

    def transconductance(self, out_from, out_to, plus, minus, g):
        """A current g (v(plus) - v(minus)) from out_from through the element to out_to."""
        for out, sign_out in ((out_from, 1), (out_to, -1)):
            for control, sign_control in ((plus, 1), (minus, -1)):
                i, j = self._at(out), self._at(control)
                if i is not None and j is not None:
                    self.matrix[i, j] += sign_out * sign_control * g

    def current(self, into, value):
        self.rhs[self._at(into)] += value

    def voltage_source(self, name, plus, minus, value):
        k = self.branch[name]
        for node, sign in ((plus, 1), (minus, -1)):
            i = self._at(node)
            if i is not None:
                self.matrix[i, k] += sign
                self.matrix[k, i] += sign
        self.rhs[k] = value

    def set_source(self, name, value):
        self.rhs[self.branch[name]] = value

    def solve(self):
        solution = np.linalg.solve(self.matrix, self.rhs)
        return lambda name: solution[self.index[name]] if name in self.index else solution[self.branch[name]]


def model_state(card, vin, ut):
    """(stage 3's load conductance, gm4, gds4, pass current) at the model's own DC point."""
    p = [card[name] for name in LAW_NAMES]
    vout = VREF * (card["rtop"] + card["rbot"]) / card["rbot"]
    ipass = card["iload"] + vout / (card["rtop"] + card["rbot"])
    vsg = vsg_for(p, ipass, vin - vout, ut)
    _, g3 = gate_load(p, card["r1"], card["r2"], card["w3"], vsg, ut)
    gm4, gds4 = law_slopes(p, vsg, vin - vout, ut)
    return g3, gm4, gds4, ipass


def model_network(card, vin, cout, f, g3, gm4, gds4, cgs, cgd):
    """The model linearised at frequency f, with a supply source and both loops' break sources."""
    s = 2j * math.pi * f
    net = Network(["vs", "vin", "vout", "fb", "in1", "out1", "out2", "gate", "nesr", "cmb"], ["vsup", "vpo", "vpm"])
    net.voltage_source("vsup", "vs", "0", 0.0)
    net.admittance("vs", "vin", 1 / RSUP)
    # outer loop broken between the divider's tap fb and stage 1's input in1, Miller loop between vout and cmb
    net.voltage_source("vpo", "in1", "fb", 0.0)
    net.voltage_source("vpm", "cmb", "vout", 0.0)
    net.transconductance("0", "out1", "in1", "0", card["gm1"] / (1 + s * card["tau1"]))
    net.admittance("out1", "0", 1 / card["ro1"] + s * card["c1"])
    net.admittance("in1", "0", s * card["cin1"])
    net.admittance("out1", "cmb", s * card["cm"])
    net.transconductance("out2", "0", "out1", "0", card["gm2"])
    net.admittance("out2", "0", 1 / card["ro2"] + s * card["c2"])
    net.transconductance("gate", "0", "out2", "0", card["gm3"])
    net.admittance("gate", "0", card["g0"] + s * card["cg0"])
    net.admittance("vin", "gate", g3 + s * cgs)
    net.admittance("gate", "vout", s * cgd)
    for n, node in ((1, "out1"), (2, "out2"), (3, "gate")):
        net.transconductance("0", node, "vin", "0", supply_admittance(supply_of(card, n), [f])[0])
    net.transconductance("vin", "vout", "vin", "gate", gm4)
    net.admittance("vin", "vout", gds4 + s * card["cdb"])
    net.admittance("vout", "fb", 1 / card["rtop"] + s * card["ctop"])
    net.admittance("fb", "0", 1 / card["rbot"] + s * card["cbot"])
    net.admittance("vout", "0", s * card["cpo"])
    net.admittance("vout", "nesr", s * cout)
    net.admittance("nesr", "0", 1e6)
    return net


def model_response(card, vin, cout, freq, ut, drive):
    """'supply': VIN / VOUT at each frequency; 'outer' or 'miller': that loop's gain by Tian's method."""
    g3, gm4, gds4, ipass = model_state(card, vin, ut)
    cgs, cgd = pass_capacitances(card, ipass)
    result = []
    for f in freq:
        if drive == "supply":
            net = model_network(card, vin, cout, f, g3, gm4, gds4, cgs, cgd)
            net.set_source("vsup", 1.0)
            v = net.solve()
            result.append(v("vin") / v("vout"))
            continue
        near, far, vsource = ("fb", "in1", "vpo") if drive == "outer" else ("vout", "cmb", "vpm")
        net = model_network(card, vin, cout, f, g3, gm4, gds4, cgs, cgd)
        net.set_source(vsource, 1.0)
        v = net.solve()
        tv = -v(near) / v(far)
        net = model_network(card, vin, cout, f, g3, gm4, gds4, cgs, cgd)
        net.current(near, 1.0)
        ip = net.solve()(vsource)
        result.append((tv * (1 + ip) + ip) / (1 - ip - tv * ip))
    return np.array(result)


def psrr_db(vin, vout):
    return 20 * np.log10(np.abs(np.asarray(vin) / np.asarray(vout)))


# ---- the bench -------------------------------------------------------------------------

def check_outputs(output, key, names):
    found = echoed(output, key)
    for index, name in enumerate(names):
        value = found.get(str(index))
        if not value or not VOUT_LOW <= value[0] <= VOUT_HIGH:
            raise FitError(f"{key}: output {value[0] if value else 'missing'} V at {name}: not regulating")


def fit_corner(folder, environ, vins, vdd, ut):
    """Run the block benches and return every card, {name: parameters}."""
    shared = fit_divider(folder, run_ngspice(folder, "divider", divider_deck(environ)))
    run_ngspice(folder, "pass", pass_deck(environ, vins))
    shared.update(fit_pass(folder, vins, ut))
    output = run_ngspice(folder, "driver", driver_deck(environ, vins, vdd))
    points = echoed(output, "point")
    fitted = {}
    for i, vin in enumerate(vins):
        for j, load in enumerate(LOADS):
            point = points.get(f"{i}_{j}")
            if not point or len(point) != 3:
                raise FitError(f"driver bench: no operating point at VIN {vin} V, {load:g} A")
            if not VOUT_LOW <= point[0] <= VOUT_HIGH:
                raise FitError(f"driver bench: output {point[0]:.4g} V at VIN {vin} V, {load:g} A: not regulating")
            fitted[(vin, load)] = fit_point(folder, f"{i}_{j}", vin, point)
    p = [shared[name] for name in LAW_NAMES]
    keys = sorted(fitted)
    r1, r2, w3 = fit_gate_load(p, [fitted[k]["vsg"] for k in keys], [fitted[k]["gg"] for k in keys], ut)
    shared.update(r1=r1, r2=r2, w3=w3)
    freq, (density,) = read_table(folder / "drv_noise.txt", 1, complex_values=False)
    shared["nwhite"], shared["nflicker"] = noise_parts(freq, density)

    cards, lines = {}, []
    for (vin, load), point in sorted(fitted.items()):
        name = card_name(vin, load)
        cards[name] = make_card(point, load, shared, ut)
        g3, gm4, gds4, _ = model_state(cards[name], vin, ut)
        lines += [f"* {name}: gm4 {gm4:.4g} S (bench {point['gm4']:.4g}), gds4 {gds4:.4g} S (bench {point['gds4']:.4g}), "
                  f"gate {g3 + cards[name]['g0']:.4g} S of which R1, MP3 and R2 {g3:.4g}", card_text(name, cards[name])]
    (folder / "kaudro_model.lib").write_text("* Kaudro model cards fitted at this corner\n" + "\n".join(lines) + "\n")
    return cards


def main():
    environ = os.environ
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DVDD", "SIGNOFF_TEMP"):
        if not environ.get(name):
            raise FitError(f"${name} is not set; signoff runs this bench")
    if not OSDI.exists():
        raise FitError(f"{OSDI} is missing; 'make model' builds it")
    start = time.time()
    folder = Path(environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(environ["SIGNOFF_VDD"])
    temp = float(environ["SIGNOFF_TEMP"])
    ut = BOLTZMANN * (temp + KELVIN) / CHARGE
    vins = sorted({*PSRR_VINS, vdd if vdd not in PSRR_VINS else 2.4})

    cards = fit_corner(folder, environ, vins, vdd, ut)

    # the model's PSRR in ngspice
    psrr_cards = {card_name(vin, PSRR_LOAD): cards[card_name(vin, PSRR_LOAD)] for vin in PSRR_VINS}
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    output = run_ngspice(folder, "model", model_deck(psrr_cards, temp))
    model_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    check_outputs(output, "model", [f"VIN {vin} V" for vin in PSRR_VINS])
    freq, model_sweep = read_table(folder / "model_psrr.txt", 2 * len(PSRR_VINS))
    model_point = read_point(folder / "model_psrr_point.txt", 2 * len(PSRR_VINS))

    # the transistors' PSRR at the same points
    output = run_ngspice(folder, "regulator", regulator_deck(environ))
    check_outputs(output, "regulator", [f"VIN {vin} V" for vin in PSRR_VINS])
    delta_point, delta_sweep, lines = {}, {}, []
    for i, vin in enumerate(PSRR_VINS):
        tr_freq, (tr_vin, tr_vout) = read_table(folder / f"tr_psrr_{i}.txt", 2)
        if len(tr_freq) != len(freq) or np.any(np.abs(tr_freq / freq - 1) > 1e-6):
            raise FitError("the model's and the transistors' sweeps differ")
        tr_point = read_point(folder / f"tr_psrr_point_{i}.txt", 2)
        model_db = float(psrr_db(model_point[2 * i], model_point[2 * i + 1]))
        tr_db = float(psrr_db(*tr_point))
        numpy_db = float(psrr_db(model_response(psrr_cards[card_name(vin, PSRR_LOAD)], vin, PSRR_COUT, [PSRR_AT], ut,
                                                "supply"), 1.0)[0])
        delta_point[f"{vin:g} V"] = model_db - tr_db
        sweep = psrr_db(model_sweep[2 * i], model_sweep[2 * i + 1]) - psrr_db(tr_vin, tr_vout)
        delta_sweep[f"{vin:g} V"] = float(sweep[np.argmax(np.abs(sweep))])
        lines.append(f"# PSRR at 20 kHz, VIN {vin:g} V: model {model_db:.2f} dB (its equations in numpy {numpy_db:.2f} dB), "
                     f"transistors {tr_db:.2f} dB")

    # phase margins: the transistors' from ngspice, the model's from its equations
    output = run_ngspice(folder, "loops", loops_deck(environ, vdd))
    check_outputs(output, "loops", [f"{load:g} A, {cout:g} F" for load, cout in MARGIN_CASES])
    margins = []
    loop_freq = 10 ** (np.arange(0, 8 * 40 + 1) / 40)
    for i, (load, cout) in enumerate(MARGIN_CASES):
        card = cards[card_name(vdd, load)]
        try:
            model_margin = min(pm.phase_margin(loop_freq, model_response(card, vdd, cout, loop_freq, ut, loop), loop)[0]
                               for loop in ("outer", "miller"))
        except pm.LoopError as error:
            raise FitError(f"the model's {error}") from None
        # a loop that the transistors lack (a wiring fault) leaves their margin undecided, not the bench failed
        try:
            tr_margin = min(pm.phase_margin(*pm.read_loop(folder / f"tr_{loop}_{i}.txt"), loop)[0]
                            for loop in ("outer", "miller"))
        except pm.LoopError as error:
            tr_margin = str(error)
        margins.append((load, model_margin, tr_margin))

    where, delta = worst(delta_point)
    sweep_where, sweep = worst(delta_sweep)
    print("\n".join(lines))
    print(f"psrr_20k_delta_db = {abs(delta):.4g}")
    print(f"# the largest 20 kHz difference is at VIN {where}, model less transistors {delta:+.3g} dB")
    print(f"psrr_sweep_delta_db = {abs(sweep):.4g}")
    print(f"# over 10 Hz to 10 MHz the largest difference is at VIN {sweep_where}, model less transistors {sweep:+.3g} dB")
    print(f"# phase margins at VIN {vdd:g} V, the lower of both loops: the model's from its fitted equations in "
          "numpy by Tian's method, the transistors' from ngspice")
    for load, model_margin, tr_margin in margins:
        label = "noload_2u7" if load == 0 else "30m_0u3"
        print(f"pm_model_{label}_deg = {model_margin:.4g}")
        if isinstance(tr_margin, str):
            print(f"# the transistors' margin at {load:g} A is undecided: {tr_margin}")
        else:
            print(f"pm_transistors_{label}_deg = {tr_margin:.4g}")
    print(f"model_cpu_s = {model_cpu:.3g}")
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.4g}")
    print(f"# model cards in {folder / 'kaudro_model.lib'}; the bench took {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FitError as error:
        print(f"fit.py: {error}", file=sys.stderr)
        sys.exit(1)
