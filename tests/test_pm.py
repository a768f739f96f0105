"""Tests of benches/pm.py on loops of known margin, written as the stability deck writes them."""

import math

import numpy as np
import pytest

TWO_PI = 2 * math.pi
TOLERANCE_DEG = 0.5


class Loop:
    """T(s) = gain * (s / zero)^zeros / prod(1 + s / pole), angular frequencies in rad/s."""

    def __init__(self, gain, poles, zeros=0, zero=1.0):
        self.gain, self.poles, self.zeros, self.zero = gain, poles, zeros, zero

    def value(self, freq):
        s = 1j * TWO_PI * np.asarray(freq, dtype=float)
        result = self.gain * (s / self.zero) ** self.zeros
        for pole in self.poles:
            result = result / (1 + s / pole)
        return result

    def magnitude(self, freq):
        w = TWO_PI * freq
        return abs(self.gain) * (w / self.zero) ** self.zeros / math.prod(math.hypot(1, w / p) for p in self.poles)

    def phase_deg(self, freq):
        """Exact phase from the factors' angles, wrapped to (-180, 180]."""
        w = TWO_PI * freq
        phase = 90.0 * self.zeros - sum(math.degrees(math.atan(w / p)) for p in self.poles)
        phase += 180.0 if self.gain < 0 else 0.0
        return 180.0 - (180.0 - phase) % 360.0


# The exact margins are found here without pm.py: the crossings by bisection on ln|T|,
# the phase from the angles of the zeros and poles.
def exact_crossings(loop, low=1.0, high=1e9):
    """Every frequency where |T| = 1, by bracketing on a dense grid and bisection."""
    grid = np.logspace(math.log10(low), math.log10(high), 9 * 400 + 1)
    level = [math.log(loop.magnitude(f)) for f in grid]
    found = []
    for i in range(len(grid) - 1):
        if level[i] * level[i + 1] < 0:
            a, b = math.log(grid[i]), math.log(grid[i + 1])
            for _ in range(200):
                m = 0.5 * (a + b)
                if (math.log(loop.magnitude(math.exp(a))) < 0) == (math.log(loop.magnitude(math.exp(m))) < 0):
                    a = m
                else:
                    b = m
            found.append(math.exp(0.5 * (a + b)))
    return found


def exact_margins(loop):
    """[(f, margin)] at each exact unity crossing."""
    return [(f, 180.0 - abs(loop.phase_deg(f))) for f in exact_crossings(loop)]


def deck_frequencies():
    """ngspice's 'ac dec 40 1 1g': 40 points a decade from 1 Hz to 1 GHz."""
    return 10 ** (np.arange(0, 9 * 40 + 1) / 40)


def write_loop(path, loop):
    """Write T as ngspice's wrdata does: leading space, 'freq re im', trailing space."""
    freq = deck_frequencies()
    value = loop.value(freq)
    path.write_text("".join(f" {f:.8e}  {t.real:.8e} {t.imag:.8e} \n" for f, t in zip(freq, value)))
    return path


def figures(stdout):
    """[(name, value)] in printed order, comment lines left out."""
    found = []
    for line in stdout.splitlines():
        if line.startswith("#") or "=" not in line:
            continue
        name, value = line.split("=")
        found.append((name.strip(), float(value)))
    return found


def pm_values(stdout):
    return [value for name, value in figures(stdout) if name == "pm_deg"]


# Two poles, A = 1000, p1 = 10 Hz, p2 = 10 kHz: crossing near 7.9 kHz, PM about 52 deg
# (with p2 = 100 kHz the crossing is at 10 kHz and the margin 84 deg).
TWO_POLE_52 = Loop(1000, [TWO_PI * 10, TWO_PI * 1e4])
# p2 = 7.07 kHz: crossing at p2, PM about 45 deg.
TWO_POLE_45 = Loop(1000, [TWO_PI * 10, TWO_PI * 7.07e3])
# Band-pass, lower margin at the low crossing: a double zero, poles at 1.5 kHz, 100 kHz, 500 kHz.
BAND_LOW_BINDS = Loop(1, [TWO_PI * 1.5e3, TWO_PI * 1e5, TWO_PI * 5e5], zeros=2, zero=TWO_PI * 2e3)
# Band-pass, lower margin at the high crossing: one zero, poles at 10 kHz, 100 kHz, 2 MHz.
BAND_HIGH_BINDS = Loop(1, [TWO_PI * 1e4, TWO_PI * 1e5, TWO_PI * 2e6], zeros=1, zero=TWO_PI * 1e3)


