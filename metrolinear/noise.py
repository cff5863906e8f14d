"""Double-sideband noise figure of the mixer, estimated from .noise runs with the LO held at balance."""

import math
from pathlib import Path
from typing import NamedTuple

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
FOLDING = math.pi ** 2 / 8  # odd LO harmonics of a hard-switched quad


class NoiseError(ValueError):
    pass


class NoiseFigure(NamedTuple):
    transconductor_term: float
    output_term: float
    factor: float
    db: float


def nf_dsb(s_in_tc, s_out_bal, gain_source, source_ohm=100.0):
    """s_in_tc: noise at A-B referred to the source (V^2/Hz); s_out_bal: differential IF noise (V^2/Hz);
    gain_source: IF amplitude over the source's open-circuit amplitude (not the pin-referred gain)."""
    for name, value in (("s_in_tc", s_in_tc), ("s_out_bal", s_out_bal), ("gain_source", gain_source), ("source_ohm", source_ohm)):
        if not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{name} must be a positive number, not {value!r}")
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * source_ohm
    transconductor = FOLDING * s_in_tc / source
    output = s_out_bal / (2 * gain_source ** 2 * source)
    factor = transconductor + output
    return NoiseFigure(transconductor, output, factor, 10 * math.log10(factor))


def read_row(path, names):
    """The named columns of a one-row wrdata table."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise NoiseError(f"{path}: expected a header and one row of equal length")
    row = {}
    for name, word in zip(*lines):
        try:
            row[name.lower()] = float(word)
        except ValueError:
            raise NoiseError(f"{path}: {word!r} under {name} is not a number") from None
    missing = [name for name in names if name.lower() not in row]
    if missing:
        raise NoiseError(f"{path}: no column {', '.join(missing)}")
    return {name: row[name.lower()] for name in names}
