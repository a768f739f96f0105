"""Known-answer tests of tools/sweeps.py: the load step's figures, its readers and its records."""

import importlib.util

import numpy as np
import pytest

from conftest import CASES, ROOT, require

spec = importlib.util.spec_from_file_location("sweeps", ROOT / "tools" / "sweeps.py")
sweeps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweeps)

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

STEP_AT = sweeps.STEP_AT


def waveform(points, step=10e-9, end=STEP_AT + sweeps.STEP_HOLD):
    """A densely sampled piecewise-linear VOUT through (time, volts), flat at 1.2 V outside them."""
    times = np.arange(0, end + step / 2, step)
    corners_t = [0.0] + [t for t, _ in points] + [end]
    corners_v = [1.2] + [v for _, v in points] + [points[-1][1]]
    return times, np.interp(times, corners_t, corners_v)


def us(value):
    return STEP_AT + value * 1e-6


# load step figures

def test_a_known_step():
    """30 mV down 2 us after the step, up to 5 mV over 1.2 V at 30 us, back at 50 us: VOUT is below 1.176 V
    from 1.6 us (falling) to 6.8 us (rising at 1.25 mV/us from 1.17 V at 2 us)."""
    times, vout = waveform([(us(0), 1.2), (us(2), 1.17), (us(30), 1.205), (us(50), 1.2)])
    droop, overshoot, settle, status = sweeps.step_figures(times, vout)
    assert droop == pytest.approx(30.0, abs=1e-6)
    assert overshoot == pytest.approx(5.0, abs=1e-6)
    assert settle == pytest.approx(6.8, abs=1e-3)
    assert status == "ok"


def test_a_known_step_from_a_file():
    """tests/cases/sweeps_step_good.txt: step at 10 us, 30 mV down at 11 us, 1.18 V at 15 us, 1.205 V at 20 us."""
    times, (vout,) = sweeps.read_table(CASES / "sweeps_step_good.txt", 1, complex_values=False)
    droop, overshoot, settle, status = sweeps.step_figures(times, vout, step_at=10e-6, window=5e-6)
    assert (droop, overshoot) == pytest.approx((30.0, 5.0), abs=1e-9)
    assert settle == pytest.approx(3.4, abs=1e-9)
    assert status == "ok"


def test_droop_is_measured_from_the_value_before_the_step():
    """Regulating at 1.19 V: a fall to 1.17 V is a 20 mV droop, not 30 mV from 1.2 V."""
    times, vout = waveform([(0.0, 1.19), (us(0), 1.19), (us(2), 1.17), (us(40), 1.19)])
    droop, overshoot, _, _ = sweeps.step_figures(times, vout)
    assert droop == pytest.approx(20.0, abs=1e-6)
    assert overshoot == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.18, 1.17), (1.17, 1.18)], ids=["deeper_last", "deeper_first"])
def test_the_deepest_dip_is_the_droop_in_either_order(first, second):
    times, vout = waveform([(us(0), 1.2), (us(2), first), (us(10), 1.2), (us(12), second), (us(20), 1.2)])
    droop, _, _, _ = sweeps.step_figures(times, vout)
    assert droop == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.203, 1.205), (1.205, 1.203)], ids=["higher_last", "higher_first"])
def test_the_highest_peak_is_the_overshoot_in_either_order(first, second):
    times, vout = waveform([(us(0), 1.2), (us(2), 1.17), (us(10), first), (us(15), 1.2), (us(20), second),
                            (us(25), 1.2)])
    _, overshoot, _, _ = sweeps.step_figures(times, vout)
    assert overshoot == pytest.approx(5.0, abs=1e-6)


def test_overshoot_is_above_the_final_value():
    """Settling at 1.19 V after the step: a peak of 1.195 V is 5 mV of overshoot, though below 1.2 V."""
    times, vout = waveform([(us(0), 1.2), (us(2), 1.17), (us(20), 1.195), (us(40), 1.19)])
    _, overshoot, _, _ = sweeps.step_figures(times, vout)
    assert overshoot == pytest.approx(5.0, abs=1e-6)


def test_settling_counts_the_last_excursion():
    """Out of the band to 1.17 V at 2 us and again to 1.164 V at 22 us, back in at 23 us."""
    times, vout = waveform([(us(0), 1.2), (us(2), 1.17), (us(8), 1.2), (us(20), 1.2), (us(22), 1.164),
                            (us(24), 1.188), (us(30), 1.2)])
    _, _, settle, status = sweeps.step_figures(times, vout)
    assert settle == pytest.approx(23.0, abs=1e-3)
    assert status == "ok"


def test_a_high_excursion_counts_for_settling():
    """Up to 1.23 V at 2 us, held to 4 us, then down at 5 mV/us through 1.224 V at 5.2 us."""
    times, vout = waveform([(us(0), 1.2), (us(2), 1.23), (us(4), 1.23), (us(10), 1.2)])
    _, _, settle, _ = sweeps.step_figures(times, vout)
    assert settle == pytest.approx(5.2, abs=1e-3)


