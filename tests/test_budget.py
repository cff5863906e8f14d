import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from metrolinear import budget
from metrolinear.budget import BudgetError

CASES = Path(__file__).resolve().parent / "cases"
TIME = np.arange(0, 95e-9 + 1e-15, 2.5e-12)


def tone(freq, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * TIME + phase)


# FIT AND INTERCEPT

def test_fit_recovers_odd_and_even_coefficients():
    known = [1e-5, 7e-3, 2e-3, -4.5e-3, 0.8e-3, 4e-3, -1e-3, -2e-3]
    volts = np.arange(-0.604, 0.6041, 0.002)
    amps = np.polynomial.polynomial.polyval(volts, known)
    found, residual = budget.fit_coefficients(volts, amps)
    assert found[:8] == pytest.approx(known, rel=1e-6, abs=1e-12)
    assert found[8:] == pytest.approx([0, 0], abs=1e-9)
    assert residual < 1e-12


def test_fit_needs_the_whole_range():
    volts = np.arange(-0.3, 0.3001, 0.002)
    with pytest.raises(BudgetError):
        budget.fit_coefficients(volts, 7e-3 * volts)


def test_polynomial_intercept_known_value():
    # A^2 = 4/3 |g1/g3| = 1 V^2 into 100 ohm is 1.25 mW.
    g1 = 7e-3
    assert budget.polynomial_iip3_dbm(g1, -4 / 3 * g1) == pytest.approx(10 * math.log10(1.25), abs=1e-9)
    assert budget.polynomial_iip3_dbm(g1, 4 / 3 * g1) == pytest.approx(10 * math.log10(1.25), abs=1e-9)
    assert budget.polynomial_iip3_dbm(g1, -8 / 3 * g1) == pytest.approx(10 * math.log10(1.25) - 10 * math.log10(2), abs=1e-9)


def test_polynomial_intercept_needs_a_cubic():
    with pytest.raises(BudgetError):
        budget.polynomial_iip3_dbm(7e-3, 0.0)


def test_source_amplitude_round_trip():
    assert budget.source_amplitude(-15) == pytest.approx(0.159, abs=5e-4)
    assert budget.source_dbm(budget.source_amplitude(-15)) == pytest.approx(-15)


def test_two_tone_current_agrees_with_the_cubic():
    g1, g3, pin = 7e-3, -4.5e-3, -30.0
    amplitude = budget.source_amplitude(pin)
    drive = tone(2.4e9, amplitude, 0.3) + tone(2.425e9, amplitude, 1.1)
    current = g1 * drive + g3 * drive * drive * drive
    found = budget.current_intercept(TIME, current, pin)
    assert found["worse_dbm"] == pytest.approx(budget.polynomial_iip3_dbm(g1, g3), abs=0.02)


def product_record(low, high):
    return (tone(2.4e9, 1e-3) + tone(2.425e9, 1e-3, 0.7)
            + tone(2.375e9, low, 0.2) + tone(2.45e9, high, 1.3))


@pytest.mark.parametrize("low, high", [(4e-6, 1e-6), (1e-6, 4e-6)])
def test_current_intercept_takes_the_worse_product(low, high):
    found = budget.current_intercept(TIME, product_record(low, high), -15.0)
    assert found["low_dbm"] == pytest.approx(-15 + 10 * math.log10(1e-3 / low), abs=0.01)
    assert found["high_dbm"] == pytest.approx(-15 + 10 * math.log10(1e-3 / high), abs=0.01)
    assert found["worse_dbm"] == pytest.approx(-15 + 10 * math.log10(1e-3 / 4e-6), abs=0.01)


def test_current_intercept_tones_in_either_order():
    record = product_record(3e-6, 1e-6)
    forward = budget.current_intercept(TIME, record, -15.0, tones=(2.4e9, 2.425e9))
    backward = budget.current_intercept(TIME, record, -15.0, tones=(2.425e9, 2.4e9))
    assert forward == backward


# HEADROOM

