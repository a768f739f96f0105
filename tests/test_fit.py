"""Known-answer tests of model/fit.py's measurements and fits, and of the compiled model against its equations."""

import math
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, require

sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

TWO_PI = 2 * math.pi
# the driver bench's sweep: 10 points a decade from 10 Hz to 10 MHz
FREQ = 10 * 10 ** (np.arange(61) / 10)
UT = fit.BOLTZMANN * (27 + fit.KELVIN) / fit.CHARGE


def single_pole(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


# gain and pole

@pytest.mark.parametrize("gain, pole", [(-4.26, 1.3e6), (392.0, 25.0), (3.7, 4e5)])
def test_gain_and_pole_of_a_known_stage(gain, pole):
    found_gain, found_pole = fit.gain_and_pole(FREQ, single_pole(FREQ, gain, pole), 100, 1e6)
    assert found_gain == pytest.approx(gain, rel=1e-9)
    assert found_pole == pytest.approx(pole, rel=1e-9)


def test_gain_and_pole_tells_half_the_pole_and_the_sign():
    found_gain, found_pole = fit.gain_and_pole(FREQ, single_pole(FREQ, -4.26, 2e5))
    assert found_gain < 0
    assert found_pole != pytest.approx(1e5, rel=0.1) and found_pole != pytest.approx(4e5, rel=0.1)


def test_gain_and_pole_of_a_zero_raises():
    with pytest.raises(fit.FitError):
        fit.gain_and_pole(FREQ, 2.0 * (1 + 1j * FREQ / 1e4))


def test_gain_and_pole_outside_the_sweep_raises():
    with pytest.raises(fit.FitError):
        fit.gain_and_pole(FREQ, single_pole(FREQ, 2.0, 1e4), 2e7, 1e8)


# resistance and capacitance

def test_conductance_and_capacitance_of_the_gate():
    admittance = 1.035e-3 + 1j * TWO_PI * FREQ * 20.3e-12
    conductance, capacitance = fit.conductance_and_capacitance(FREQ, admittance, 100, 1e6)
    assert conductance == pytest.approx(1.035e-3, rel=1e-9)
    assert capacitance == pytest.approx(20.3e-12, rel=1e-9)


def test_resistance_and_capacitance_from_an_ac_current():
    voltage = 0.5 - 0.2j
    current = voltage * (1 / 27e6 + 1j * TWO_PI * FREQ * 63e-12)
    resistance, capacitance = fit.resistance_and_capacitance(FREQ, voltage, current, 100, 1e6)
    assert resistance == pytest.approx(27e6, rel=1e-6)
    assert capacitance == pytest.approx(63e-12, rel=1e-9)


def test_a_negative_conductance_is_no_resistance():
    current = -1e-6 + 1j * TWO_PI * FREQ * 1e-12
    with pytest.raises(fit.FitError):
        fit.resistance_and_capacitance(FREQ, 1.0, current)


# slopes from DC points

def test_slopes_give_a_known_output_resistance_against_load():
    load = np.array([0.0, 100e-6, 1e-3, 3e-3, 10e-3, 30e-3])
    vout = 1.2 - 0.05 * load
    assert fit.slopes(load, vout) == pytest.approx(np.full(6, -0.05), rel=1e-9)


def test_slopes_of_a_square_law_inside_an_uneven_grid():
    x = np.array([0.4, 0.45, 0.6, 0.65, 0.9, 1.0])
    assert fit.slopes(x, 3 * x * x)[1:-1] == pytest.approx(6 * x[1:-1], rel=1e-9)


@pytest.mark.parametrize("x, y", [([0.0, 2.0, 1.0], [1.0, 2.0, 3.0]), ([0.0, 1.0], [1.0, 2.0]),
                                  ([0.0, 1.0, 2.0], [1.0, 2.0])])
def test_slopes_of_bad_points_raise(x, y):
    with pytest.raises(fit.FitError):
        fit.slopes(x, y)


def test_gate_load_fit_recovers_known_resistors():
    # R1 and R2 far apart, so a swap of the two cannot pass
    p = fit.LAW_START
    vsg = [0.45, 0.5, 0.6, 0.68, 0.78, 0.92]
    conductance = [fit.gate_load(p, 40e3, 1.8e3, 0.02, v, UT)[1] for v in vsg]
    r1, r2, w3 = fit.fit_gate_load(p, vsg, conductance, UT)
    assert r1 == pytest.approx(40e3, rel=0.01)
    assert r2 == pytest.approx(1.8e3, rel=0.01)
    assert w3 == pytest.approx(0.02, rel=0.01)


def test_the_law_fit_recovers_a_known_device():
    true = (1.1e-3, 0.55, 1.3, 0.004, 1.2, 0.5, 2.2, 0.01)
    vsg = np.arange(0.3, 1.3001, 0.01)
    vsd = np.arange(1.3, 3.8001, 0.05) - 1.2
    current = fit.law(true, *np.meshgrid(vsg, vsd), UT)
    found = fit.fit_law(vsg, vsd, current, UT)
    for v_sg, v_sd in ((0.5, 0.4), (0.92, 0.4), (0.92, 2.4), (0.7, 1.2)):
        assert fit.law(found, v_sg, v_sd, UT) == pytest.approx(fit.law(true, v_sg, v_sd, UT), rel=0.01)
        for slope, expected in zip(fit.law_slopes(found, v_sg, v_sd, UT), fit.law_slopes(true, v_sg, v_sd, UT)):
            assert slope == pytest.approx(expected, rel=0.02)


def test_capacitances_against_current():
    current = np.geomspace(2e-5, 0.08, 20)
    cgs = fit.capacitance_law(current, 8e-12, 9e-12, 2e-3)
    cgd = fit.capacitance_law(current, 1.6e-12, 0.6e-12, 2e-3)
    cgs0, cgs1, cgd0, cgd1, icap = fit.fit_capacitances(current, cgs, cgd)
    assert (cgs0, cgs1, cgd0, cgd1, icap) == pytest.approx((8e-12, 9e-12, 1.6e-12, 0.6e-12, 2e-3), rel=1e-3)


# supply paths and noise

def test_supply_path_of_a_known_shape():
    path = {"g": 1.07e-10, "c": 2e-14, "ha": 9e-10, "hb": 0.0, "hc": 0.0, "ta": 3e-4, "tb": 1e-6, "tc": 1e-7}
    admittance = fit.supply_admittance(path, FREQ)
    found = fit.fit_supply_path(FREQ, admittance)
    error = np.abs(fit.supply_admittance(found, FREQ) / admittance - 1)
    assert error.max() < 0.01
    assert found["g"] == pytest.approx(1.07e-10, rel=0.01)


def test_supply_path_with_a_negative_step_keeps_its_sign():
    path = {"g": 2.5e-8, "c": 0.0, "ha": -4e-7, "hb": 0.0, "hc": 0.0, "ta": 8e-7, "tb": 1e-7, "tc": 1e-8}
    admittance = fit.supply_admittance(path, FREQ)
    found = fit.supply_admittance(fit.fit_supply_path(FREQ, admittance), FREQ)
    assert np.abs(found / admittance - 1).max() < 0.01
    assert found[-1].real < 0


def test_noise_of_known_white_and_flicker_parts():
    freq = 10 * 10 ** (np.arange(51) / 10)
    white, flicker = fit.noise_parts(freq, np.sqrt(4e-15 + 2e-11 / freq))
    assert white == pytest.approx(4e-15, rel=1e-6)
    assert flicker == pytest.approx(2e-11, rel=1e-6)


# worst-case pick

@pytest.mark.parametrize("values, expected", [
    ({"1.6 V": -0.4, "3.6 V": 1.2}, ("3.6 V", 1.2)),
    ({"3.6 V": 1.2, "1.6 V": -0.4}, ("3.6 V", 1.2)),
    ({"1.6 V": -2.5, "3.6 V": 0.9}, ("1.6 V", -2.5)),
    ({"3.6 V": 0.9, "1.6 V": -2.5}, ("1.6 V", -2.5)),
])
def test_worst_is_the_largest_magnitude_in_either_order(values, expected):
    assert fit.worst(values) == expected


@pytest.mark.parametrize("values", [{}, {"1.6 V": math.nan, "3.6 V": 0.5}, {"1.6 V": 0.5, "3.6 V": math.inf}])
def test_worst_of_nothing_or_no_number_raises(values):
    with pytest.raises(fit.FitError):
        fit.worst(values)


# missing and garbled results

def test_read_table_of_a_good_file():
    freq, (vector,) = fit.read_table(CASES / "fit_table_good.txt", 1)
    assert freq == pytest.approx([10.0, 12.589254118, 15.848931925])
    assert vector[0] == pytest.approx(389.71203689 - 42.118653572j)


@pytest.mark.parametrize("name", ["fit_table_missing.txt", "fit_table_empty.txt", "fit_table_nan.txt",
                                  "fit_table_text.txt", "fit_table_columns.txt"])
def test_read_table_of_a_bad_file_raises(name):
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / name, 1)