def test_a_step_inside_the_band_settles_at_once():
    times, vout = waveform([(us(0), 1.2), (us(2), 1.19), (us(20), 1.2)])
    droop, _, settle, status = sweeps.step_figures(times, vout)
    assert droop == pytest.approx(10.0, abs=1e-6)
    assert (settle, status) == (0.0, "ok")


def test_a_step_that_never_settles_is_not_ok():
    times, vout = waveform([(us(0), 1.2), (us(2), 1.17), (us(100), 1.172)])
    droop, _, settle, status = sweeps.step_figures(times, vout)
    assert droop == pytest.approx(30.0, abs=1e-6)
    assert status.startswith("not_settled")
    assert settle == sweeps.UNMEASURED


def test_an_output_off_before_the_step_is_not_ok():
    times, vout = waveform([(0.0, 0.0), (us(0), 0.0), (us(2), -0.01), (us(10), 0.0)])
    _, _, settle, status = sweeps.step_figures(times, vout)
    assert status == "not_regulating_before_step"
    assert settle == sweeps.UNMEASURED


@pytest.mark.parametrize("times, vout", [
    ([0.0, 1e-6], [1.2, 1.2]),
    ([0.0, 1e-6, 2e-6], [1.2, 1.2]),
    ([0.0, 2e-6, 1e-6], [1.2, 1.2, 1.2]),
    ([0.0, 1e-6, 2e-6], [1.2, float("nan"), 1.2]),
], ids=["short", "unequal", "time_falls", "nan"])
def test_a_bad_waveform_raises(times, vout):
    with pytest.raises(sweeps.SweepError):
        sweeps.step_figures(times, vout)


def test_a_waveform_that_ends_too_soon_raises():
    times, vout = waveform([(us(0), 1.2), (us(2), 1.17)], end=us(10))
    with pytest.raises(sweeps.SweepError):
        sweeps.step_figures(times, vout)


# worst droop of each corner

def row(corner, droop, status="ok"):
    return {"corner": corner, "cout_f": 1e-6, "esr_ohm": 0.0, "droop_mv": droop, "overshoot_mv": 0.1,
            "settle_us": 1.0, "status": status}


@pytest.mark.parametrize("order", [1, -1], ids=["largest_last", "largest_first"])
def test_worst_droop_in_either_order(order):
    rows = [row("tt", 22.0), row("tt", 27.5), row("ss_cold", 31.0), row("ss_cold", 18.0)][::order]
    found = sweeps.worst_droops(rows)
    assert found["tt"]["droop_mv"] == 27.5
    assert found["ss_cold"]["droop_mv"] == 31.0


def test_worst_droop_skips_failed_rows():
    found = sweeps.worst_droops([row("tt", 22.0), row("tt", 80.0, "not_settled_in_300us")])
    assert found["tt"]["droop_mv"] == 22.0


def test_psrr_between_points_in_log_frequency():
    assert sweeps.psrr_at([1e4, 1e5], [60.0, 40.0], 10 ** 4.5) == pytest.approx(50.0)
    with pytest.raises(sweeps.SweepError):
        sweeps.psrr_at([1e4, 1e5], [60.0, 40.0], 2e5)


# missing and garbled inputs

@pytest.mark.parametrize("name", ["sweeps_step_missing.txt", "sweeps_step_empty.txt", "sweeps_step_text.txt",
                                  "sweeps_step_columns.txt"])
def test_a_bad_waveform_file_raises(name):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_table(CASES / name, 1, complex_values=False)


def test_cards_of_a_good_library():
    cards = sweeps.read_cards(CASES / "model_cards_tt.lib")
    assert set(cards) == {"kaudro_1p6v_30ma", "kaudro_3p3v_0ma", "kaudro_3p3v_30ma"}
    assert cards["kaudro_3p3v_30ma"]["iload"] == pytest.approx(0.03)
    assert cards["kaudro_3p3v_30ma"]["vfit"] == pytest.approx(3.3)


@pytest.mark.parametrize("name", ["sweeps_cards_missing.lib", "sweeps_cards_none.lib", "sweeps_cards_garbled.lib"])
def test_a_bad_library_raises(name):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_cards(CASES / name)


def test_the_model_bench_print():
    found = sweeps.bench_print((CASES / "sweeps_bench_print.txt").read_text())
    assert found == {1.6: (51.75, 52.14), 3.6: (62.99, 63.02)}


def test_a_garbled_model_bench_print_raises():
    text = (CASES / "sweeps_bench_print.txt").read_text().replace("model 62.99 dB", "model Error dB")
    with pytest.raises(sweeps.SweepError):
        sweeps.bench_print(text)


def test_the_locked_corners():
    corners = {corner.name: corner for corner in sweeps.read_corners()}
    assert set(corners) == {"tt", "ss_cold", "ss_hot", "ff_hot"}
    assert (corners["ss_cold"].vdd, corners["ss_cold"].temp) == (1.6, -40.0)