def run_pm(run_script, tmp_path, outer, miller):
    write_loop(tmp_path / "outer.txt", outer)
    write_loop(tmp_path / "miller.txt", miller)
    return run_script("benches/pm.py", tmp_path / "outer.txt", tmp_path / "miller.txt")


@pytest.mark.parametrize("loop", [TWO_POLE_52, TWO_POLE_45], ids=["pm52", "pm45"])
def test_two_pole_loop_matches_the_exact_margin(run_script, tmp_path, loop):
    (f_exact, pm_exact), = exact_margins(loop)
    done = run_pm(run_script, tmp_path, loop, BAND_HIGH_BINDS)
    assert done.returncode == 0, done.stderr
    values = dict(figures(done.stdout))
    assert pm_values(done.stdout)[0] == pytest.approx(pm_exact, abs=TOLERANCE_DEG)
    assert values["fc_outer_hz"] == pytest.approx(f_exact, rel=0.02)
    assert values["gain_outer_db"] == pytest.approx(20 * math.log10(loop.magnitude(1.0)), abs=0.01)


def test_the_exact_margins_are_the_ones_intended():
    """The reference loops themselves: about 52 and 45 deg, and the band-pass loops' two margins unequal."""
    assert exact_margins(TWO_POLE_52)[0][1] == pytest.approx(52, abs=1.5)
    assert exact_margins(TWO_POLE_45)[0][1] == pytest.approx(45, abs=1.5)
    low, high = [m for _, m in exact_margins(BAND_LOW_BINDS)]
    assert low + 10 < high
    low, high = [m for _, m in exact_margins(BAND_HIGH_BINDS)]
    assert high + 10 < low


def test_output_is_exactly_the_five_figures_in_order(run_script, tmp_path):
    done = run_pm(run_script, tmp_path, TWO_POLE_52, BAND_LOW_BINDS)
    assert done.returncode == 0, done.stderr
    assert [name for name, _ in figures(done.stdout)] == ["pm_deg", "pm_deg", "fc_outer_hz", "fc_miller_hz", "gain_outer_db"]
    assert done.stdout.splitlines()[0].startswith("pm_deg = ")


@pytest.mark.parametrize("loop", [BAND_LOW_BINDS, BAND_HIGH_BINDS], ids=["low_binds", "high_binds"])
def test_band_pass_loop_takes_the_lower_margin(run_script, tmp_path, loop):
    margins = exact_margins(loop)
    assert len(margins) == 2
    f_bind, pm_bind = min(margins, key=lambda item: item[1])
    done = run_pm(run_script, tmp_path, TWO_POLE_52, loop)
    assert done.returncode == 0, done.stderr
    values = dict(figures(done.stdout))
    assert pm_values(done.stdout)[1] == pytest.approx(pm_bind, abs=TOLERANCE_DEG)
    assert values["fc_miller_hz"] == pytest.approx(f_bind, rel=0.02)


def test_loops_are_not_swapped(run_script, tmp_path):
    """The first pm_deg is the outer loop's, the second the Miller loop's."""
    done = run_pm(run_script, tmp_path, BAND_HIGH_BINDS, TWO_POLE_45)
    assert done.returncode == 0, done.stderr
    outer, miller = pm_values(done.stdout)
    assert outer == pytest.approx(min(m for _, m in exact_margins(BAND_HIGH_BINDS)), abs=TOLERANCE_DEG)
    assert miller == pytest.approx(exact_margins(TWO_POLE_45)[0][1], abs=TOLERANCE_DEG)


def test_positive_feedback_near_unity_gives_a_margin_near_zero(run_script, tmp_path):
    """T = -1.01 / (1 + s/p): negative real at DC, crossing 1 just above DC with arg near 172.

    Both its unity crossing (about 8 deg) and its lowest sample (|T| >= 1, positive feedback,
    under 1 deg) give a margin near 0; the smaller binds.
    """
    loop = Loop(-1.01, [TWO_PI * 100])
    (_, at_crossing), = exact_margins(loop)
    pm_exact = min(at_crossing, 180 - abs(loop.phase_deg(1.0)))
    assert at_crossing < 15
    done = run_pm(run_script, tmp_path, loop, BAND_LOW_BINDS)
    assert done.returncode == 0, done.stderr
    assert pm_values(done.stdout)[0] == pytest.approx(pm_exact, abs=TOLERANCE_DEG)


