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


def corner_environment(folder, netlist_text=None):
    header = folder / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n"
                      ".option seed=1 reltol=1e-4 method=gear\n.temp -40\n")
    netlist = folder / "cells.spice"
    netlist.write_text(budget.schematic_text() if netlist_text is None else netlist_text)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_CORNER": "slow_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40"}


def test_mismatch_header(tmp_path):
    text = budget.Corner(corner_environment(tmp_path)).mismatch_header(5).read_text()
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


# NETLISTS AND PROBED NAMES

def test_schematic_netlist_is_used_for_everything(tmp_path):
    corner = budget.Corner(corner_environment(tmp_path))
    assert corner.netlists == {"block": "schematic", "device": "schematic"}
    assert corner.device_netlist == corner.netlist and not corner.split


def test_extracted_transconductor_moves_the_device_runs_to_ip(tmp_path):
    # Extraction renames devices, as Magic does, so the schematic probes would miss them.
    text = budget.schematic_text().replace("XMNP IA", "M0 IA").replace("XMPP IB", "M1 IB")
    corner = budget.Corner(corner_environment(tmp_path, text))
    assert corner.netlists["block"] == "extracted mlm_transconductor"
    assert corner.netlists["device"].startswith("schematic from ip/")
    assert corner.split and corner.device_netlist.read_text() == budget.schematic_text()


def test_netlist_without_a_cell_fails(tmp_path):
    text = budget.schematic_text()
    start = text.index(".subckt mlm_bias")
    with pytest.raises(BudgetError, match="mlm_bias"):
        budget.Corner(corner_environment(tmp_path, text[:start]))


def test_missing_probed_device_is_named():
    cells = budget.subcircuits(budget.schematic_text() + budget.mixer_text())
    budget.check_names(cells)
    renamed = budget.subcircuits(budget.schematic_text().replace("XMPP IB", "XMPQ IB") + budget.mixer_text())
    with pytest.raises(BudgetError, match="XMPP"):
        budget.check_names(renamed)
    without_core = budget.subcircuits(budget.schematic_text() + budget.mixer_text().replace("XCORE", "XQUAD"))
    with pytest.raises(BudgetError, match="XCORE"):
        budget.check_names(without_core)


def test_device_probe_takes_the_model_from_the_netlist():
    cells = budget.subcircuits(budget.schematic_text())
    assert budget.device_probe(cells, "main_p", "ids") == "@n.xdut.xgm.xmnp.nsg13_lv_nmos[ids]"
    assert budget.device_probe(cells, "branch_n", "vds") == "@n.xdut.xgm.xmpn.nsg13_lv_pmos[vds]"
    assert budget.device_probe(cells, "quad_b2", "ids") == "@n.xdut.xcore.xm4.nsg13_lv_nmos[ids]"
    assert budget.device_probe(cells, "load_p", "ibody") == "@n.xdut.xcore.xr0p.nr1[ibody]"


# GAIN SPLIT

def single_tone_record(gain=2.0):
    pins = tone(2.4e9, 0.02)
    current = 0.018 * pins / 2
    core = tone(100e6, 0.6 * gain * 0.02)
    return {
        "time": TIME, "v(rfp)": 0.6 + pins / 2, "v(rfn)": 0.6 - pins / 2,
        "v(rfp_src)": 0.6 + pins, "v(rfn_src)": 0.6 - pins,
        "tc_a": current, "quad_a": 0.9 * current,
        budget.CORE[0]: 0.9 + core / 2, budget.CORE[1]: 0.9 - core / 2,
        "v(ifp)": 0.5 + core / 3, "v(ifn)": 0.5 - core / 3,
    }


def test_gain_split_takes_r0_from_the_load_current():
    point = {"quad1": 1.1e-3, "quad3": 1.1e-3, "load_p": 1.2e-3, "voutp": 0.9}
    found = budget.gain_figures(single_tone_record(), point, 1.2)
    assert found["r0_ohm"] == pytest.approx(250.0, rel=1e-9)
    assert found["load_ma"] == pytest.approx(1.2)
    assert found["quad_ma"] == pytest.approx(2.2)
    assert found["gm_ms"] == pytest.approx(18.0, rel=1e-3)
    assert found["alpha"] == pytest.approx(0.9, rel=1e-3)
    assert found["abuf"] == pytest.approx(2 / 3, rel=1e-3)
    assert found["gc_db"] == pytest.approx(20 * math.log10(0.8), abs=1e-3)
    assert found["commutation"] == pytest.approx(0.8 / (0.9 * 18e-3 * 250 * 2 / 3), rel=1e-3)