def test_a_bad_limits_file_raises(tmp_path):
    (tmp_path / "limits.toml").write_text("[[corner]]\nname = \"tt\"\n")
    for path in (tmp_path / "limits.toml", tmp_path / "missing.toml"):
        with pytest.raises(sweeps.SweepError):
            sweeps.read_corners(path)


# records

def sample_results():
    tt = sweeps.Result(sweeps.Corner("tt", 3.3, 27.0))
    tt.psrr = [("tt", 0.03, 3.3, 1e-6, f, 60.0 - k) for k, f in enumerate([10.0, 12.589254, 15.848932])]
    tt.loadstep = [row("tt", 25.126330), row("tt", 80.0, "not_settled_in_300us")]
    tt.noise = [("tt", 10.0, 3746.84211), ("tt", 12.589254, 3341.2)]
    tt.restarted = [("psrr", "tt kaudro_3p3v_10ma")]
    cold = sweeps.Result(sweeps.Corner("ss_cold", 1.6, -40.0))
    cold.failures = [("model bench", "ss_cold: signoff sim exited with 1")]
    cold.loadstep = [dict(row("ss_cold", sweeps.UNMEASURED, "model_bench_failed"), overshoot_mv=sweeps.UNMEASURED,
                          settle_us=sweeps.UNMEASURED)]
    return [tt, cold]


def test_records_are_read_by_the_datasheet(tmp_path):
    sweeps.write_records(tmp_path, sample_results(), "24508d6", [], "all")
    for name in datasheet.RECORD_COLUMNS:
        record = datasheet.read_record(tmp_path, name)
        assert (record.commit, record.corner) == ("24508d6", "all")
    steps = datasheet.read_record(tmp_path, "loadstep_model.csv").rows
    assert steps[0] == {"corner": "tt", "cout_f": 1e-6, "esr_ohm": 0.0, "droop_mv": 25.13, "overshoot_mv": 0.1,
                        "settle_us": 1.0, "status": "ok"}
    assert [step["status"] for step in steps] == ["ok", "not_settled_in_300us", "model_bench_failed"]
    assert steps[2]["droop_mv"] == sweeps.UNMEASURED
    psrr = datasheet.read_record(tmp_path, "psrr_model.csv").rows
    assert [point["freq_hz"] for point in psrr] == [10.0, 12.59, 15.85]


def test_records_say_what_failed_and_what_was_restarted(tmp_path):
    sweeps.write_records(tmp_path, sample_results(), "24508d6", [" M model/kaudro.va"], "all")
    psrr = (tmp_path / "psrr_model.csv").read_text()
    noise = (tmp_path / "noise_model.csv").read_text()
    assert "# failed: model bench ss_cold: signoff sim exited with 1" in psrr
    assert "# failed: model bench ss_cold" in noise
    assert "start-up transient instead: tt kaudro_3p3v_10ma" in psrr
    assert "uncommitted changes: M model/kaudro.va" in noise
    for text in (psrr, noise, (tmp_path / "loadstep_model.csv").read_text()):
        assert "view: model" in text and "Verilog-A model" in text


# the decks on the compiled model

def test_a_step_on_the_model(osdi, tmp_path, monkeypatch):
    """The 30 mA card at tt, 3.3 V, 1 uF: the transistors' bench gives about 24 mV."""
    monkeypatch.setattr(sweeps.fit, "OSDI", osdi)
    corner = sweeps.Corner("tt", 3.3, 27.0)
    result = sweeps.Result(corner)
    # only the cards: the case file's other lines are no SPICE
    library = tmp_path / "cards.lib"
    cards = [line for line in (CASES / "model_cards_tt.lib").read_text().splitlines() if line.startswith(".model")]
    library.write_text("\n".join(cards) + "\n")
    sweeps.run_model(tmp_path, lambda start: sweeps.step_deck(corner, library, "kaudro_3p3v_30ma", 1e-6, 0.0, start),
                     [0], result, "load step", "tt")
    times, (vout,) = sweeps.read_table(tmp_path / "step.txt", 1, complex_values=False)
    droop, overshoot, settle, status = sweeps.step_figures(times, vout)
    assert status == "ok"
    assert 15 < droop < 35
    assert 0 <= settle < 50


def test_a_failed_deck_raises(tmp_path):
    require("ngspice")
    with pytest.raises(sweeps.SweepError, match="ngspice failed"):
        sweeps.run_ngspice(tmp_path, "* broken\nx1 a b missing_cell\n.control\nop\n.endc\n.end\n")


def test_step_figures_are_written_to_a_microvolt():
    """2.2e-13 mV and -3e-7 mV of overshoot are the integrator's rounding: both are written as 0."""
    assert [sweeps.step_number(value) for value in (2.22e-13, -3e-7, 25.12633, sweeps.UNMEASURED)] == \
        ["0", "0", "25.13", "-1"]
