import numpy as np
import pytest

from metrolinear import headroom
from metrolinear.spectrum import WaveformError

START, LENGTH = 50e-9, 40e-9


def record_with_dips(first, second):
    time = np.linspace(0, 100e-9, 2001)
    columns = {"time": time, "a": np.full_like(time, 0.3), "b": np.full_like(time, 0.3)}
    columns["a"][time == time[np.argmin(abs(time - 60e-9))]] = first
    columns["b"][time == time[np.argmin(abs(time - 80e-9))]] = second
    columns["a"][time == time[np.argmin(abs(time - 20e-9))]] = -1.0  # before the window
    return columns


def test_thermal_voltage_known_values():
    assert headroom.thermal_voltage(26.85) == pytest.approx(0.0258520, rel=1e-5)
    assert headroom.thermal_voltage(-40) == pytest.approx(8.617333e-5 * 233.15, rel=1e-6)


def test_thermal_voltage_refuses_unphysical_temperature():
    with pytest.raises(WaveformError):
        headroom.thermal_voltage(-300)
    with pytest.raises(WaveformError):
        headroom.thermal_voltage(float("nan"))


@pytest.mark.parametrize("first, second, expected", [(0.1, 0.2, 0.1), (0.2, 0.1, 0.1), (-0.05, 0.2, -0.05)])
def test_least_over_window_in_both_orders(first, second, expected):
    record = record_with_dips(first, second)
    assert headroom.least(record, ["a", "b"], START, LENGTH) == pytest.approx(expected)
    assert headroom.least(record, ["b", "a"], START, LENGTH) == pytest.approx(expected)


def test_least_ignores_points_outside_the_window():
    record = record_with_dips(0.2, 0.25)
    assert headroom.least(record, ["a"], START, LENGTH) == pytest.approx(0.2)


def test_least_fails_on_missing_column_or_short_record():
    record = record_with_dips(0.1, 0.2)
    with pytest.raises(WaveformError):
        headroom.least(record, ["a", "c"], START, LENGTH)
    with pytest.raises(WaveformError):
        headroom.least(record, [], START, LENGTH)
    short = {name: values[:1500] for name, values in record.items()}
    with pytest.raises(WaveformError):
        headroom.least(short, ["a"], START, LENGTH)
