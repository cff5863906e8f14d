from typing import NamedTuple

import numpy as np

BASE_HZ = 25e6
TOP_HZ = 2.425e9
POINTS_PER_PERIOD = 8   # of TOP_HZ on the uniform grid
BEAT_FIT_HZ = 1e9       # below the LO
IF_PAIR = ("v(ifp)", "v(ifn)")
RF_PAIR = ("v(rfp)", "v(rfn)")


class WaveformError(ValueError):
    pass


class Intercept(NamedTuple):
    iip3_dbm: float         # worse of the two products
    low_dbm: float          # from 2 f1 - f2 against f1
    high_dbm: float         # from 2 f2 - f1 against f2
    fundamental_low: float  # output amplitudes, V peak
    fundamental_high: float
    product_low: float
    product_high: float


# READING

def read_wrdata(path, scale="time", increasing=True):
    """Columns of an ngspice wrdata file (wr_vecnames, wr_singlescale) keyed by header name.

    A nested DC sweep restarts its scale at each outer step, so it is read with increasing=False.
    """
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    if not text:
        raise WaveformError(f"{path}: empty file")

    # Reject a file that stops mid-line, because a cut number still parses as another value.
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line is cut off")
    lines = text.splitlines()

    names = lines[0].split()
    if not names or names[0] != scale:
        raise WaveformError(f"{path}: first line is not a header starting with {scale}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column name in header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 4:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 4 needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: value that is not finite")
    steps = np.diff(table[:, 0])
    if increasing and np.any(steps <= 0):
        raise WaveformError(f"{path}:{int(np.argmax(steps <= 0)) + 3}: {scale} does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(record, name):
    try:
        return record[name]
    except KeyError:
        raise WaveformError(f"no column {name} (found {', '.join(record)})") from None


def differential(record, positive, negative):
    return column(record, positive) - column(record, negative)


# RESAMPLING

def resample(time, values, start, length, points):
    """Values at `points` evenly spaced instants from start, the window's end excluded."""
    if len(time) < 4 or len(values) != len(time):
        raise WaveformError("at least 4 time points with one value each are needed")
    slack = 1e-6 * length
    if time[0] > start + slack or time[-1] < start + length - slack:
        raise WaveformError(
            f"record spans {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
            f"window is {start * 1e9:.3f} to {(start + length) * 1e9:.3f} ns")
    instants = start + np.arange(points) * (length / points)
    return local_cubic(time, values, instants)


def local_cubic(time, values, instants):
    # Fit a cubic through the two samples either side of each instant. Linear interpolation
    # of the simulator's uneven steps moved third-order products by up to a few tenths of a dB.
    first = np.clip(np.searchsorted(time, instants, side="right") - 2, 0, len(time) - 4)
    nodes = first[:, None] + np.arange(4)
    knots, levels = time[nodes], values[nodes]
    result = np.zeros(len(instants))
    for j in range(4):
        weight = np.ones(len(instants))
        for m in range(4):
            if m != j:
                weight *= (instants - knots[:, m]) / (knots[:, j] - knots[:, m])
        result += weight * levels[:, j]
    return result


def grid_points(length, top=TOP_HZ):
    return int(np.ceil(POINTS_PER_PERIOD * top * length))


# TONES

def tone_amplitude(time, values, freq, start, length, base=BASE_HZ, top=TOP_HZ):
    """Peak amplitude of the tone at freq over a window of whole base periods."""
    return abs(tone_phasor(time, values, freq, start, length, base, top))


def tone_phasor(time, values, freq, start, length, base=BASE_HZ, top=TOP_HZ):
    """Complex amplitude A exp(j phi) of the tone A cos(2 pi freq (t - start) + phi) over a window of whole base periods."""
    periods = length * base
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise WaveformError(f"window of {length * 1e9:g} ns is not a whole number of {base / 1e6:g} MHz periods")
    harmonic = freq / base
    if round(harmonic) < 1 or abs(harmonic - round(harmonic)) > 1e-6:
        raise WaveformError(f"{freq / 1e6:g} MHz is not a multiple of {base / 1e6:g} MHz")

    points = grid_points(length, top)
    index = round(freq * length)
    if index >= points / 2:
        raise WaveformError(f"{freq / 1e6:g} MHz is above half the resampling rate")
    samples = resample(time, values, start, length, points)
    phase = np.exp(-2j * np.pi * index * np.arange(points) / points)
    return 2 * (samples @ phase) / points


def conversion_gain_db(record, start, length, if_freq=100e6, rf_freq=2.4e9, base=BASE_HZ):
    """Differential IF amplitude over differential RF amplitude at the input pins, in dB."""
    time = column(record, "time")
    output = tone_amplitude(time, differential(record, *IF_PAIR), if_freq, start, length, base)
    source = tone_amplitude(time, differential(record, *RF_PAIR), rf_freq, start, length, base)
    if source <= 0:
        raise WaveformError(f"no RF tone at {rf_freq / 1e6:g} MHz")
    return 20 * np.log10(output / source)


# INTERCEPT

def intercept_dbm(pin_dbm, fundamental, product):
    """IIP3 extrapolated at 3:1 from the available power per tone and two output amplitudes."""
    if fundamental <= 0 or product <= 0:
        raise WaveformError("fundamental or third-order product is zero")
    return pin_dbm + 10 * np.log10(fundamental / product)


def two_tone_intercept(time, values, pin_dbm, start, length, tones=(100e6, 125e6)):
    low, high = sorted(tones)
    if low == high:
        raise WaveformError("the two tones must differ")
    if 2 * low - high <= 0:
        raise WaveformError("lower third-order product would fall at or below DC")

    def amplitude(freq):
        return tone_amplitude(time, values, freq, start, length)

    fundamental_low, fundamental_high = amplitude(low), amplitude(high)
    product_low, product_high = amplitude(2 * low - high), amplitude(2 * high - low)
    low_dbm = intercept_dbm(pin_dbm, fundamental_low, product_low)
    high_dbm = intercept_dbm(pin_dbm, fundamental_high, product_high)
    return Intercept(min(low_dbm, high_dbm), low_dbm, high_dbm,
                     fundamental_low, fundamental_high, product_low, product_high)


# COMMON MODE

def common_mode_drift_mv(record, start, length, span=10e-9, beat=None, harmonics=10):
    """Mean IF common mode over the window's last span minus that over its first span, in mV.

    With beat given, sines at the beat and its harmonics are fitted beside DC and a slope and removed
    before the spans are compared. Two tones 25 MHz apart put a beat of over 10 mV on the IF common
    mode, which spans a quarter beat period long do not average out. Ten harmonics reach 250 MHz and
    so take in the IF tones, their products and their second harmonics too. With only the first four,
    the IF tones that mismatch puts on the common mode spread the figure from 0.1 to 2.3 mV over
    eight samples at tt.
    """
    if not 0 < span <= length:
        raise WaveformError("span must lie within the window")
    middle = (column(record, IF_PAIR[0]) + column(record, IF_PAIR[1])) / 2
    points = grid_points(length)
    samples = resample(column(record, "time"), middle, start, length, points)
    if beat is not None:
        samples = samples - beat_content(samples, length, beat, harmonics)
    count = max(1, round(points * span / length))
    return 1e3 * (samples[-count:].mean() - samples[:count].mean())


def beat_content(samples, length, beat, harmonics, band=BEAT_FIT_HZ):
    """The part of evenly spaced samples that sines at the beat and its harmonics take in a fit with DC and a slope."""
    points = len(samples)
    top = round(band * length)
    if harmonics < 1 or not harmonics * beat * length < top < points / 2:
        raise WaveformError(f"{harmonics} harmonics of {beat / 1e6:g} MHz do not fit below {band / 1e6:g} MHz "
                            "and half the resampling rate")
    instants = np.arange(points) / points
    sines = []
    for order in range(1, harmonics + 1):
        angle = 2 * np.pi * order * beat * length * instants
        sines += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack([np.ones(points), instants - 0.5, *sines])

    # Fit the spectrum below the band only. Over the whole band, the slope took up LO ripple, which
    # the sines then carried into the drift.
    wanted = np.fft.rfft(samples)[:top + 1]
    columns = np.fft.rfft(basis, axis=0)[:top + 1]
    weights, *_ = np.linalg.lstsq(np.vstack([columns.real, columns.imag]), np.concatenate([wanted.real, wanted.imag]),
                                  rcond=None)
    return basis[:, 2:] @ weights[2:]
