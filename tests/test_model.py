import math
import os
from pathlib import Path

import numpy as np
import pytest

from metrolinear import budget, model, spectrum
from metrolinear.model import ModelError

ROOT = Path(__file__).resolve().parent.parent


def write_sweep(path, scale, columns, text_end="\n"):
    names = [scale, *columns]
    table = np.column_stack([columns[names[1]] * 0 + np.arange(len(columns[names[1]])), *columns.values()])
    lines = [" " + " ".join(f"{label:<15s}" for label in names)]
    lines += [" " + " ".join(f"{value:.10e}" for value in row) + " " for row in table]
    Path(path).write_text("\n".join(lines) + text_end)


# TRANSCONDUCTOR

KNOWN = {"g1": 20e-3, "g2": 1e-4, "g3": 9e-3, "g5": 1.2e-3}


def known_current(pins):
    return KNOWN["g1"] * pins + KNOWN["g2"] * pins ** 2 + KNOWN["g3"] * pins ** 3 + KNOWN["g5"] * pins ** 5


def test_transconductor_fit_recovers_a_known_polynomial():
    pins = np.arange(-0.305, 0.3051, 0.0025)
    found = model.transconductor_fit(pins, known_current(pins))
    for label, value in KNOWN.items():
        assert found[label] == pytest.approx(value, rel=1e-6)
    assert found["i_limit"] == pytest.approx(max(abs(known_current(pins))))


def test_transconductor_fit_reads_a_sweep_in_both_orders(tmp_path):
    pins = np.arange(-0.305, 0.3051, 0.0025)
    results = []
    for order in (slice(None), slice(None, None, -1)):
        path = tmp_path / "sweep.txt"
        write_sweep(path, "v-sweep", {"idiff": known_current(pins)[order], "pins": pins[order]})
        sweep = model.sorted_sweep(model.read_table(path, "v-sweep"), "pins", ["idiff"])
        results.append(model.transconductor_fit(sweep["pins"], sweep["idiff"]))
    assert results[0]["g3"] == pytest.approx(KNOWN["g3"], rel=1e-6)
    assert results[1]["g3"] == pytest.approx(results[0]["g3"], rel=1e-9)


def test_transconductor_fit_fails_on_a_short_sweep():
    pins = np.arange(-0.1, 0.1001, 0.0025)
    with pytest.raises(ModelError):
        model.transconductor_fit(pins, known_current(pins))


def test_cut_sweep_file_fails(tmp_path):
    pins = np.arange(-0.305, 0.3051, 0.0025)
    path = tmp_path / "sweep.txt"
    write_sweep(path, "v-sweep", {"idiff": known_current(pins), "pins": pins}, text_end="")
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ModelError):
        model.read_table(path, "v-sweep")


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.read_table(tmp_path / "absent.txt", "v-sweep")


def test_sweep_that_turns_back_fails():
    table = {"v-sweep": np.arange(6.0), "pins": np.array([0.0, 0.1, 0.2, 0.1, 0.3, 0.4]), "idiff": np.zeros(6)}
    with pytest.raises(ModelError):
        model.sorted_sweep(table, "pins", ["idiff"])


def test_sweep_without_its_column_fails():
    with pytest.raises(ModelError):
        model.sorted_sweep({"v-sweep": np.arange(9.0), "pins": np.arange(9.0)}, "pins", ["idiff"])


# COMMUTATION

def test_commutation_fit_recovers_a_known_curve_in_both_orders():
    volts = np.arange(-0.6, 0.6001, 0.005)
    known = (-222.0, 0.26, 10.0, 0.012)
    values = model.commutation_curve(volts, *known)
    for order in (slice(None), slice(None, None, -1)):
        found = model.commutation_fit(volts[order], values[order])
        assert [found[label] for label in ("t_max", "v_switch", "sharpness", "v_offset")] == pytest.approx(known, rel=1e-4, abs=1e-6)


def test_commutation_fit_fails_on_a_cut_sweep():
    volts = np.arange(-0.6, 0.2, 0.005)
    with pytest.raises(ModelError):
        model.commutation_fit(volts, model.commutation_curve(volts, -222.0, 0.26, 10.0, 0.0))


def test_commutation_fit_fails_on_a_curve_it_cannot_follow():
    volts = np.arange(-0.6, 0.6001, 0.005)
    with pytest.raises(ModelError):
        model.commutation_fit(volts, 200 * np.cos(12 * volts) * np.sign(volts))


def test_lo_termination_from_the_pin_ratio():
    source_half = np.arange(0, 0.76, 0.005)
    for resistance in (90.3, 106.9):
        pins = 2 * source_half * resistance / (resistance + model.SOURCE_OHM)
        assert model.lo_termination(source_half, pins) == pytest.approx(resistance, rel=1e-9)


def test_lo_termination_needs_points_near_balance():
    source_half = np.arange(0.1, 0.76, 0.005)
    with pytest.raises(ModelError):
        model.lo_termination(source_half, source_half)


def test_lo_sweep_drives_the_source_halves_without_their_blocking_capacitors():
    words = {line.split()[0].upper(): line.split() for line in model.lo_lines()}
    assert not any(label.startswith("C") for label in words)
    assert (words["RLOP"][2], words["RLON"][2]) == ("lop", "lon")
    assert words["VLOM"][2] == words["RLOP"][1]
    assert words["ELON"][1:5] == [words["RLON"][1], "vlo", words["RLOP"][1], "vlo"]


# INPUT AND OUTPUT