def headroom_record():
    beat = 25e6
    drive = tone(100e6, 0.08, 0.4) + tone(125e6, 0.08, 1.9)
    output = drive - 0.5 * drive * drive * drive
    return {
        "time": TIME,
        "v(vdd)": np.full_like(TIME, 1.2),
        "v(xdut.ia)": 0.43 + tone(beat, 0.15),
        "v(xdut.ib)": 0.43 + tone(beat, 0.10, 2.0),
        "v(xdut.outp)": 0.75 + tone(beat, 0.12),
        "v(xdut.outn)": 0.75 + tone(beat, 0.08, 1.0),
        "v(vlo)": np.full_like(TIME, 0.87),
        "v(vcm)": 0.66 + tone(beat, 0.002),
        "v(ifp)": 0.54 + output / 2 + tone(2.3e9, 0.02),
        "v(ifn)": 0.54 - output / 2,
        "mpp_vsd": 0.2 + tone(beat, 0.1),
        "mpn_vsd": 0.2 + tone(beat, 0.05, 0.5),
        "quad_a": 1e-3 + tone(beat, 0.9e-3),
        "quad_b": 1e-3 + tone(beat, 0.5e-3, 0.3),
    }


def swapped(record):
    pairs = [("v(xdut.ia)", "v(xdut.ib)"), ("v(xdut.outp)", "v(xdut.outn)"), ("v(ifp)", "v(ifn)"),
             ("mpp_vsd", "mpn_vsd"), ("quad_a", "quad_b")]
    result = dict(record)
    for first, second in pairs:
        result[first], result[second] = record[second], record[first]
    return result


def test_headroom_known_values():
    found = budget.headroom_figures(headroom_record(), 1.2)
    assert found["a_mean_v"] == pytest.approx(0.43, abs=1e-6)
    assert found["a_min_v"] == pytest.approx(0.28, abs=1e-6)
    assert found["out_trough_v"] == pytest.approx(0.63, abs=1e-6)
    assert found["load_drop_v"] == pytest.approx(0.45, abs=1e-6)
    assert found["vlo_below_vdd_v"] == pytest.approx(0.33, abs=1e-9)
    assert found["mp_vsd_min_v"] == pytest.approx(0.1, abs=1e-6)
    assert found["quad_min_ratio"] == pytest.approx(0.1, abs=1e-5)
    assert found["vcm_ripple_mv"] == pytest.approx(2.0, abs=1e-3)


def test_headroom_worst_in_both_orders():
    forward = budget.headroom_figures(headroom_record(), 1.2)
    backward = budget.headroom_figures(swapped(headroom_record()), 1.2)
    for key in ("a_min_v", "a_max_v", "out_trough_v", "if_min_v", "if_max_v", "mp_vsd_min_v", "quad_min_ratio", "mixer_iip3_dbm"):
        assert forward[key] == pytest.approx(backward[key], abs=1e-9), key
    assert forward["if_max_v"] > 0.54 + 0.08 + 0.015


def test_headroom_short_record_fails():
    record = {name: values[TIME < 80e-9] for name, values in headroom_record().items()}
    with pytest.raises((BudgetError, budget.spectrum.WaveformError)):
        budget.headroom_figures(record, 1.2)


# OFFSET

def test_offset_sigma():
    samples = [{"if_offset": value, "core_offset": 10 * value} for value in (1e-3, -1e-3, 2e-3, -2e-3)]
    found = budget.offset_figures(samples)
    sigma = 1e3 * np.std([1e-3, -1e-3, 2e-3, -2e-3], ddof=1)
    assert found["if_sigma_mv"] == pytest.approx(sigma)
    assert found["if_3sigma_mv"] == pytest.approx(3 * sigma)
    assert found["core_sigma_mv"] == pytest.approx(10 * sigma)
    assert found["if_worst_mv"] == pytest.approx(2.0)
    assert budget.offset_figures(samples[::-1]) == pytest.approx(found)


def test_offset_without_spread_fails():
    with pytest.raises(BudgetError):
        budget.offset_figures([{"if_offset": 1e-3, "core_offset": 1e-3}] * 8)


# SWEEP FILE

def write_sweep(path, half=0.302, step=0.001, cut=None):
    rows = [" v-sweep           ia                ib                vcm_node         \n"]
    for value in np.arange(-half, half + step / 2, step):
        rows.append(f" {value: .10e} {2e-3 + 7e-3 * value: .10e} {2e-3 - 7e-3 * value: .10e} {0.66 - value * value: .10e} \n")
    text = "".join(rows)
    path.write_text(text if cut is None else text[:cut])
    return path


def test_sweep_reads_open_circuit_voltage(tmp_path):
    sweep = budget.read_sweep(write_sweep(tmp_path / "sweep.txt"), ["ia", "ib", "vcm_node"])
    assert sweep["volts"][0] == pytest.approx(-0.604)
    slope = np.polyfit(sweep["volts"], sweep["ia"] - sweep["ib"], 1)[0]
    assert slope == pytest.approx(7e-3)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(BudgetError):
        budget.read_sweep(tmp_path / "sweep.txt", ["ia", "ib"])


def test_sweep_cut_mid_line_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt")
    with pytest.raises(BudgetError):
        budget.read_sweep(write_sweep(path, cut=len(path.read_text()) - 30), ["ia", "ib"])


def test_sweep_cut_at_line_end_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt")
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:400]))
    with pytest.raises(BudgetError):
        budget.read_sweep(path, ["ia", "ib"])


def test_sweep_without_column_fails(tmp_path):
    with pytest.raises(BudgetError):
        budget.read_sweep(write_sweep(tmp_path / "sweep.txt"), ["ia", "id"])


# NGSPICE OUTPUT

def test_printed_values():
    text = "Circuit: x\ns_ab = 1.5e-17\nh_ab = 4.0e-01\n"
    assert budget.printed(text, ["s_ab", "h_ab"]) == {"s_ab": 1.5e-17, "h_ab": 0.4}


@pytest.mark.parametrize("text", ["s_ab = 1e-17\n", "s_ab = 1e-17\nh_ab = 1\nh_ab = 2\n", "s_ab = 1\nh_ab = nan\n"])
def test_printed_missing_repeated_or_not_finite_fails(text):
    with pytest.raises(BudgetError):
        budget.printed(text, ["s_ab", "h_ab"])


def test_wiring_places_ammeters_in_every_block():
    text = budget.mixer_wiring(ammeters=True)
    assert text.count("VSUPPLY_") == 4 and text.count("VRETURN_") == 4
    assert "XGM RFP RFN IA IB VCM VPG VDD_XGM VSS_XGM mlm_transconductor" in text
    assert text.rstrip().lower().endswith(".ends mlm_mixer")


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n"
                      ".option seed=1 reltol=1e-4 method=gear\n.temp -40\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "cells.spice",
                   "SIGNOFF_CORNER": "slow_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40"}
    text = budget.Corner(environment).mismatch_header(5).read_text()
    assert text.count("mos_ss_mismatch") == 2
    assert ".option seed=5 reltol" in text and "res_wcs\n" in text


def test_corner_needs_its_environment(tmp_path):
    with pytest.raises(BudgetError):
        budget.Corner({"SIGNOFF_DIR": str(tmp_path)})


# REPORT

@pytest.mark.parametrize("value, text", [(1234.0, "1230"), (0.001234, "0.00123"), (-4.4936, "-4.49"), (999.7, "1000"),
                                         (0.0, "0"), (15.006, "15.0"), (0.0000217, "2.17e-05"),
                                         (0.00099996, "0.00100")])
def test_three_figures(value, text):
    assert budget.three_figures(value) == text


def test_report_renders_the_case(tmp_path):
    other = json.loads((CASES / "budget_small.json").read_text())
    other["corner"] = "slow_cold"
    other["tables"]["gain"]["gc_db"] = 4.4449
    (tmp_path / "slow_cold.json").write_text(json.dumps(other))
    text = budget.report([CASES / "budget_small.json", tmp_path / "slow_cold.json"])
    assert text.startswith("# Error budget\n")
    assert "make budget" in text and "schematic" in text
    assert "| Quantity | tt | slow_cold |" in text
    assert "| Gc at the pins (dB) | 5.08 | 4.44 |" in text
    assert "| g3 (mA/V^3) | -4.49 | -4.49 |" in text
    assert text.count("\n## ") == len(budget.TABLES) + 1


def test_report_missing_key_fails(tmp_path):
    case = json.loads((CASES / "budget_small.json").read_text())
    del case["tables"]["noise"]["nf_dsb_db"]
    (tmp_path / "tt.json").write_text(json.dumps(case))
    with pytest.raises(BudgetError):
        budget.report([tmp_path / "tt.json"])


def test_report_missing_or_cut_file_fails(tmp_path):
    with pytest.raises(BudgetError):
        budget.report([tmp_path / "none.json"])
    text = (CASES / "budget_small.json").read_text()
    (tmp_path / "cut.json").write_text(text[: len(text) // 2])
    with pytest.raises(BudgetError):
        budget.report([tmp_path / "cut.json"])


def test_report_repeated_corner_fails(tmp_path):
    shutil.copy(CASES / "budget_small.json", tmp_path / "again.json")
    with pytest.raises(BudgetError):
        budget.report([CASES / "budget_small.json", tmp_path / "again.json"])
