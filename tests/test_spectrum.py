import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from metrolinear import spectrum
from metrolinear.spectrum import WaveformError

ROOT = Path(__file__).resolve().parent.parent
START, LENGTH = 50e-9, 40e-9
LO_HZ = 2.3e9


# HELPERS

def uneven_time(stop=100e-9, shortest=2e-12, longest=20e-12, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(2 * stop / shortest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tone(time, freq, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * time + phase)


def write_wrdata(path, time, columns):
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    with open(path, "w") as file:
        file.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in table:
            file.write(" " + " ".join(f"{value:.8e}" for value in row) + " \n")


def pair(middle, difference):
    return middle + difference / 2, middle - difference / 2


def mixer_record(time, if_amplitude=0.16, rf_amplitude=0.08, cm_slope=0.0):
    middle = 0.6 + cm_slope * time + tone(time, LO_HZ, 0.01)
    ifp, ifn = pair(middle, tone(time, 100e6, if_amplitude, 0.4) + tone(time, 2 * LO_HZ, 0.005))
    rfp, rfn = pair(0.5 + tone(time, LO_HZ, 0.02), tone(time, 2.4e9, rf_amplitude, 1.1))
    return {"time": time, "v(ifp)": ifp, "v(ifn)": ifn, "v(rfp)": rfp, "v(rfn)": rfn}


def cubic_output(time, amplitude, linear, cubic):
    drive = tone(time, 100e6, amplitude, 0.3) + tone(time, 125e6, amplitude, 1.7)
    return linear * drive + cubic * drive ** 3


# TONE AMPLITUDE

def test_known_amplitude_inside_window_only():
    time = uneven_time()
    inside = (time >= 45e-9) & (time <= 95e-9)
    strength = np.where(inside, 0.05, 0.15)
    common = tone(time, 100e6, 0.07, 2.0)
    ifp, ifn = pair(0.6 + common, strength * np.cos(2 * np.pi * 100e6 * time + 0.5) + tone(time, 125e6, 0.3))
    output = spectrum.differential({"a": ifp, "b": ifn}, "a", "b")
    assert spectrum.tone_amplitude(time, output, 100e6, START, LENGTH) == pytest.approx(0.05, rel=2e-4)


def test_uneven_steps_at_rf():
    time = uneven_time(shortest=0.1e-12, longest=20e-12, seed=3)
    values = tone(time, 2.4e9, 0.08, 0.7) + tone(time, LO_HZ, 0.3) + tone(time, 2.425e9, 0.05)
    assert spectrum.tone_amplitude(time, values, 2.4e9, START, LENGTH) == pytest.approx(0.08, rel=1e-3)


def test_phasor_keeps_amplitude_and_phase_from_the_window_start():
    time = uneven_time()
    values = tone(time - START, 100e6, 0.04, 0.9) + tone(time - START, 125e6, 0.02, -2.5)
    for freq, amplitude, phase in ((100e6, 0.04, 0.9), (125e6, 0.02, -2.5)):
        found = spectrum.tone_phasor(time, values, freq, START, LENGTH)
        assert abs(found) == pytest.approx(amplitude, rel=2e-4)
        assert np.angle(found) == pytest.approx(phase, abs=1e-3)
    negative = spectrum.tone_phasor(time, -values, 100e6, START, LENGTH)
    assert np.angle(negative) == pytest.approx(0.9 - math.pi, abs=1e-3)


def test_conversion_gain():
    record = mixer_record(uneven_time())
    assert spectrum.conversion_gain_db(record, START, LENGTH) == pytest.approx(20 * math.log10(2), abs=0.01)


def test_conversion_gain_over_whole_if_periods():
    record = mixer_record(uneven_time())
    gain = spectrum.conversion_gain_db(record, 30e-9, 20e-9, base=100e6)
    assert gain == pytest.approx(20 * math.log10(2), abs=0.01)
    with pytest.raises(WaveformError, match="whole number"):
        spectrum.conversion_gain_db(record, 30e-9, 20e-9)


def test_window_must_be_whole_base_periods():
    time = uneven_time()
    with pytest.raises(WaveformError, match="whole number"):
        spectrum.tone_amplitude(time, tone(time, 100e6, 0.1), 100e6, START, 30e-9)
    with pytest.raises(WaveformError, match="multiple"):
        spectrum.tone_amplitude(time, tone(time, 110e6, 0.1), 110e6, START, LENGTH)


# INTERCEPT

@pytest.mark.parametrize("tones", [(100e6, 125e6), (125e6, 100e6)])
def test_cubic_intercept(tones):
    linear, cubic, amplitude, pin_dbm = 2.0, -0.8, 0.05, -15.0
    time = uneven_time()
    exact = pin_dbm + 20 * math.log10(math.sqrt(4 / 3 * abs(linear / cubic)) / amplitude)

    result = spectrum.two_tone_intercept(time, cubic_output(time, amplitude, linear, cubic), pin_dbm, START, LENGTH, tones)

    assert result.iip3_dbm == pytest.approx(exact, abs=0.1)
    assert result.low_dbm == pytest.approx(result.high_dbm, abs=0.01)
    assert result.product_low == pytest.approx(0.75 * abs(cubic) * amplitude ** 3, rel=1e-3)


@pytest.mark.parametrize("tones", [(100e6, 125e6), (125e6, 100e6)])
@pytest.mark.parametrize("products", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_worse_product_is_taken(tones, products):
    time = uneven_time()
    values = tone(time, 100e6, 0.1) + tone(time, 125e6, 0.2, 1.0)
    values += tone(time, 75e6, products[0], 0.2) + tone(time, 150e6, products[1], 2.5)

    result = spectrum.two_tone_intercept(time, values, -15.0, START, LENGTH, tones)

    low = -15 + 10 * math.log10(0.1 / products[0])
    high = -15 + 10 * math.log10(0.2 / products[1])
    assert result.low_dbm == pytest.approx(low, abs=0.01)
    assert result.high_dbm == pytest.approx(high, abs=0.01)
    assert result.iip3_dbm == pytest.approx(min(low, high), abs=0.01)


def test_intercept_needs_a_product():
    with pytest.raises(WaveformError):
        spectrum.intercept_dbm(-15.0, 0.1, 0.0)


# COMMON MODE

def test_common_mode_drift():
    record = mixer_record(uneven_time(), cm_slope=1e-3 / 10e-9)
    assert spectrum.common_mode_drift_mv(record, START, LENGTH) == pytest.approx(3.0, abs=0.01)


def beat_record(time, cm_slope):
    record = mixer_record(time, cm_slope=cm_slope)
    beat = tone(time, 25e6, 0.015, 0.8) + tone(time, 50e6, 0.002, -1.3) + tone(time, 75e6, 0.001, 2.2)
    beat += tone(time, 125e6, 0.001, 0.4) + tone(time, 225e6, 0.001, -2.0)
    return record | {"v(ifp)": record["v(ifp)"] + beat, "v(ifn)": record["v(ifn)"] + beat}


@pytest.mark.parametrize("drift_mv", [3.0, -1.5, 0.0])
def test_common_mode_drift_under_a_beat(drift_mv):
    record = beat_record(uneven_time(), cm_slope=drift_mv * 1e-3 / 30e-9)
    found = spectrum.common_mode_drift_mv(record, START, LENGTH, beat=25e6)
    assert found == pytest.approx(drift_mv, abs=0.05)
    assert abs(spectrum.common_mode_drift_mv(record, START, LENGTH) - drift_mv) > 5


def test_common_mode_drift_needs_the_whole_window():
    time = uneven_time(stop=80e-9)
    with pytest.raises(WaveformError, match="window"):
        spectrum.common_mode_drift_mv(beat_record(time, 0.0), START, LENGTH, beat=25e6)
    record = beat_record(uneven_time(), 0.0)
    del record["v(ifn)"]
    with pytest.raises(WaveformError, match="v\\(ifn\\)"):
        spectrum.common_mode_drift_mv(record, START, LENGTH, beat=25e6)


def test_beat_above_the_grid():
    with pytest.raises(WaveformError, match="harmonics"):
        spectrum.common_mode_drift_mv(beat_record(uneven_time(), 0.0), START, LENGTH, beat=5e9)


# READING

def test_round_trip(tmp_path):
    time = uneven_time()
    record = mixer_record(time)
    path = tmp_path / "mixing.txt"
    write_wrdata(path, time, {name: values for name, values in record.items() if name != "time"})
    loaded = spectrum.read_wrdata(path)
    assert list(loaded) == ["time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"]
    assert np.allclose(loaded["v(ifp)"], record["v(ifp)"], rtol=1e-8)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        spectrum.read_wrdata(tmp_path / "mixing.txt")


def test_missing_column():
    record = mixer_record(uneven_time())
    del record["v(rfn)"]
    with pytest.raises(WaveformError, match="v\\(rfn\\)"):
        spectrum.conversion_gain_db(record, START, LENGTH)


def test_truncated_waveform(tmp_path):
    time = uneven_time(stop=70e-9)
    record = mixer_record(time)
    path = tmp_path / "mixing.txt"
    write_wrdata(path, time, {name: values for name, values in record.items() if name != "time"})
    with pytest.raises(WaveformError, match="window"):
        spectrum.conversion_gain_db(spectrum.read_wrdata(path), START, LENGTH)


def test_record_starting_late():
    time = uneven_time() + 20e-9
    with pytest.raises(WaveformError, match="window"):
        spectrum.tone_amplitude(time, tone(time, 100e6, 0.1), 100e6, 10e-9, LENGTH)


@pytest.mark.parametrize("text", [
    "",
    " time v(ifp)\n",
    " 0 1\n 1e-9 1\n 2e-9 1\n 3e-9 1\n 4e-9 1\n",
    " time v(ifp)\n 0 1\n 1e-9 1\n",
    " time v(ifp)\n 0 1\n 1e-9 1\n 2e-9 1\n 3e-9\n",
    " time v(ifp)\n 0 1\n 1e-9 1\n 2e-9 x\n 3e-9 1\n",
    " time v(ifp)\n 0 1\n 2e-9 1\n 2e-9 1\n 3e-9 1\n",
    " time v(ifp)\n 0 1\n 1e-9 nan\n 2e-9 1\n 3e-9 1\n",
    " time v(ifp)\n 0 1\n 1e-9 1\n 2e-9 1\n 3e-9 1\n 4e-9 0.9",
])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "mixing.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        spectrum.read_wrdata(path)


# POST SCRIPT

def run_post(folder, *arguments, temperature="27"):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    environment.pop("SIGNOFF_TEMP", None)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    return subprocess.run([sys.executable, "benches/post.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_post_mixing(tmp_path):
    time = uneven_time()
    record = mixer_record(time, cm_slope=1e-3 / 10e-9)
    write_wrdata(tmp_path / "mixing.txt", time, {name: values for name, values in record.items() if name != "time"})
    result = run_post(tmp_path, "mixing")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["gain_db"] == pytest.approx(6.02, abs=0.01)
    assert printed["if_cm_drift_mv"] == pytest.approx(3.0, abs=0.01)


def test_post_twotone(tmp_path):
    time = uneven_time()
    output = cubic_output(time, 0.05, 2.0, -0.8)
    ifp, ifn = pair(0.6, output)
    write_wrdata(tmp_path / "twotone.txt", time, {"v(ifp)": ifp, "v(ifn)": ifn, "v(rfp)": ifp, "v(rfn)": ifn})
    write_headroom(tmp_path / "headroom.txt", time)
    result = run_post(tmp_path, "twotone", "--pin-dbm", "-15")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "fund_db", "if_cm_drift_mv",
                             "mn_margin_mv", "mp_saturation_mv"]
    assert printed["iip3_dbm"] == pytest.approx(-15 + 20 * math.log10(math.sqrt(4 / 3 * 2.5) / 0.05), abs=0.1)
    assert printed["fund_db"] == pytest.approx(20 * math.log10(0.1), abs=0.05)


def test_post_twotone_drift_under_a_beat(tmp_path):
    time = uneven_time()
    middle = 0.6 + 2e-3 / 30e-9 * time + tone(time, 25e6, 0.015, 0.8) + tone(time, 50e6, 0.002)
    ifp, ifn = pair(middle, cubic_output(time, 0.05, 2.0, -0.8))
    write_wrdata(tmp_path / "twotone.txt", time, {"v(ifp)": ifp, "v(ifn)": ifn, "v(rfp)": ifp, "v(rfn)": ifn})
    write_headroom(tmp_path / "headroom.txt", time)
    result = run_post(tmp_path, "twotone", "--pin-dbm", "-15")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["if_cm_drift_mv"] == pytest.approx(2.0, abs=0.05)


def test_post_twotone_fails_on_truncated_record(tmp_path):
    time = uneven_time(stop=80e-9)
    ifp, ifn = pair(0.6 + tone(time, 25e6, 0.015), cubic_output(time, 0.05, 2.0, -0.8))
    write_wrdata(tmp_path / "twotone.txt", time, {"v(ifp)": ifp, "v(ifn)": ifn, "v(rfp)": ifp, "v(rfn)": ifn})
    write_headroom(tmp_path / "headroom.txt", time)
    result = run_post(tmp_path, "twotone", "--pin-dbm", "-15")
    assert result.returncode != 0
    assert "window" in result.stderr


def write_headroom(path, time):
    dip = 0.05 * np.exp(-((time - 70e-9) / 0.2e-9) ** 2)
    write_wrdata(path, time, {
        "mpp_vsd": 0.25 + 0.01 * np.sin(2 * np.pi * 4.6e9 * time),
        "mpn_vsd": 0.2 - dip,
        "mnp_margin": 0.04 - dip,
        "mnn_margin": 0.06 + 0 * time,
    })


def test_post_twotone_headroom(tmp_path):
    time = uneven_time()
    ifp, ifn = pair(0.6, cubic_output(time, 0.05, 2.0, -0.8))
    write_wrdata(tmp_path / "twotone.txt", time, {"v(ifp)": ifp, "v(ifn)": ifn, "v(rfp)": ifp, "v(rfn)": ifn})
    write_headroom(tmp_path / "headroom.txt", time)
    cold = figures(run_post(tmp_path, "twotone", "--pin-dbm", "-15", temperature="-40").stdout)
    hot = figures(run_post(tmp_path, "twotone", "--pin-dbm", "-15", temperature="85").stdout)
    assert cold["mn_margin_mv"] == pytest.approx(-10.0, abs=0.5)
    assert cold["mp_saturation_mv"] == pytest.approx(150.0 - 4e3 * 8.617333e-5 * 233.15, abs=0.5)
    assert hot["mp_saturation_mv"] == pytest.approx(150.0 - 4e3 * 8.617333e-5 * 358.15, abs=0.5)


def test_post_twotone_needs_headroom_and_temperature(tmp_path):
    time = uneven_time()
    ifp, ifn = pair(0.6, cubic_output(time, 0.05, 2.0, -0.8))
    write_wrdata(tmp_path / "twotone.txt", time, {"v(ifp)": ifp, "v(ifn)": ifn, "v(rfp)": ifp, "v(rfn)": ifn})
    missing = run_post(tmp_path, "twotone", "--pin-dbm", "-15")
    assert missing.returncode != 0 and "headroom.txt" in missing.stderr
    write_headroom(tmp_path / "headroom.txt", time)
    no_temperature = run_post(tmp_path, "twotone", "--pin-dbm", "-15", temperature=None)
    assert no_temperature.returncode != 0 and "SIGNOFF_TEMP" in no_temperature.stderr
    garbled = run_post(tmp_path, "twotone", "--pin-dbm", "-15", temperature="hot")
    assert garbled.returncode != 0


@pytest.mark.parametrize("arguments", [("mixing",), ("twotone", "--pin-dbm", "-15"), ("twotone",),
                                       ("branch", "--pin-dbm", "-15"), ("branch",)])
def test_post_fails_without_record(tmp_path, arguments):
    result = run_post(tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stderr.strip()


def test_post_fails_on_truncated_record(tmp_path):
    time = uneven_time(stop=80e-9)
    record = mixer_record(time)
    write_wrdata(tmp_path / "mixing.txt", time, {name: values for name, values in record.items() if name != "time"})
    result = run_post(tmp_path, "mixing")
    assert result.returncode != 0
    assert "window" in result.stderr


# POST SCRIPT, BRANCH

def two_tone_pair(time, products):
    output = tone(time, 100e6, 0.1) + tone(time, 125e6, 0.2, 1.0)
    output += tone(time, 75e6, products[0], 0.2) + tone(time, 150e6, products[1], 2.5)
    return pair(0.6, output)


def worse_intercept(products):
    return min(-15 + 10 * math.log10(0.1 / products[0]), -15 + 10 * math.log10(0.2 / products[1]))


def write_branch(path, time, with_branch, branch_off):
    ifp, ifn = two_tone_pair(time, with_branch)
    ifp_off, ifn_off = two_tone_pair(time, branch_off)
    write_wrdata(path, time, {"v(ifp)": ifp, "v(ifn)": ifn, "v(ifp_off)": ifp_off, "v(ifn_off)": ifn_off})


@pytest.mark.parametrize("with_branch, branch_off", [
    ((1e-4, 3e-4), (4e-4, 2e-4)),
    ((4e-4, 2e-4), (1e-4, 3e-4)),
    ((3e-4, 1e-4), (1e-4, 8e-4)),
])
def test_post_branch(tmp_path, with_branch, branch_off):
    time = uneven_time()
    write_branch(tmp_path / "branch.txt", time, with_branch, branch_off)
    result = run_post(tmp_path, "branch", "--pin-dbm", "-15")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["iip3_branch_dbm", "iip3_off_dbm", "branch_worth_db"]
    assert printed["iip3_branch_dbm"] == pytest.approx(worse_intercept(with_branch), abs=0.01)
    assert printed["iip3_off_dbm"] == pytest.approx(worse_intercept(branch_off), abs=0.01)
    worth = worse_intercept(with_branch) - worse_intercept(branch_off)
    assert abs(worth) > 1
    assert printed["branch_worth_db"] == pytest.approx(worth, abs=0.02)


def test_post_branch_fails_without_the_copy(tmp_path):
    time = uneven_time()
    ifp, ifn = two_tone_pair(time, (1e-4, 3e-4))
    write_wrdata(tmp_path / "branch.txt", time, {"v(ifp)": ifp, "v(ifn)": ifn, "v(ifp_off)": ifp})
    result = run_post(tmp_path, "branch", "--pin-dbm", "-15")
    assert result.returncode != 0
    assert "v(ifn_off)" in result.stderr


def test_post_branch_fails_on_truncated_record(tmp_path):
    time = uneven_time(stop=80e-9)
    write_branch(tmp_path / "branch.txt", time, (1e-4, 3e-4), (4e-4, 2e-4))
    result = run_post(tmp_path, "branch", "--pin-dbm", "-15")
    assert result.returncode != 0
    assert "window" in result.stderr
