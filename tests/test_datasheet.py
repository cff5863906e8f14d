import math
from pathlib import Path

import numpy as np
import pytest

from metrolinear import budget, datasheet, spectrum
from metrolinear.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases"
VALUES = CASES / "datasheet_values.csv"
TIME = np.arange(0, 95e-9 + 1e-15, 2.5e-12)
START, LENGTH = 55e-9, 40e-9


# VALUES

def cells(rows):
    return {name: [datasheet.corner_text(row["corners"].get(corner, [])) for corner in datasheet.CORNERS]
            for name, row in rows.items()}


def test_values_land_in_their_rows_and_corners():
    rows = datasheet.read_values(VALUES)
    assert sorted(rows) == ["conv_gain", "conv_gain_mismatch", "function_tt", "if_offset", "model_iip3"]
    assert [value for value, _ in rows["conv_gain"]["corners"]["slow_cold"]] == [6.81]
    assert rows["conv_gain"]["unit"] == "dB"
    assert sorted(rows["model_iip3"]["corners"]) == ["fast_hot", "slow_cold", "tt"]
    assert list(rows["function_tt"]["corners"]) == ["tt"]
    assert cells(rows) == {
        "function_tt": ["6.25", "", ""],
        "conv_gain": ["6.25", "6.81", "5.78"],
        "if_offset": ["-1.20 to 1.60 (3sigma of 24 samples)", "", ""],
        "conv_gain_mismatch": ["5.60 to 6.89 (3 samples)", "", ""],
        "model_iip3": ["5.55", "4.90", "6.10"],
    }


def test_values_in_either_order_give_the_same_table(tmp_path):
    lines = VALUES.read_text().splitlines()
    reversed_file = tmp_path / "values.csv"
    reversed_file.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert cells(datasheet.read_values(reversed_file)) == cells(datasheet.read_values(VALUES))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit\nconv_gain,tt,6.25,dB\n",
    "row,where,value,unit,netlist\nconv_gain,tt,six,dB,schematic\n",
    "row,where,value,unit,netlist\nconv_gain,tt,6.25,dB,schematic,extra\n",
    "row,where,value,unit,netlist\nconv_gain,tt,nan,dB,schematic\n",
    "row,where,value,unit,netlist\nconv_gain,tt,6.25,dB,schematic\nconv_gain,slow_cold,6.81,dBm,schematic\n",
    "row,where,value,unit,netlist\nconv_gain,,6.25,dB,schematic\n",
])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_cut_values_file_fails(tmp_path):
    text = VALUES.read_text()
    path = tmp_path / "values.csv"
    path.write_text(text[: text.index("6.81") + 1])
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_spec_table_puts_each_value_under_its_row_and_corner(tmp_path):
    config = datasheet.configuration()
    assert [corner["name"] for corner in config["corners"]] == list(datasheet.CORNERS)
    statuses = {row.get("about") or row["name"]: {"limit": "", "status": "met"} for row in config["rows"]}
    sources = {"mixing": "extracted core", "offset": "extracted core", "model": "extracted core"}
    pending = [("mixer:spec:model_*", "the model is not judged yet")]
    lines, rows = datasheet.spec_rows(config, datasheet.read_values(VALUES), statuses, sources, datasheet.CORNERS, pending)
    table = {line[0]: line for line in lines}
    assert table["`conv_gain`"][1:6] == ["at least 4", "dB", "6.25", "6.81", "5.78"]
    assert table["`function_tt`"][3:6] == ["6.25", "", ""]
    assert table["`model_iip3`"][3:] == ["5.55", "4.90", "6.10", "model (fitted on the extracted core)", "met, pending"]
    assert table["`conv_gain_mismatch`"][6:] == ["extracted core", "met"]

    stray = tmp_path / "values.csv"
    stray.write_text(VALUES.read_text() + "no_such_row,tt,1.0,dB,schematic\n")
    with pytest.raises(DatasheetError):
        datasheet.spec_rows(config, datasheet.read_values(stray), statuses, sources, datasheet.CORNERS)


# SIGNOFF TABLE

def test_table_rows_keep_an_escaped_pipe():
    found = datasheet.read_table(CASES / "datasheet_table.md")
    assert found["gain | with a pipe"] == {"limit": "at least 10", "status": "missed on the schematic (stretch)"}
    assert len(found) == 2