def test_gain_split_needs_a_load_current():
    point = {"quad1": 1.1e-3, "quad3": 1.1e-3, "load_p": -1.2e-3, "voutp": 0.9}
    with pytest.raises(BudgetError, match="XR0P"):
        budget.gain_figures(single_tone_record(), point, 1.2)


def test_device_deletion_touches_one_cell_only():
    text = (".subckt other A B\nXMPP A B VSS VSS sg13_lv_pmos w=1u l=1u\n.ends other\n"
            ".subckt mlm_transconductor RFP RFN IA IB\nXMNP IA RFP VSS VSS sg13_lv_nmos w=1u\n"
            "XMPP IB VPG SP VDD sg13_lv_pmos\n+ w=96u l=0.13u\nXMPN IA VPG SN VDD sg13_lv_pmos w=96u\n.ends mlm_transconductor\n")
    result = budget.without_devices(text, "mlm_transconductor", ["XMPP", "XMPN"])
    cells = budget.subcircuits(result)
    assert [line.split()[0] for line in cells["mlm_transconductor"]["lines"]] == ["XMNP"]
    assert [line.split()[0] for line in cells["other"]["lines"]] == ["XMPP"]
    assert "w=96u" not in result


def test_device_deletion_of_a_missing_device_fails():
    with pytest.raises(BudgetError, match="XMPP"):
        budget.without_devices(".subckt mlm_transconductor A\nXMNP A B C D sg13_lv_nmos\n.ends\n", "mlm_transconductor", ["XMPP"])


def test_core_drive_replaces_the_gates_and_sinks_from_node_a():
    ports = ["RFP", "RFN", "IA", "IB", "VCM", "VPG", "VDD", "VSS"]
    text = budget.core_drive_wiring(ports, (0.66, 0.67), 0.014)
    assert "XGM GATEP GATEN IA IB VCM VPG VDD VSS mlm_transconductor" in text
    assert "VHOLDN GATEN VSS dc 0.670000" in text
    # A rising RFP must pull current out of IA, as MN+ does.
    assert "GDRIVEA IA VSS RFP VCM 0.014" in text and "GDRIVEB IB VSS RFN VCM 0.014" in text
    swapped = budget.core_drive_wiring(["RFN", "RFP", *ports[2:]], (0.66, 0.67), 0.014)
    assert "XGM GATEN GATEP IA IB" in swapped


def test_metered_wiring_keeps_the_transconductor_drains_apart():
    text = budget.metered_wiring()
    assert "XGM RFP RFN IA_GM IB_GM VCM VPG VDD VSS mlm_transconductor" in text
    assert "VMETERA IA IA_GM 0" in text and "XCORE IA IB" in text


# BENCH STIMULUS

@pytest.mark.parametrize("text, value", [("2.4G", 2.4e9), ("100meg", 1e8), ("5k", 5e3), ("1p", 1e-12), ("2.3e+09", 2.3e9),
                                         ("1M", 1e-3), ("-0.5", -0.5), ("20f", 2e-14), ("50", 50.0)])
def test_spice_number(text, value):
    assert budget.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{vrf}", "abc", "", "1..2", "2.4 G"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(BudgetError):
        budget.spice_number(text)


def test_stimulus_comes_from_the_bench_decks():
    two_tone = budget.twotone_stimulus()
    assert two_tone.parameter("pin_dbm") == -15
    assert sorted(budget.sine_frequencies(two_tone.sections["RF"])) == [2.4e9, 2.4e9, 2.425e9, 2.425e9]
    assert two_tone.dut("mlm_core_drive") == "XDUT vdd 0 rfp rfn lop lon ifp ifn vcm vlo mlm_core_drive"
    assert "RRFP rfp_src rfp 50" in two_tone.text("RF")
    assert "ac 0.5" in budget.noise_stimulus().text("RF")
    assert budget.mixing_stimulus().parameter("pin_dbm") == -30
    assert budget.offset_stimulus().text("RF SOURCE AT REST") == "RRFP vcm rfp 50\nRRFN vcm rfn 50"


