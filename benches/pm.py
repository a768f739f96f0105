"""Phase margins of the outer and the Miller loop from the stability deck's outer.txt and miller.txt."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class LoopError(Exception):
    """Loop data that can't be read, or a margin that can't be decided."""


def read_loop(path):
    """(f, T) from a wrdata file of "freq re im" lines; raises LoopError on bad data."""
    path = Path(path)
    if not path.exists():
        raise LoopError(f"{path}: missing (the stability deck writes no loop data when the output's operating "
                        "point is outside 1.176 to 1.224 V; see its log)")
    try:
        text = path.read_text()
    except OSError as error:
        raise LoopError(f"{path}: can't read: {error.strerror or error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise LoopError(f"{path} line {number}: {len(words)} fields, expected 3 (freq re im): {line.strip()[:80]!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path} line {number}: not a number: {line.strip()[:80]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path} line {number}: not a finite number: {line.strip()[:80]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise LoopError(f"{path}: {len(rows)} data lines, expected a frequency sweep")
    data = np.array(rows)
    freq, loop = data[:, 0], data[:, 1] + 1j * data[:, 2]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError(f"{path}: frequencies must be positive and rising")
    if np.any(loop == 0):
        raise LoopError(f"{path}: T is exactly 0 at {freq[loop == 0][0]:g} Hz, so its phase is undefined")
    return freq, loop


def wrap_deg(phase):
    """A phase in degrees, wrapped to (-180, 180]."""
    return 180.0 - (180.0 - phase) % 360.0


def unity_crossings(freq, loop):
    """[(f, arg T in degrees, wrapped)] at every place where |T| crosses 1."""
    # ln|T| is interpolated in ln f; the phase is unwrapped first, because two
    # samples either side of -180 deg would otherwise interpolate to near 0
    level = np.log(np.abs(loop))
    logf = np.log(freq)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    found = []
    for i in range(len(freq)):
        if level[i] == 0:
            found.append((freq[i], wrap_deg(phase[i])))
        elif i + 1 < len(freq) and level[i] * level[i + 1] < 0:
            share = level[i] / (level[i] - level[i + 1])
            at = math.exp(logf[i] + share * (logf[i + 1] - logf[i]))
            found.append((at, wrap_deg(phase[i] + share * (phase[i + 1] - phase[i]))))
    return found


def positive_at_dc(freq, loop):
    """[(f, arg T)] at the lowest frequency if the loop is positive feedback there with |T| >= 1."""
    # Such a loop latches whatever its phase does higher up, so its lowest sample
    # counts as a crossing too.
    if loop[0].real < 0 and abs(loop[0]) >= 1:
        return [(freq[0], wrap_deg(math.degrees(np.angle(loop[0]))))]
    return []


def phase_margin(freq, loop, name):
    """(margin in degrees, frequency of the binding crossing); LoopError if |T| never crosses 1."""
    places = unity_crossings(freq, loop) + positive_at_dc(freq, loop)
    if not places:
        low, high = np.abs(loop).min(), np.abs(loop).max()
        raise LoopError(f"{name} loop: |T| stays between {low:.3g} and {high:.3g} and never crosses 1, so its margin is undecided")
    margin, at = min((180.0 - abs(arg), at) for at, arg in places)
    return margin, at


def data_paths(argv, environ):
    """(outer, miller) paths from the arguments, else from $SIGNOFF_DIR."""
    if len(argv) == 2:
        return Path(argv[0]), Path(argv[1])
    if argv:
        raise LoopError("usage: python3 benches/pm.py [OUTER MILLER]")
    folder = Path(environ.get("SIGNOFF_DIR") or ".")
    return folder / "outer.txt", folder / "miller.txt"


def figures(outer_path, miller_path):
    """The lines to print, in order; raises LoopError on any failure."""
    # The two pm_deg lines are told apart by their order alone, so any failure
    # must print no figure at all.
    outer_f, outer_t = read_loop(outer_path)
    miller_f, miller_t = read_loop(miller_path)
    pm_outer, fc_outer = phase_margin(outer_f, outer_t, "outer")
    pm_miller, fc_miller = phase_margin(miller_f, miller_t, "Miller")
    gain_db = 20 * math.log10(abs(outer_t[0]))
    return [
        f"pm_deg = {pm_outer:.6g}",
        f"pm_deg = {pm_miller:.6g}",
        f"fc_outer_hz = {fc_outer:.6g}",
        f"fc_miller_hz = {fc_miller:.6g}",
        f"gain_outer_db = {gain_db:.6g}",
    ]


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    try:
        lines = figures(*data_paths(argv, environ))
    except LoopError as error:
        print(f"pm.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