def test_input_fit_recovers_a_termination_with_capacitance():
    conductance, capacitance, gm = 20e-3, 130e-15, 20e-3
    side = conductance + 1j * 2 * math.pi * model.RF_HZ * capacitance
    pins = 1 / (1 + model.SOURCE_OHM * side / 2)
    found = model.input_fit(pins, gm * pins)
    assert found["g_in"] == pytest.approx(conductance, rel=1e-9)
    assert found["c_in"] == pytest.approx(capacitance, rel=1e-9)
    assert found["g1"] == pytest.approx(gm, rel=1e-9)


def cubic_phasors(b3, parameters, first=0.17 * np.exp(0.4j), second=0.15 * np.exp(-1.1j), skew=1.0):
    low, high = model.IF_HZ, model.SECOND_IF_HZ
    products = {}
    for product, drive in ((2 * low - high, first ** 2 * np.conj(second)), (2 * high - low, second ** 2 * np.conj(first))):
        products[product] = -0.75 * b3 * drive * 2 * model.side_impedance(product, parameters)
    products[2 * high - low] *= skew
    return {low: first, high: second, **products}


def test_output_cubic_recovers_a_known_term_and_its_sign():
    parameters = model.design_values() | {"r_out": 222.0, "c_out": 1.36e-12}
    for b3 in (9.5e-4, -4e-4):
        assert model.output_cubic(cubic_phasors(b3, parameters), parameters)["b3"] == pytest.approx(b3, rel=1e-9)


def test_output_cubic_takes_the_worse_product_in_both_orders():
    parameters = model.design_values() | {"r_out": 222.0, "c_out": 1.36e-12}
    high_worse = model.output_cubic(cubic_phasors(1e-3, parameters, skew=2.0), parameters)
    assert high_worse["b3"] == pytest.approx(2e-3, rel=1e-9)
    low_worse = model.output_cubic(cubic_phasors(1e-3, parameters, skew=0.5), parameters)
    assert low_worse["b3"] == pytest.approx(1e-3, rel=1e-9)


def test_output_cubic_fails_without_a_product():
    parameters = model.design_values() | {"r_out": 222.0, "c_out": 1.36e-12}
    phasors = cubic_phasors(1e-3, parameters)
    del phasors[150e6]
    with pytest.raises(ModelError):
        model.output_cubic(phasors, parameters)


# COMPRESSION

def cubic_gains(levels, a3=-0.1, source_ohm=100.0):
    amplitude = np.sqrt(8 * source_ohm * 1e-3 * 10 ** (np.asarray(levels) / 10))
    return 20 * np.log10(np.abs(1 + 0.75 * a3 * amplitude ** 2))


def test_compression_point_of_a_known_cubic_in_both_orders():
    # 1 + 3/4 a3 A^2 = 10^(-1/20) gives A^2 = 1.4499, which is 2.59 dBm from 100 ohm.
    expected = 10 * math.log10((1 - 10 ** (-1 / 20)) / 0.075 / 0.8)
    levels = np.arange(-30.0, 11.0, 0.5)
    gains = cubic_gains(levels)
    assert model.compression_point(levels, gains) == pytest.approx(expected, abs=0.02)
    assert model.compression_point(levels[::-1], gains[::-1]) == pytest.approx(expected, abs=0.02)


def test_compression_point_fails_when_the_gain_never_falls():
    levels = np.arange(-30.0, -10.0, 2.0)
    with pytest.raises(ModelError):
        model.compression_point(levels, cubic_gains(levels))


# MODEL SOURCE

def test_design_values_read_the_coupling_network():
    design = model.design_values()
    assert design["c_couple"] == pytest.approx(1.95e-12)
    assert design["r_gate"] == pytest.approx(4.2e3)
    assert design["gm_follower"] == pytest.approx(11.5e-3)


def test_verilog_numbers_keep_milli_and_mega_apart():
    assert model.verilog_number("11.5m") == pytest.approx(11.5e-3)
    assert model.verilog_number("2M") == pytest.approx(2e6)
    with pytest.raises(ModelError):
        model.verilog_number("1.95 pF")


def test_model_card_refuses_an_unknown_or_missing_value():
    design = model.design_values()
    with pytest.raises(ModelError):
        model.model_card({"gm": 1e-3}, design)
    with pytest.raises(ModelError):
        model.model_card({"g1": math.nan}, design)


# MODEL IN NGSPICE

def test_model_intercept_follows_its_cubic(tmp_path):
    # Only g3 is nonlinear, so the tones and products are those of g1 v + g3 v^3 at the pins, which sit
    # at half the source voltage with 20 mS per side and no input capacitance. The capacitors are made negligible, so the
    # products and the tones see the same gain.
    model.check_osdi()
    gm, g3 = 20e-3, -50e-3
    parameters = {"g1": gm, "g3": g3, "g_in": 20e-3, "c_in": 0.0, "t_max": -222.0, "r_out": 222.0,
                  "c_out": 0.0, "i_limit": 1.0, "v_fit": 1.0, "c_wire": 0.0, "c_couple": 1e-6, "c_gate": 0.0,
                  "c_follower": 0.0}
    card = model.model_card(parameters, model.design_values())
    os.environ.setdefault("HOME", str(tmp_path))
    record = model.run_model(tmp_path, "intercept", budget.twotone_stimulus(), card, 1.2, model.TWO_TONE_DBM)
    intercept = spectrum.two_tone_intercept(record["time"], spectrum.differential(record, *spectrum.IF_PAIR),
                                            model.TWO_TONE_DBM, model.START, model.LENGTH)
    pins = budget.source_amplitude(model.TWO_TONE_DBM) / 2
    fundamental, product = gm * pins + 9 / 4 * g3 * pins ** 3, 3 / 4 * abs(g3) * pins ** 3
    expected = model.TWO_TONE_DBM + 10 * math.log10(abs(fundamental) / product)
    assert intercept.iip3_dbm == pytest.approx(expected, abs=0.05)