DECK = """Test deck
.param pin_dbm=-15

* SUPPLY
VDD vdd 0 {vdd}

* LO
* A comment that stays out.
VLOP lop_src vlo sin(0 0.4472 2.3G)

* RF
VRFP1 rfp_src rfp_mid sin(0 0.04 2.4G)
VRFP2 rfp_mid vcm sin(0 0.04 2.425G)

* DUT
XDUT vdd 0 rfp rfn lop lon ifp ifn vcm vlo mlm_mixer

.control
* SUPPLY
tran 5p 95n
.endc
"""


def stimulus_from(tmp_path, text, **options):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return budget.Stimulus(path, ("SUPPLY", "LO", "RF", "DUT"), options.get("pin_dbm", -15.0), (2.4e9, 2.425e9))


def test_stimulus_reads_sections_outside_control(tmp_path):
    stimulus = stimulus_from(tmp_path, DECK)
    assert stimulus.sections["LO"] == ["VLOP lop_src vlo sin(0 0.4472 2.3G)"]
    assert stimulus.text("SUPPLY").splitlines() == [".param pin_dbm=-15", "VDD vdd 0 {vdd}"]


@pytest.mark.parametrize("edit", [
    ("* RF\n", "* RF SOURCE\n"),                      # section missing
    ("* DUT\n", "* LO\nVX a b 1\n\n* DUT\n"),        # section twice
    ("VDD vdd 0 {vdd}\n", ""),                        # section empty
    ("2.3G", "2.4G"),                                 # LO at the wrong frequency
    ("2.425G", "2.45G"),                              # tones the budget does not analyse
    ("pin_dbm=-15", "pin_dbm=-20"),                   # level the tables are not written for
    ("XDUT vdd", "XMIX vdd"),                         # instance the probes do not name
])
def test_garbled_stimulus_fails(tmp_path, edit):
    with pytest.raises(BudgetError):
        stimulus_from(tmp_path, DECK.replace(*edit))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BudgetError):
        budget.Stimulus(tmp_path / "none.sp", ("SUPPLY",))


def test_drain_file_round_trip(tmp_path):
    time = np.array([0, 1e-12, 3e-12, 7e-12, 9e-12])
    path = budget.drain_file(tmp_path / "drains.txt", time, 0.4 + time * 1e9, 0.5 - time * 1e9)
    table = np.loadtxt(path)
    assert table[:, 0] == pytest.approx(time, abs=1e-24)
    assert table[3, 1] == pytest.approx(0.407) and table[3, 2] == pytest.approx(0.493)


@pytest.mark.parametrize("time, first", [
    ([0, 1e-12, 1e-12, 3e-12], [0.4] * 4),            # repeated instant
    ([1e-12, 2e-12, 3e-12, 4e-12], [0.4] * 4),        # does not start at 0
    ([0, 1e-12, 2e-12, 3e-12], [0.4, np.nan, 0.4, 0.4]),
    ([0, 1e-12, 2e-12, 3e-12], [0.4] * 3),            # a value short
    ([0, 1e-12, 2e-12], [0.4] * 3),                   # too short to replay
])
def test_garbled_drain_record_fails(tmp_path, time, first):
    with pytest.raises(BudgetError):
        budget.drain_file(tmp_path / "drains.txt", time, first, [0.5] * len(first))


# INTERCEPT SPLIT

def test_combined_intercept_known_values():
    assert budget.combined_intercept_dbm([7.0]) == pytest.approx(7.0)
    assert budget.combined_intercept_dbm([10.0, 10.0]) == pytest.approx(10 - 10 * math.log10(2))
    assert budget.combined_intercept_dbm([10.0, 10.0, 10.0]) == pytest.approx(10 - 10 * math.log10(3))
    # Amplitudes: 1/A^2 = 1/A1^2 + 1/A2^2 for intercepts of 1 V and 2 V from 100 ohm.
    one, two = budget.source_dbm(1.0), budget.source_dbm(2.0)
    assert budget.combined_intercept_dbm([one, two]) == pytest.approx(budget.source_dbm(1 / math.sqrt(1 + 1 / 4)))


def test_combined_intercept_in_either_order():
    assert budget.combined_intercept_dbm([3.0, 6.0, 20.0]) == pytest.approx(budget.combined_intercept_dbm([20.0, 6.0, 3.0]))
    assert budget.combined_intercept_dbm([3.0, 6.0, 20.0]) < 3.0


@pytest.mark.parametrize("parts", [[], [3.0, math.nan], [3.0, None]])
def test_combined_intercept_without_parts_fails(parts):
    with pytest.raises(BudgetError):
        budget.combined_intercept_dbm(parts)


