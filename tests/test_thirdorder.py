import importlib.util
from pathlib import Path

import numpy as np
import pytest

from metrolinear import spectrum
from metrolinear.thirdorder import ThirdOrderError, g3, groups, null_overdrive

ROOT = Path(__file__).resolve().parent.parent
VOLTS = np.linspace(-0.2, 0.2, 101)


def load_post():
    spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def nested(null=0.2, slope=-40e-3, offsets=np.arange(-0.1, 0.1001, 0.01)):
    """A nested sweep whose g3 falls linearly through zero at the given overdrive."""
    volts, amps, outer, overdrive = [], [], [], []
    for offset in offsets:
        level = 0.2 + offset
        third = slope * (level - null)
        volts.append(VOLTS)
        amps.append(19e-3 * VOLTS + third * VOLTS ** 3 - 0.05 * VOLTS ** 5)
        outer.append(np.full_like(VOLTS, offset))
        overdrive.append(np.full_like(VOLTS, level))
    return [np.concatenate(column) for column in (volts, amps, outer, overdrive)]


# G3

def test_g3_of_a_known_polynomial():
    amps = 19e-3 * VOLTS + 2e-3 * VOLTS ** 2 - 1.5e-3 * VOLTS ** 3 + 0.4e-3 * VOLTS ** 5
    assert g3(VOLTS, amps) == pytest.approx(-1.5e-3, rel=1e-3)


def test_g3_keeps_its_sign():
    assert g3(VOLTS, 19e-3 * VOLTS + 1.5e-3 * VOLTS ** 3) > 0
    assert g3(VOLTS, 19e-3 * VOLTS - 1.5e-3 * VOLTS ** 3) < 0


def test_g3_needs_the_whole_range():
    with pytest.raises(ThirdOrderError):
        g3(VOLTS[20:], (19e-3 * VOLTS)[20:])


# NULL

def test_null_of_a_known_crossing():
    assert null_overdrive(*nested(null=0.213)) == pytest.approx(0.213, abs=1e-4)


def test_null_with_the_outer_sweep_in_either_order():
    rising = null_overdrive(*nested(null=0.187))
    falling = null_overdrive(*nested(null=0.187, offsets=np.arange(0.1, -0.1001, -0.01)))
    assert rising == pytest.approx(falling, abs=1e-9)
    assert rising == pytest.approx(0.187, abs=1e-4)


def test_a_sweep_that_never_crosses_fails():
    with pytest.raises(ThirdOrderError, match="never turns"):
        null_overdrive(*nested(null=0.5))


def test_the_lowest_crossing_is_the_null():
    volts, amps, offsets, overdrives = nested(null=0.18)
    high = overdrives > 0.25
    amps[high] += 60e-3 * VOLTS[np.arange(amps.size) % VOLTS.size][high] ** 3
    assert null_overdrive(volts, amps, offsets, overdrives) == pytest.approx(0.18, abs=1e-4)


def test_a_sweep_that_crosses_the_wrong_way_fails():
    with pytest.raises(ThirdOrderError):
        null_overdrive(*nested(null=0.2, slope=+40e-3))


def test_columns_of_unequal_length_fail():
    volts, amps, offsets, overdrives = nested()
    with pytest.raises(ThirdOrderError, match="length"):
        null_overdrive(volts, amps[:-1], offsets, overdrives)


def test_a_group_without_zero_input_fails():
    volts, amps, offsets, overdrives = nested()
    with pytest.raises(ThirdOrderError, match="zero input"):
        null_overdrive(volts + 1e-3, amps, offsets, overdrives)


def test_groups_split_at_each_outer_step():
    assert [(rows.start, rows.stop) for rows in groups([0, 0, 0, 1, 1, 2])] == [(0, 3), (3, 5), (5, 6)]
    with pytest.raises(ThirdOrderError):
        groups([])


# NESTED RECORDS

def write(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_a_nested_sweep_is_read_only_when_asked(tmp_path):
    path = tmp_path / "nested.txt"
    write(path, ["v-sweep", "i"], [[0.0, 0.1, 0.2, 0.0, 0.1, 0.2], [1, 2, 3, 4, 5, 6]])
    with pytest.raises(spectrum.WaveformError, match="does not increase"):
        spectrum.read_wrdata(path, scale="v-sweep")
    assert list(spectrum.read_wrdata(path, scale="v-sweep", increasing=False)["i"]) == [1, 2, 3, 4, 5, 6]


def test_bench_figures_from_known_sweeps(tmp_path):
    volts, amps, offsets, overdrives = nested(null=0.19)
    write(tmp_path / "transconductor_main.txt", ["v-sweep", "main_only", "offset", "overdrive"],
          [volts / 2, amps, offsets, overdrives])
    whole = 19.2e-3 * VOLTS + 0.3e-3 * VOLTS ** 3
    write(tmp_path / "transconductor_whole.txt", ["v-sweep", "whole"], [VOLTS / 2, whole])
    figures = load_post().transconductor_figures(tmp_path)
    mn = -40e-3 * (0.2 - 0.19)
    assert figures["mn_g3_ma_v3"] == pytest.approx(1e3 * mn, rel=1e-3)
    assert figures["branch_g3_ma_v3"] == pytest.approx(1e3 * (0.3e-3 - mn), rel=1e-3)
    assert figures["mn_null_overdrive_v"] == pytest.approx(0.19, abs=1e-4)
    assert figures["mn_past_null_mv"] == pytest.approx(10.0, abs=0.1)


def test_bench_figures_fail_without_a_sweep(tmp_path):
    write(tmp_path / "transconductor_whole.txt", ["v-sweep", "whole"], [VOLTS / 2, 19e-3 * VOLTS])
    with pytest.raises(spectrum.WaveformError):
        load_post().transconductor_figures(tmp_path)