@pytest.mark.parametrize("name", ["fit_table_missing.txt", "fit_table_empty.txt", "fit_table_good.txt"])
def test_read_point_of_a_bad_file_raises(name):
    with pytest.raises(fit.FitError):
        fit.read_point(CASES / name, 1)


def test_a_garbled_echo_raises():
    with pytest.raises(fit.FitError):
        fit.echoed("point 0_1 1.2 2.38 0\npoint 0_2 1.2 Error 0\n", "point")


def test_the_bench_fails_outside_signoff(run_script):
    environ = {name: "" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")}
    done = run_script("model/fit.py", env=environ)
    assert done.returncode != 0
    assert "psrr_20k_delta_db" not in done.stdout


@pytest.mark.parametrize("netlist", ["x1 a b missing_cell", "r1 a 0 1k"])
def test_a_failed_ngspice_run_raises(tmp_path, netlist):
    require("ngspice")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(fit.FitError):
        fit.run_ngspice(tmp_path, "broken", f"* broken\n{netlist}\n.control\nop\nwrdata out.txt v(nowhere)\n.endc\n.end\n")


# the compiled model against its own equations

def cards():
    found = {}
    for line in (CASES / "model_cards_tt.lib").read_text().splitlines():
        if line.startswith(".model"):
            words = line.split()
            found[words[1]] = {key: float(value) for key, value in (word.split("=") for word in words[3:])}
    return found


def test_the_compiled_model_follows_its_equations(osdi, tmp_path, monkeypatch):
    # OpenVAF once dropped terms of a long contribution; this catches any such loss
    monkeypatch.setattr(fit, "OSDI", osdi)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    chosen = {name: card for name, card in cards().items() if card["iload"] == fit.PSRR_LOAD}
    output = fit.run_ngspice(tmp_path, "model", fit.model_deck(chosen, 27))
    fit.check_outputs(output, "model", list(chosen))
    freq, values = fit.read_table(tmp_path / "model_psrr.txt", 2 * len(chosen))
    for i, card in enumerate(chosen.values()):
        simulated = fit.psrr_db(values[2 * i], values[2 * i + 1])
        equations = fit.psrr_db(fit.model_response(card, card["vfit"], fit.PSRR_COUT, freq, UT, "supply"), 1.0)
        # the equations take the output at exactly 1.2 V; far above 80 dB that shows
        assert np.abs(simulated - equations)[simulated < 80].max() < 0.3
        at = np.argmin(np.abs(freq - fit.PSRR_AT))
        assert simulated[at] == pytest.approx(equations[at], abs=0.2)


def test_the_model_regulates_and_takes_a_load_step(osdi, tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    card = cards()["kaudro_3p3v_30ma"]
    deck = "\n".join([
        "* model: DC over VIN and a 0 to 30 mA step", ".temp 27", ".option reltol=1e-4 method=gear",
        fit.card_text("kmodel", card), "vsup vs 0 dc 3.3", "rsup vs vin 0.1", "vr vr 0 0.4", "rref vr vref 1k",
        "n1 vin vout vref 0 kmodel", "cout vout nesr 1u", "resr nesr 0 1u",
        "vil nil 0 dc 30m pwl(0 0 100u 0 101u 30m)", "bload vout 0 i = v(nil)*min(1, max(v(vout), 0)/0.1)",
        ".control", f"pre_osdi {osdi}", "optran 1 1 1 1u 500u 0", "save v(vout)", "dc vsup 1.6 3.6 1",
        "let low_vin = v(vout)[0]", "let high_vin = v(vout)[2]", 'echo "dc 0 $&low_vin $&high_vin"', "tran 0.1u 300u",
        "meas tran low min v(vout) from=100u to=300u", "meas tran last find v(vout) at=299u",
        'echo "step 0 $&low $&last"', ".endc", ".end", ""])
    output = fit.run_ngspice(tmp_path, "step", deck)
    assert fit.echoed(output, "dc")["0"] == pytest.approx([1.2, 1.2], abs=0.005)
    low, last = fit.echoed(output, "step")["0"]
    assert 1.12 < low < 1.195
    assert last == pytest.approx(1.2, abs=0.005)