def cubic_tones(drive, gain, cubic, low=100e6, high=125e6):
    x = tone(low, drive[0], 0.3) + tone(high, drive[1], 1.2)
    return x, gain * x - cubic * x * x * x


def test_referred_intercept_of_a_cubic():
    # A part with y = a x - b x^3 has its own input intercept sqrt(4a / 3b). Driven at twice the level that the
    # chain gives it at -15 dBm, it must still come out at -15 dBm + 20 log(intercept / chain level).
    gain, cubic, level = 0.9, 0.6, 0.02
    own = math.sqrt(4 * gain / (3 * cubic))
    drive = (2 * level, 2 * level)
    _, output = cubic_tones(drive, gain, cubic)
    intercept = budget.spectrum.two_tone_intercept(TIME, output, -15.0, 55e-9, 40e-9)
    found = budget.referred_intercept_dbm(-15.0, intercept, drive, (level, level))
    assert found == pytest.approx(-15 + 20 * math.log10(own / level), abs=0.05)


@pytest.mark.parametrize("low, high", [(10.0, 12.0), (12.0, 10.0)])
def test_referred_intercept_takes_the_worse_product(low, high):
    intercept = budget.spectrum.Intercept(min(low, high), low, high, 1, 1, 1e-3, 1e-3)
    assert budget.referred_intercept_dbm(-15, intercept, (0.1, 0.1), (0.1, 0.1)) == pytest.approx(10.0)
    assert budget.referred_intercept_dbm(-15, intercept, (0.2, 0.1), (0.1, 0.1)) == pytest.approx(min(low + 6.0206, high))


@pytest.mark.parametrize("drive, reference", [((0.1,), (0.1, 0.1)), ((0.1, 0.0), (0.1, 0.1)), ((0.1, 0.1), (0.1, math.nan))])
def test_referred_intercept_needs_two_levels(drive, reference):
    intercept = budget.spectrum.Intercept(10, 10, 10, 1, 1, 1e-3, 1e-3)
    with pytest.raises(BudgetError):
        budget.referred_intercept_dbm(-15, intercept, drive, reference)


def test_side_impedance_of_resistor_and_capacitor():
    resistance, capacitance, freq = 230.0, 90e-15, 100e6
    side = 1 / (1 / resistance + 2j * math.pi * freq * capacitance)
    found = budget.side_impedance(2 * side, freq)
    assert found == pytest.approx((resistance, capacitance))


@pytest.mark.parametrize("differential", [0, 1j * 50, -100 + 0j])
def test_side_impedance_that_is_not_rc_fails(differential):
    with pytest.raises(BudgetError):
        budget.side_impedance(differential)


def two_tone_record(pairs, values, tones, products, phases=(0.3, 1.1)):
    """Record whose differential pairs carry two tones of `values` and products of `products` (low, high)."""
    low, high = tones
    record = {"time": TIME}
    signal = (tone(low, values[0], phases[0]) + tone(high, values[1], phases[1])
              + tone(2 * low - high, products[0], 0.5) + tone(2 * high - low, products[1], 0.9))
    for positive, negative, scale in pairs:
        record[positive] = 0.5 + scale * signal / 2
        record[negative] = 0.5 - scale * signal / 2
    return record


def product_for(iip3_dbm, fundamental, pin=-15.0):
    return fundamental / 10 ** ((iip3_dbm - pin) / 10)