def test_positive_feedback_with_high_gain_fails_the_bar(run_script, tmp_path):
    """T = -1000 / ((1 + s/p1)(1 + s/p2)) latches: the margin at the lowest frequency binds, near 0, not 128 or 180."""
    loop = Loop(-1000, [TWO_PI * 10, TWO_PI * 1e5])
    done = run_pm(run_script, tmp_path, loop, BAND_LOW_BINDS)
    assert done.returncode == 0, done.stderr
    outer = pm_values(done.stdout)[0]
    assert outer == pytest.approx(180 - abs(loop.phase_deg(1.0)), abs=TOLERANCE_DEG)
    assert outer < 10
    assert dict(figures(done.stdout))["fc_outer_hz"] == pytest.approx(1.0)


@pytest.mark.parametrize("gain", [7.9, 8.1], ids=["just_before_180", "just_past_180"])
def test_phase_through_180_at_the_crossing(run_script, tmp_path, gain):
    """T = A / (1 + s/p)^3 with A near 8 crosses 1 where its phase passes -180 deg: the two
    samples around the crossing lie on either side of the wrap, so only an unwrapped phase
    gives the margin near 0 (a wrapped one interpolates to near 0 deg of phase, 180 of margin)."""
    pole = TWO_PI * 1e3
    loop = Loop(gain, [pole, pole, pole])
    (_, pm_exact), = exact_margins(loop)
    assert pm_exact < 2
    done = run_pm(run_script, tmp_path, loop, BAND_LOW_BINDS)
    assert done.returncode == 0, done.stderr
    assert pm_values(done.stdout)[0] == pytest.approx(pm_exact, abs=TOLERANCE_DEG)


def test_reads_signoff_dir(run_script, tmp_path):
    write_loop(tmp_path / "outer.txt", TWO_POLE_52)
    write_loop(tmp_path / "miller.txt", BAND_LOW_BINDS)
    done = run_script("benches/pm.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert len(pm_values(done.stdout)) == 2


def test_defaults_to_the_current_folder(run_script, tmp_path):
    write_loop(tmp_path / "outer.txt", TWO_POLE_52)
    write_loop(tmp_path / "miller.txt", BAND_LOW_BINDS)
    done = run_script("benches/pm.py", cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert len(pm_values(done.stdout)) == 2


def corrupt(path, how):
    """Spoil a good loop file in one way."""
    lines = path.read_text().splitlines(keepends=True)
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "blank_lines_only":
        path.write_text("\n \n")
    elif how == "garbled":
        lines[100] = " 1.0e+03  abc 1.0 \n"
        path.write_text("".join(lines))
    elif how == "too_few_fields":
        lines[100] = " 1.0e+03  1.0 \n"
        path.write_text("".join(lines))
    elif how == "nan":
        lines[100] = lines[100].split()[0] + "  nan 1.0\n"
        path.write_text("".join(lines))
    elif how == "truncated_line":
        path.write_text("".join(lines[:50]) + lines[50][:14])
    elif how == "frequency_out_of_order":
        lines[100], lines[101] = lines[101], lines[100]
        path.write_text("".join(lines))


BAD = ["missing", "empty", "blank_lines_only", "garbled", "too_few_fields", "nan", "truncated_line", "frequency_out_of_order"]


@pytest.mark.parametrize("which", ["outer.txt", "miller.txt"])
@pytest.mark.parametrize("how", BAD)
def test_bad_input_fails_and_prints_no_figure(run_script, tmp_path, how, which):
    write_loop(tmp_path / "outer.txt", TWO_POLE_52)
    write_loop(tmp_path / "miller.txt", BAND_LOW_BINDS)
    corrupt(tmp_path / which, how)
    done = run_script("benches/pm.py", tmp_path / "outer.txt", tmp_path / "miller.txt")
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout
    assert done.stdout.strip() == ""
    assert done.stderr.strip()


@pytest.mark.parametrize("which", ["outer", "miller"])
def test_loop_that_never_crosses_unity_fails(run_script, tmp_path, which):
    never = Loop(0.5, [TWO_PI * 10, TWO_PI * 1e5])
    outer, miller = (never, BAND_LOW_BINDS) if which == "outer" else (TWO_POLE_52, never)
    done = run_pm(run_script, tmp_path, outer, miller)
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout
    assert "never crosses 1" in done.stderr


def test_loop_above_unity_everywhere_fails(run_script, tmp_path):
    """|T| above 1 over the whole sweep: no crossing, undecided."""
    done = run_pm(run_script, tmp_path, Loop(1e6, [TWO_PI * 1e10]), BAND_LOW_BINDS)
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout


def test_wrong_argument_count_fails(run_script, tmp_path):
    write_loop(tmp_path / "outer.txt", TWO_POLE_52)
    done = run_script("benches/pm.py", tmp_path / "outer.txt")
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout
