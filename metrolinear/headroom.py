"""Least device margins over a record window, for the two-tone headroom rows."""

import math

import numpy as np

from metrolinear import spectrum

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(celsius):
    """kT/q in volts at a temperature in degrees Celsius."""
    if not math.isfinite(celsius) or celsius <= -273.15:
        raise spectrum.WaveformError(f"temperature {celsius!r} C is not physical")
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def least(record, names, start, length):
    """Least value of the named columns over the window, on the simulator's own points."""
    time = spectrum.column(record, "time")
    if time[0] > start or time[-1] < start + length * (1 - 1e-9):
        raise spectrum.WaveformError(
            f"record spans {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
            f"window is {start * 1e9:.3f} to {(start + length) * 1e9:.3f} ns")
    inside = (time >= start) & (time <= start + length)
    if inside.sum() < 4:
        raise spectrum.WaveformError("fewer than 4 points inside the window")
    if not names:
        raise spectrum.WaveformError("no column named")
    return float(min(np.min(spectrum.column(record, name)[inside]) for name in names))