def test_split_figures_known_answer():
    pins = ("v(rfp)", "v(rfn)")
    rf, if_tones = (2.4e9, 2.425e9), (100e6, 125e6)
    pin_side = 0.04

    # Whole mixer and its copy without MP: IF at 0.136 V, so 4.6 dB over 0.08 V of pins.
    whole = two_tone_record([("v(ifp)", "v(ifn)", 1.0)], (0.136, 0.136), if_tones, [product_for(4.0, 0.136)] * 2)
    whole |= two_tone_record([("v(xdut.outp)", "v(xdut.outn)", 1.0)], (0.156, 0.156), if_tones, (0, 0))
    whole |= two_tone_record([pins + (1.0,)], (2 * pin_side, 2 * pin_side), rf, (0, 0))
    without = dict(whole) | two_tone_record([("v(ifp)", "v(ifn)", 1.0)], (0.14, 0.14), if_tones, [product_for(3.5, 0.14)] * 2)

    # Core on the controlled source: 0.143 V out, products of a +5.5 dBm part.
    core = two_tone_record([("v(xdut.outp)", "v(xdut.outn)", 1.0)], (0.143, 0.143), if_tones, [product_for(5.5, 0.143)] * 2)
    core |= two_tone_record([pins + (1.0,)], (2 * pin_side, 2 * pin_side), rf, (0, 0))

    # Buffer driven 1 dB under the core's level: its products read 2 dB lower than at that level, so the
    # +21 dBm that they show on their own comes to +20 dBm once referred.
    drive = 0.143 / 10 ** (1 / 20)
    buffer = two_tone_record([("v(outp)", "v(outn)", 1.0)], (drive, drive), if_tones, (0, 0))
    buffer |= two_tone_record([("v(ifp)", "v(ifn)", 1.0)], (0.87 * drive, 0.87 * drive), if_tones,
                              [product_for(21.0, 0.87 * drive)] * 2)

    stage = {"iip3_dbm": 6.0, "transconductance_ms": 6.5}
    split, gains = budget.split_figures(stage, whole, core, buffer, without, (230.0, 90e-15), 0.014)

    assert split["tc_iip3_dbm"] == 6.0
    assert split["core_iip3_dbm"] == pytest.approx(5.5, abs=0.01)
    assert split["buffer_iip3_dbm"] == pytest.approx(20.0, abs=0.01)
    assert split["whole_iip3_dbm"] == pytest.approx(4.0, abs=0.01)
    assert split["without_iip3_dbm"] == pytest.approx(3.5, abs=0.01)
    assert split["combined_iip3_dbm"] == pytest.approx(budget.combined_intercept_dbm([6.0, 5.5, 20.0]), abs=0.01)
    assert split["combined_error_db"] == pytest.approx(split["combined_iip3_dbm"] - 4.0, abs=0.01)
    assert gains["core_gain_db"] == pytest.approx(20 * math.log10(0.143 / 0.08), abs=0.01)
    assert gains["whole_core_gain_db"] == pytest.approx(20 * math.log10(0.156 / 0.08), abs=0.01)
    assert gains["buffer_gain_db"] == pytest.approx(20 * math.log10(0.87), abs=0.01)
    assert gains["core_transimpedance_ohm"] == pytest.approx(0.143 / (0.014 * 0.08), rel=1e-3)
    assert split["core_oip3_db"] == pytest.approx(5.5 + gains["core_gain_db"], abs=0.01)
    assert split["whole_oip3_db"] == pytest.approx(4.0 + 20 * math.log10(0.136 / 0.08), abs=0.01)
    assert split["tc_output_ma"] == pytest.approx(6.5 * budget.source_amplitude(6.0))


def test_stage_figures_against_the_whole_mixer():
    source = budget.source_amplitude(-15.0)
    record = {"time": TIME, "idiff": product_record(4e-6, 1e-6), "vcm_node": 0.66 + tone(25e6, 3e-4),
              "pins": tone(2.4e9, source / 2 * 0.99)}
    whole = {"time": TIME, "idiff": product_record(2e-6, 1e-6)}
    found = budget.stage_figures(record, whole)
    assert found["iip3_dbm"] == pytest.approx(-15 + 10 * math.log10(1e-3 / 4e-6), abs=0.01)
    assert found["replay_error_db"] == pytest.approx(-10 * math.log10(2), abs=0.01)
    assert found["transconductance_ms"] == pytest.approx(1.0 / source, rel=1e-3)
    assert found["pin_transconductance_ms"] == pytest.approx(2 / 0.99 / source, rel=1e-3)
    assert found["vcm_ripple_mv"] == pytest.approx(0.3, abs=1e-3)


def test_drive_injects_the_short_circuit_current():
    # 7 mS per volt of the source's open-circuit voltage; the ideal termination halves that voltage at the pins.
    gm = budget.drive_transconductance({"short_circuit": 7e-3, "pin_ratio": 0.49})
    assert gm == pytest.approx(14e-3)
    with pytest.raises(BudgetError):
        budget.drive_transconductance({"short_circuit": 0.0, "pin_ratio": 0.49})


def test_stimulus_level_is_set_once():
    stimulus = budget.twotone_stimulus()
    found = stimulus.params_at(-5.0)
    assert [line for line in found if "pin_dbm=" in line.replace(" ", "")] == [".param pin_dbm=-5"]
    assert [line for line in found if "vrf" in line] == [line for line in stimulus.params if "vrf" in line]
    stimulus.params = [".param vrf=0.1"]
    with pytest.raises(BudgetError):
        stimulus.params_at(-5.0)