def test_table_without_its_header_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("\n".join((CASES / "datasheet_table.md").read_text().splitlines()[2:]) + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_table(path)


# PROVENANCE

def test_netlist_source_tells_schematic_from_extracted(tmp_path):
    schematic = budget.subcircuits(budget.schematic_text(), "ip/")
    plain = tmp_path / "plain"
    plain.mkdir()
    (plain / "cells.spice").write_text(budget.schematic_text())
    assert datasheet.netlist_of(plain, schematic) == []

    drawn = tmp_path / "drawn"
    drawn.mkdir()
    text = budget.schematic_text()
    for cell in ("mlm_transconductor", "mlm_multiplier"):
        text = text.replace(f".ends {cell}", f"C_EXTRA{cell} VDD VSS 1f\n.ends {cell}", 1)
    (drawn / "cells.spice").write_text(text)
    extracted = datasheet.netlist_of(drawn, schematic)
    assert extracted == ["mlm_multiplier", "mlm_transconductor"]
    assert datasheet.source_label(extracted) == "extracted core"


def test_netlist_without_a_cell_fails(tmp_path):
    schematic = budget.subcircuits(budget.schematic_text(), "ip/")
    (tmp_path / "cells.spice").write_text((budget.ROOT / "ip" / "bias.spice").read_text())
    with pytest.raises(DatasheetError):
        datasheet.netlist_of(tmp_path, schematic)


# STIMULUS

def test_retuned_moves_only_the_named_tone():
    lines = ["VLOP lop_src vlo sin(0 0.4472 2.3G)", "VRFP rfp_src vcm sin(0 {vrf} 2.4G)", "RLOP lop_src lop 50"]
    moved = datasheet.retuned(lines, 2.3e9, 2.1e9)
    assert budget.sine_frequencies(moved) == [2.1e9, 2.4e9]
    assert moved[2] == lines[2]


def test_retuned_without_the_tone_fails():
    with pytest.raises(DatasheetError):
        datasheet.retuned(["VRFP rfp_src vcm sin(0 {vrf} 2.4G)"], 2.3e9, 2.1e9)


# INTERCEPT LINES

def cubic_tones(pin_dbm, g1, g3):
    amplitude = budget.source_amplitude(pin_dbm)
    drive = amplitude * (np.cos(2 * np.pi * 100e6 * TIME + 0.4) + np.cos(2 * np.pi * 125e6 * TIME + 1.3))
    output = g1 * drive + g3 * drive ** 3
    return spectrum.two_tone_intercept(TIME, output, pin_dbm, START, LENGTH)


@pytest.mark.parametrize("g3", [-2e-3, 2e-3])
def test_intercept_lines_meet_at_the_known_intercept(g3):
    g1, pin = 20e-3, -30.0
    known = budget.polynomial_iip3_dbm(g1, g3)
    found = cubic_tones(pin, g1, g3)
    fundamental, product = datasheet.decibels(found.fundamental_low), datasheet.decibels(found.product_low)
    first, third, (meet, output) = datasheet.intercept_lines(pin, fundamental, product, [pin, pin + 10])
    assert meet == pytest.approx(known, abs=0.02)
    assert first[1] - first[0] == pytest.approx(10)
    assert third[1] - third[0] == pytest.approx(30)

    first, third, _ = datasheet.intercept_lines(pin, fundamental, product, [meet])
    assert first[0] == pytest.approx(output) and third[0] == pytest.approx(output)

    # A factor of 2 in g3 moves the intercept by 3 dB.
    doubled = cubic_tones(pin, g1, 2 * g3)
    _, _, (moved, _) = datasheet.intercept_lines(pin, datasheet.decibels(doubled.fundamental_low),
                                                 datasheet.decibels(doubled.product_low), [pin])
    assert moved == pytest.approx(known - 10 * math.log10(2), abs=0.02)


def test_intercept_needs_a_product():
    with pytest.raises(DatasheetError):
        datasheet.decibels(0.0)
    with pytest.raises(DatasheetError):
        datasheet.intercept_lines(-15.0, -20.0, math.nan, [-15.0])


def test_worse_side_follows_the_lower_intercept():
    two_tone = {"iip3_low_dbm": [6.0, 7.5], "iip3_high_dbm": [7.0, 6.5]}
    assert datasheet.worse_side(two_tone, 0) == "low"
    assert datasheet.worse_side(two_tone, 1) == "high"


# FIGURES

def test_two_tone_figure_is_a_small_png(tmp_path):
    g1, g3 = 20e-3, -2e-3

    def sweep(levels):
        return datasheet.joined([datasheet.tones(cubic_tones(level, g1, g3)) for level in levels]) | {"pin_dbm": list(levels)}

    curves = {"two_tone": sweep(datasheet.TONE_DBM)}
    path = datasheet.two_tone_figure(curves, sweep(datasheet.MODEL_DBM), tmp_path / "two_tone.png", "synthetic cubic")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 60_000
