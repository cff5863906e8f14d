import numpy as np

from metrolinear.budget import BudgetError, fit_coefficients

# Sweeps of the transconductor's own bench cover +-0.2 V of open-circuit differential voltage,
# where a seventh-order fit leaves residuals well under a microamp.
FIT_HALF = 0.2
FIT_ORDER = 7


class ThirdOrderError(ValueError):
    pass


def g3(volts, amps, half=FIT_HALF, order=FIT_ORDER):
    """Third-order coefficient of a differential current against the open-circuit differential voltage."""
    try:
        coefficients, _ = fit_coefficients(volts, amps, half=half, order=order)
    except BudgetError as error:
        raise ThirdOrderError(str(error)) from None
    return float(coefficients[3])


def groups(offsets, tolerance=1e-6):
    """Row slices of a nested sweep, one per value of the outer (offset) source, in sweep order."""
    offsets = np.asarray(offsets, float)
    if offsets.size == 0:
        raise ThirdOrderError("the nested sweep is empty")
    breaks = np.flatnonzero(np.abs(np.diff(offsets)) > tolerance) + 1
    edges = [0, *breaks.tolist(), offsets.size]
    return [slice(start, stop) for start, stop in zip(edges[:-1], edges[1:])]


def null_overdrive(volts, amps, offsets, overdrives):
    """MN's overdrive where its g3 first crosses from expansive to compressive, from a sweep nested in gate offsets.

    Each offset group holds a differential sweep; its g3 is fitted, and its overdrive is the
    probe's at zero differential input. The lowest crossing is interpolated linearly between
    the two groups that bracket it. Far above it, the switches that hold the drains leave
    saturation and g3 swings again, which is not MN's null. A sweep that never crosses fails.
    """
    volts, amps, offsets, overdrives = (np.asarray(column, float) for column in (volts, amps, offsets, overdrives))
    if not volts.shape == amps.shape == offsets.shape == overdrives.shape:
        raise ThirdOrderError("the nested sweep's columns differ in length")
    points = []
    for rows in groups(offsets):
        centre = int(np.argmin(np.abs(volts[rows])))
        if abs(volts[rows][centre]) > 1e-9:
            raise ThirdOrderError(f"offset {offsets[rows][0]:+.3f} V has no point at zero input")
        points.append((float(overdrives[rows][centre]), g3(volts[rows], amps[rows])))
    points.sort()
    if len(points) < 3:
        raise ThirdOrderError(f"{len(points)} offsets are too few to find a null")

    crossings = [(low, high) for low, high in zip(points[:-1], points[1:]) if low[1] > 0 >= high[1]]
    if not crossings:
        raise ThirdOrderError(f"g3 never turns from expansive to compressive over overdrives {points[0][0]:.3f} to {points[-1][0]:.3f} V")
    (low_v, low_g3), (high_v, high_g3) = crossings[0]
    return low_v + (high_v - low_v) * low_g3 / (low_g3 - high_g3)
