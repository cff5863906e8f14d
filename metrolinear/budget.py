import json
import math
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from metrolinear import noise, spectrum

ROOT = Path(__file__).resolve().parent.parent
MIXER = ROOT / "ip" / "mixer.spice"
BENCHES = ROOT / "benches"

# PROBED NAMES
# Every instance, device and net of the IP that the budget reaches into. A redesign that renames
# or drops one must change it here, and the budget stops before its first run until it does.
NAMES = {
    # role              cell                  kind        name
    "transconductor":  ("mlm_mixer",          "instance", "XGM"),
    "multiplier":      ("mlm_mixer",          "instance", "XCORE"),
    "buffer":          ("mlm_mixer",          "instance", "XBUF"),
    "bias":            ("mlm_mixer",          "instance", "XBIAS"),
    "node_a":          ("mlm_mixer",          "net",      "IA"),
    "node_b":          ("mlm_mixer",          "net",      "IB"),
    "core_p":          ("mlm_mixer",          "net",      "OUTP"),
    "core_n":          ("mlm_mixer",          "net",      "OUTN"),
    "vcm":             ("mlm_mixer",          "net",      "VCM"),
    "vpg":             ("mlm_mixer",          "net",      "VPG"),
    "gate_p":          ("mlm_transconductor", "port",     "RFP"),
    "gate_n":          ("mlm_transconductor", "port",     "RFN"),
    "main_p":          ("mlm_transconductor", "device",   "XMNP"),    # gate RFP, drain IA
    "main_n":          ("mlm_transconductor", "device",   "XMNN"),
    "branch_p":        ("mlm_transconductor", "device",   "XMPP"),    # crossed, drain IB
    "branch_n":        ("mlm_transconductor", "device",   "XMPN"),    # crossed, drain IA
    "branch_source_p": ("mlm_transconductor", "net",      "SP"),
    "branch_source_n": ("mlm_transconductor", "net",      "SN"),
    "quad_a1":         ("mlm_multiplier",     "device",   "XM1"),     # source IA
    "quad_a2":         ("mlm_multiplier",     "device",   "XM2"),
    "quad_b1":         ("mlm_multiplier",     "device",   "XM3"),     # source IB
    "quad_b2":         ("mlm_multiplier",     "device",   "XM4"),
    "load_p":          ("mlm_multiplier",     "device",   "XR0P"),    # VDD to OUTP
    "follower_a":      ("mlm_multiplier",     "device",   "XMFA"),    # VDD to IA
    "source_p":        ("mlm_multiplier",     "device",   "XMOP"),    # VDD to OUTP
}
OWNERS = {"mlm_transconductor": "transconductor", "mlm_multiplier": "multiplier"}

SOURCE_OHM = 100.0
LO_HZ, RF_HZ, SECOND_HZ, IF_HZ, SECOND_IF_HZ = 2.3e9, 2.4e9, 2.425e9, 100e6, 125e6
TWO_TONE_DBM = -15.0
GAIN_DBM = -30.0
START, LENGTH, STOP, STEP = 55e-9, 40e-9, 95e-9, 5e-12

SWEEP_HALF = 0.6        # open-circuit differential, V
SWEEP_STEP = 2e-3
FIT_HALF = 0.4
FIT_ORDER = 9
MISMATCH_SEEDS = range(1, 9)

RUN_COMMAND = "signoff sim signoff/mixer.toml budget --corner tt,slow_cold,fast_hot -j 1 --schematic"
RUN_FOLDER = "build/signoff/mixer.sim.budget/spec/budget"


class BudgetError(RuntimeError):
    pass


def name(role):
    return NAMES[role][2]


def probe(role):
    """Hierarchical name of a probed net or instance below XDUT, in lower case."""
    cell, _, label = NAMES[role]
    if cell == "mlm_mixer":
        return f"xdut.{label.lower()}"
    return f"xdut.{name(OWNERS[cell]).lower()}.{label.lower()}"


# ARITHMETIC

def source_amplitude(dbm, source_ohm=SOURCE_OHM):
    """Open-circuit differential peak voltage of a source with this available power."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (dbm / 10))


def source_dbm(amplitude, source_ohm=SOURCE_OHM):
    if not amplitude > 0:
        raise BudgetError(f"amplitude {amplitude!r} has no power")
    return 10 * math.log10(amplitude ** 2 / (8 * source_ohm) / 1e-3)


def fit_coefficients(volts, amps, half=FIT_HALF, order=FIT_ORDER):
    """Power-series coefficients c0..c_order of amps(volts), fitted over |volts| <= half."""
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    if volts.shape != amps.shape or volts.ndim != 1:
        raise BudgetError("sweep and current differ in shape")
    if volts.min() > -half * (1 - 1e-6) or volts.max() < half * (1 - 1e-6):
        raise BudgetError(f"sweep spans {volts.min():.3f} to {volts.max():.3f} V, the fit needs +-{half:g} V")
    inside = np.abs(volts) <= half * (1 + 1e-9)
    if inside.sum() < 4 * (order + 1):
        raise BudgetError(f"{inside.sum()} sweep points inside +-{half:g} V are too few for order {order}")

    # Fit on a unit interval, because raw powers of 0.4 V up to the ninth are badly conditioned.
    scaled = np.polynomial.polynomial.polyfit(volts[inside] / half, amps[inside], order)
    coefficients = scaled / half ** np.arange(order + 1)
    residual = amps[inside] - np.polynomial.polynomial.polyval(volts[inside], coefficients)
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def polynomial_iip3_dbm(g1, g3, source_ohm=SOURCE_OHM):
    """Small-signal IIP3 of i = g1 v + g3 v^3, v the open-circuit differential voltage of the source."""
    if not (math.isfinite(g1) and math.isfinite(g3)) or g1 == 0 or g3 == 0:
        raise BudgetError(f"g1 = {g1!r} and g3 = {g3!r} give no intercept")
    return source_dbm(math.sqrt(4 / 3 * abs(g1 / g3)), source_ohm)


def current_intercept(time, values, pin_dbm, start=START, length=LENGTH, tones=(RF_HZ, SECOND_HZ)):
    """IIP3 from the two third-order products of a record, each against its neighbouring tone, and the worse."""
    low, high = sorted(tones)
    if low == high:
        raise BudgetError("the two tones must differ")

    def amplitude(freq):
        return spectrum.tone_amplitude(time, values, freq, start, length)

    found = {
        "fundamental_low": amplitude(low), "fundamental_high": amplitude(high),
        "product_low": amplitude(2 * low - high), "product_high": amplitude(2 * high - low),
    }
    found["low_dbm"] = spectrum.intercept_dbm(pin_dbm, found["fundamental_low"], found["product_low"])
    found["high_dbm"] = spectrum.intercept_dbm(pin_dbm, found["fundamental_high"], found["product_high"])
    found["worse_dbm"] = min(found["low_dbm"], found["high_dbm"])
    return found


def referred_intercept_dbm(pin_dbm, intercept, drive, reference):
    """Input IIP3 of a part driven at `drive` per tone, where the chain puts `reference` at its input at pin_dbm.

    The part's products are taken at the level it was driven at, and the ratio of the two levels refers its own
    intercept back through the gain before it. Both are (low tone, high tone) pairs of peak amplitudes.
    """
    levels = [*drive, *reference]
    if len(drive) != 2 or len(reference) != 2 or not all(math.isfinite(level) and level > 0 for level in levels):
        raise BudgetError(f"drive {drive!r} and reference {reference!r} must be two positive levels each")
    low = intercept.low_dbm + 20 * math.log10(drive[0] / reference[0])
    high = intercept.high_dbm + 20 * math.log10(drive[1] / reference[1])
    return min(low, high)


def combined_intercept_dbm(parts):
    """Input IIP3 of a cascade from its parts' intercepts, each referred to the input, third-order terms in phase."""
    parts = list(parts)
    if not parts:
        raise BudgetError("no part to combine")
    if not all(isinstance(part, (int, float)) and math.isfinite(part) for part in parts):
        raise BudgetError(f"intercepts {parts!r} are not all numbers")
    return -10 * math.log10(sum(10 ** (-part / 10) for part in parts))


def window(record, name, start=START, length=LENGTH):
    """Samples of one column inside the record window, the simulator's own points."""
    time = spectrum.column(record, "time")
    if time[0] > start or time[-1] < start + length * (1 - 1e-6):
        raise BudgetError(f"record spans {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, short of the window")
    inside = (time >= start) & (time <= start + length)
    return spectrum.column(record, name)[inside]


def window_mean(record, values, start=START, length=LENGTH):
    time = spectrum.column(record, "time")
    return float(spectrum.resample(time, values, start, length, spectrum.grid_points(length)).mean())


def amplitude(record, values, freq):
    return spectrum.tone_amplitude(spectrum.column(record, "time"), values, freq, START, LENGTH)


# SPICE TEXT

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)


def spice_number(text):
    """Value of a SPICE number with its scale suffix (2.4G, 100meg, 5k, 1p)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise BudgetError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    """Lines with comments removed and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BudgetError(f"continuation with nothing before it: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text, where="netlist"):
    """Each subcircuit of a netlist as its ports and its element lines, keyed by lower-case name."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise BudgetError(f"{where}: .subckt {' '.join(words[1:2])} inside another or without a name")
            current = words[1].lower()
            if current in cells:
                raise BudgetError(f"{where}: subcircuit {current} is defined twice")
            cells[current] = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
        elif keyword == ".ends":
            if current is None:
                raise BudgetError(f"{where}: .ends without .subckt")
            current = None
        elif current is not None:
            cells[current]["lines"].append(line)
    if current is not None:
        raise BudgetError(f"{where}: subcircuit {current} has no .ends")
    return cells


def same_cell(first, second):
    def words(cell):
        return [word.lower() for word in cell["ports"]], sorted(" ".join(line.lower().split()) for line in cell["lines"])
    return words(first) == words(second)


def element(cell, label):
    """The element line of a subcircuit that starts with label, found exactly once."""
    hits = [line for line in cell["lines"] if line.split()[0].upper() == label.upper()]
    return hits[0] if len(hits) == 1 else None


def nets(cell):
    found = {port.upper() for port in cell["ports"]}
    for line in cell["lines"]:
        words = [word for word in line.split()[1:] if "=" not in word]
        found.update(word.upper() for word in words[:-1])
    return found


def check_names(cells):
    """Stop with a clear message when a probed instance, device, port or net is missing."""
    missing = []
    for role, (cell, kind, label) in NAMES.items():
        where = cells.get(cell)
        if where is None:
            missing.append(f"subcircuit {cell} (holding {label})")
        elif kind in ("instance", "device") and element(where, label) is None:
            missing.append(f"{kind} {label} of {cell} ({role})")
        elif kind == "port" and label.upper() not in (port.upper() for port in where["ports"]):
            missing.append(f"port {label} of {cell} ({role})")
        elif kind == "net" and label.upper() not in nets(where):
            missing.append(f"net {label} of {cell} ({role})")
    if missing:
        raise BudgetError("the budget probes names that the netlist lacks: " + "; ".join(missing)
                          + ". Rename them in NAMES in metrolinear/budget.py to follow the circuit")


def device_probe(cells, role, quantity):
    """Probe of one kit device's quantity, such as @n.xdut.xgm.xmnp.nsg13_lv_nmos[ids] or @n.xdut.xcore.xr0p.nr1[ibody]."""
    cell, kind, label = NAMES[role]
    if kind != "device":
        raise BudgetError(f"{role} is a {kind}, not a device")
    line = element(cells[cell], label)
    if line is None:
        raise BudgetError(f"{cell} has no device {label}")
    model = [word for word in line.split()[1:] if "=" not in word][-1].lower()

    # The kit's rppd subcircuit holds one r3_cmc element, NR1, whose body current is ibody.
    inner = "nr1" if model == "rppd" else f"n{model}"
    return f"@n.{probe(role)}.{inner}[{quantity}]"


def without_devices(text, cell, labels):
    """A netlist with the given devices deleted from one subcircuit, each found exactly once there."""
    lines, inside, dropping, found = [], False, False, {label.upper(): 0 for label in labels}
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        if dropping and line.lstrip().startswith("+"):
            continue
        dropping = inside and bool(words) and words[0].upper() in found
        if dropping:
            found[words[0].upper()] += 1
            continue
        lines.append(line)
    wrong = [f"{label} found {count} times" for label, count in found.items() if count != 1]
    if wrong:
        raise BudgetError(f"deleting devices from {cell}: {', '.join(wrong)}")
    return "\n".join(lines) + "\n"


# BENCH STIMULUS

SECTION = re.compile(r"^\*\s+([A-Z][A-Z0-9 ]*[A-Z0-9])\s*$")


def deck_sections(path):
    """Lines of each capitalised section of a bench deck outside .control, and the deck's .param lines.

    A section is a comment line in capitals and the lines below it, up to the next blank line.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from error
    sections, params, current, control = {}, [], None, False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        lower = line.lower()
        if lower.startswith(".control"):
            control, current = True, None
        elif lower.startswith(".endc"):
            control = False
        elif control:
            continue
        elif not line:
            current = None
        elif SECTION.match(line):
            current = SECTION.match(line)[1]
            if current in sections:
                raise BudgetError(f"{path}:{number}: section {current} appears twice")
            sections[current] = []
        elif lower.startswith(".param"):
            params.append(line)
        elif line.startswith("*"):
            continue
        elif current is not None:
            sections[current].append(line)
    return sections, params


def sine_frequencies(lines):
    """Frequency of every sin() source among the lines, in Hz."""
    found = []
    for line in lines:
        match = re.search(r"\bsin\s*\(([^)]*)\)", line, re.IGNORECASE)
        if match:
            fields = match[1].split()
            if len(fields) < 3:
                raise BudgetError(f"sin() without a frequency in {line!r}")
            found.append(spice_number(fields[2]))
    return found


# The two-tone bench drives its own copy of the top with 0 V sources in IA and IB. The
# budget's decks do not define it, so they always instantiate mlm_mixer itself.
BENCH_TOPS = ("mlm_mixer", "mlm_mixer_probed")


class Stimulus:
    """The sections of one bench deck that the budget places around its own circuits."""

    def __init__(self, deck, wanted, pin_dbm=None, tones=()):
        self.path = BENCHES / deck if not Path(deck).is_absolute() else Path(deck)
        sections, self.params = deck_sections(self.path)
        self.sections = {}
        for section in wanted:
            if section not in sections:
                raise BudgetError(f"{self.path}: no section '* {section}', which the budget takes its stimulus from")
            if not sections[section]:
                raise BudgetError(f"{self.path}: section '* {section}' has no lines")
            self.sections[section] = sections[section]

        if "LO" in self.sections:
            found = sine_frequencies(self.sections["LO"])
            if not found or any(abs(freq - LO_HZ) > 1 for freq in found):
                raise BudgetError(f"{self.path}: LO section has sine sources at {found} Hz, the budget expects {LO_HZ:g}")
        if tones:
            found = sine_frequencies(self.sections["RF"])
            if sorted(set(found)) != sorted(tones):
                raise BudgetError(f"{self.path}: RF section has sine sources at {sorted(set(found))} Hz, "
                                  f"the budget expects {sorted(tones)}")
        if pin_dbm is not None:
            found = self.parameter("pin_dbm")
            if abs(found - pin_dbm) > 1e-9:
                raise BudgetError(f"{self.path}: pin_dbm is {found:g}, the budget's tables are written for {pin_dbm:g}")
        if "DUT" in self.sections:
            words = self.dut().split()
            if words[0].upper() != "XDUT" or words[-1].lower() not in BENCH_TOPS:
                raise BudgetError(f"{self.path}: DUT line {self.dut()!r} is not XDUT ... mlm_mixer, which the probes assume")

    def parameter(self, label):
        hits = [match[1] for line in self.params for match in re.finditer(rf"\b{label}\s*=\s*(\S+)", line)]
        if len(hits) != 1:
            raise BudgetError(f"{self.path}: .param {label} is set {len(hits)} times")
        return spice_number(hits[0])

    def params_at(self, pin_dbm):
        """The deck's .param lines with pin_dbm set to another level, which the deck must set exactly once."""
        lines, count = [], 0
        for line in self.params:
            line, found = re.subn(r"\bpin_dbm\s*=\s*[^\s}]+", f"pin_dbm={pin_dbm:g}", line)
            lines.append(line)
            count += found
        if count != 1:
            raise BudgetError(f"{self.path}: pin_dbm is set {count} times")
        return lines

    def dut(self, cell=None):
        lines = self.sections["DUT"]
        if len(lines) != 1:
            raise BudgetError(f"{self.path}: DUT section holds {len(lines)} lines, one instance expected")
        return " ".join(lines[0].split()[:-1] + [cell or "mlm_mixer"])

    def text(self, *sections, cell=None):
        parts = list(self.params)
        for section in sections:
            if section not in self.sections:
                raise BudgetError(f"{self.path}: section {section} was not read")
            parts.append(self.dut(cell) if section == "DUT" else "\n".join(self.sections[section]))
        return "\n".join(parts)


def offset_stimulus():
    return Stimulus("offset.sp", ("SUPPLY", "LO", "RF SOURCE AT REST", "DUT", "IF LOAD"))


def mixing_stimulus():
    return Stimulus("mixing.sp", ("SUPPLY", "LO", "RF", "DUT", "IF LOAD"), GAIN_DBM, (RF_HZ,))


def twotone_stimulus():
    return Stimulus("twotone.sp", ("SUPPLY", "LO", "RF", "DUT", "IF LOAD"), TWO_TONE_DBM, (RF_HZ, SECOND_HZ))


def noise_stimulus():
    return Stimulus("noise.sp", ("SUPPLY", "LO", "RF", "DUT", "IF LOAD"), None, (RF_HZ,))


def drain_file(path, time, first, second):
    """A waveform file for an XSPICE filesource: time and two voltages per line."""
    time, first, second = (np.asarray(values, float) for values in (time, first, second))
    if time.ndim != 1 or not time.shape == first.shape == second.shape or len(time) < 4:
        raise BudgetError(f"{path}: {len(time)} times with {len(first)} and {len(second)} values, at least 4 rows needed")
    if not all(np.all(np.isfinite(values)) for values in (time, first, second)):
        raise BudgetError(f"{path}: record holds a value that is not finite")
    if time[0] != 0 or np.any(np.diff(time) <= 0):
        raise BudgetError(f"{path}: record time must start at 0 and increase")
    Path(path).write_text("".join(f"{moment:.12g} {a:.9g} {b:.9g}\n" for moment, a, b in zip(time, first, second)))
    return Path(path)


# FILES

def read_sweep(path, names, half=SWEEP_HALF):
    """Columns of a DC sweep written by wrdata, checked to cover +-half of the open-circuit voltage."""
    try:
        table = spectrum.read_wrdata(path, scale="v-sweep")
    except spectrum.WaveformError as error:
        raise BudgetError(str(error)) from None
    if len(table["v-sweep"]) < 8:
        raise BudgetError(f"{path}: {len(table['v-sweep'])} rows")

    # The deck sweeps one side of the source, so the open-circuit differential voltage is twice the sweep.
    volts = 2 * table["v-sweep"]
    if volts[0] > -half * (1 - 1e-6) or volts[-1] < half * (1 - 1e-6):
        raise BudgetError(f"{path}: sweep reaches {volts[0]:.3f} to {volts[-1]:.3f} V, not +-{half:g} V")
    columns = {"volts": volts}
    for column in names:
        if column not in table or column == "v-sweep":
            raise BudgetError(f"{path}: no column {column}")
        columns[column] = table[column]
    return columns


def printed(text, names, where="log"):
    """The named 'name = number' lines of an ngspice log, each found exactly once."""
    found = {}
    for label in names:
        hits = re.findall(rf"(?m)^\s*{re.escape(label)}\s*=\s*(\S+)\s*$", text)
        if len(hits) != 1:
            raise BudgetError(f"{where}: {label} printed {len(hits)} times")
        try:
            value = float(hits[0])
        except ValueError:
            raise BudgetError(f"{where}: {label} = {hits[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{where}: {label} is not finite")
        found[label] = value
    return found


# NGSPICE

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|[Tt]imestep too small|no such vector|"
                     r"is not a valid|[Uu]ndefined parameter|Unable to open|Message: .*failed|Too (few|many) parameters|"
                     r"singular matrix|Transient op")


def run_ngspice(folder, label, deck):
    folder = Path(folder)
    (folder / f"{label}.sp").write_text(deck)
    with open(folder / f"{label}.log", "w") as out, open(folder / f"{label}.err", "w") as err:
        done = subprocess.run(["ngspice", "-b", f"{label}.sp"], cwd=folder, stdout=out, stderr=err, stdin=subprocess.DEVNULL)
    text = (folder / f"{label}.log").read_text(errors="replace")
    messages = (folder / f"{label}.err").read_text(errors="replace")
    failures = [line.strip() for line in (text + "\n" + messages).splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise BudgetError(f"ngspice {label}.sp in {folder}: exit {done.returncode}; {'; '.join(failures[:3])}")
    if "Simulation executed" not in text and "No. of Data Rows" not in text:
        raise BudgetError(f"ngspice {label}.sp in {folder}: no analysis ran")
    return text


def mixer_text():
    match = re.search(r"(?ims)^\.subckt\s+mlm_mixer\b.*?^\.ends\b[^\n]*", MIXER.read_text())
    if not match:
        raise BudgetError(f"{MIXER}: no mlm_mixer subcircuit")
    return match[0]


def mixer_wiring(ammeters=False):
    """The mlm_mixer subcircuit as ip/mixer.spice has it, optionally with a 0 V source in each block's supply and return."""
    text = mixer_text()
    if not ammeters:
        return text

    lines, meters = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and words[-1].lower().startswith("mlm_"):
            instance = words[0].upper()
            words = [f"VDD_{instance}" if word == "VDD" else f"VSS_{instance}" if word == "VSS" else word for word in words]
            meters += [f"VSUPPLY_{instance} VDD VDD_{instance} 0", f"VRETURN_{instance} VSS_{instance} VSS 0"]
            line = " ".join(words)
        lines.append(line)
    if len(meters) != 8:
        raise BudgetError(f"{MIXER}: found {len(meters) // 2} block instances, expected 4")
    return "\n".join(lines[:-1] + meters + lines[-1:])


def metered_wiring():
    """mlm_mixer with a 0 V source in each transconductor drain, so the current that it sinks from A and B is seen."""
    a, b = name("node_a"), name("node_b")

    def rewire(words):
        return " ".join([words[0], *[f"{word}_GM" if word.upper() in (a, b) else word for word in words[1:]]])

    extra = f"VMETERA {a} {a}_GM 0\nVMETERB {b} {b}_GM 0"
    return mixer_variant("mlm_mixer", rewire=(name("transconductor"), rewire), extra=extra)


def mixer_variant(cell, drop=(), ports=None, rewire=None, extra=""):
    """A copy of mlm_mixer under another name, with instances dropped, one instance rewired and lines added."""
    lines = mixer_text().splitlines()
    header = lines[0].split()
    body = []
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].upper() in {label.upper() for label in drop}:
            continue
        if rewire and words and words[0].upper() == rewire[0].upper():
            line = rewire[1](words)
        body.append(line)
    head = " ".join([".subckt", cell, *(ports or header[2:])])
    return "\n".join([head, *body, "", extra.strip(), f".ends {cell}"])


def kept_wiring(cell, ports, instances, load_nets):
    """The instances named and the wiring loads on the nets named, as mlm_mixer connects them."""
    kept = []
    for line in mixer_wiring().splitlines()[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() in instances or "cparasitic" in words and words[1].upper() in load_nets:
            kept.append(line)
    if len(kept) != len(instances) + len(load_nets):
        raise BudgetError(f"{MIXER}: expected {', '.join(instances)} and the wiring loads of {', '.join(load_nets)}, "
                          f"found {len(kept)} lines")
    return "\n".join([f".subckt {cell} {' '.join(ports)}", *kept, f".ends {cell}"])


def rf_stage_wiring():
    """The transconductor and the bias block with their wiring loads, as mlm_mixer connects them."""
    return kept_wiring("mlm_rf_stage", ["VDD", "VSS", "RFP", "RFN", name("node_a"), name("node_b"), "VCM"],
                       [name("transconductor"), name("bias")], [name("vcm"), name("vpg")])


def buffer_stage_wiring():
    """The IF buffer and the bias block that feeds it, with the wiring loads of the bias lines."""
    buffer = [line.split() for line in mixer_wiring().splitlines() if line.split()[:1] == [name("buffer")]]
    if len(buffer) != 1:
        raise BudgetError(f"{MIXER}: no single {name('buffer')} line")
    ports = ["VDD", "VSS", name("core_p"), name("core_n"), "IFP", "IFN"]
    bias_lines = [word.upper() for word in buffer[0][1:-1] if word.upper() not in ports]
    return kept_wiring("mlm_buffer_stage", ports, [name("buffer"), name("bias")], bias_lines)


def core_drive_wiring(ports, gates, gm):
    """mlm_mixer with the transconductor's gates held at rest and a linear controlled source per side.

    This is a diagnostic of the budget and never a bench: MN and MP keep their DC and their nonlinear drain
    admittance, and the signal current comes from two VCCS of gm times the pin voltage of an ideal termination.
    """
    gate_p, gate_n = (ports.index(name(role).upper()) for role in ("gate_p", "gate_n"))

    def rewire(words):
        words = list(words)
        words[1 + gate_p], words[1 + gate_n] = "GATEP", "GATEN"
        return " ".join(words)

    a, b = name("node_a"), name("node_b")
    extra = f"""
* DIAGNOSTIC DRIVE
VHOLDP GATEP VSS dc {gates[0]:.6f}
VHOLDN GATEN VSS dc {gates[1]:.6f}
RTERMP RFP VCM 50
RTERMN RFN VCM 50
GDRIVEA {a} VSS RFP VCM {gm:.6g}
GDRIVEB {b} VSS RFN VCM {gm:.6g}
"""
    return mixer_variant("mlm_core_drive", rewire=(name("transconductor"), rewire), extra=extra)


def core_output_wiring():
    """mlm_mixer without the IF buffer and with a differential AC current into the core outputs."""
    p, n = name("core_p"), name("core_n")
    return mixer_variant("mlm_core_output", drop=[name("buffer")], extra=f"IPROBE {n} {p} dc 0 ac 1")


def schematic_text():
    """The block subcircuits from ip/, in the order that ip/mixer.spice includes them."""
    files = re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)\"?", MIXER.read_text())
    if not files:
        raise BudgetError(f"{MIXER}: includes no block")
    return "\n".join((MIXER.parent / file).read_text() for file in files)


def netlist_label(extracted):
    return "schematic" if not extracted else "extracted " + ", ".join(extracted)


class Corner:
    def __init__(self, environment=os.environ):
        wanted = ("DIR", "HEADER", "NETLIST", "CORNER", "PROCESS", "VDD", "TEMP")
        missing = [f"SIGNOFF_{label}" for label in wanted if not environment.get(f"SIGNOFF_{label}")]
        if missing:
            raise BudgetError(f"{', '.join(missing)} not set; run through signoff sim")
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.name = environment["SIGNOFF_CORNER"]
        self.process = environment["SIGNOFF_PROCESS"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.temp = float(environment["SIGNOFF_TEMP"])
        self.passives = {part: environment.get(f"SIGNOFF_{part.upper()}", "typ") for part in ("res", "cap")}
        try:
            self.header_text = self.header.read_text()
            netlist_text = self.netlist.read_text()
        except OSError as error:
            raise BudgetError(f"{error.filename}: {error.strerror}") from error
        self.runs = 0

        # NETLISTS
        # Block-level figures use the netlist given. Device probes and the MP deletion need the schematic
        # names, so they run on the schematic cells from ip/ whenever a probed cell comes extracted.
        self.cells = subcircuits(netlist_text, str(self.netlist))
        schematic = subcircuits(schematic_text(), "ip/")
        absent = [cell for cell in schematic if cell not in self.cells]
        if absent:
            raise BudgetError(f"{self.netlist}: no subcircuit {', '.join(absent)}")
        self.extracted = [cell for cell in schematic if not same_cell(self.cells[cell], schematic[cell])]
        if set(self.extracted) & set(OWNERS):
            self.device_netlist = self.folder / "schematic_cells.spice"
            self.device_netlist.write_text(schematic_text())
            self.device_cells = schematic
        else:
            self.device_netlist, self.device_cells = self.netlist, self.cells
        mixer = subcircuits(mixer_text(), str(MIXER))
        check_names(self.device_cells | mixer)
        for role in ("gate_p", "gate_n"):
            if name(role).upper() not in (port.upper() for port in self.cells["mlm_transconductor"]["ports"]):
                raise BudgetError(f"{self.netlist}: mlm_transconductor has no port {name(role)}")
        self.netlists = {
            "block": netlist_label(self.extracted),
            "device": "schematic" if self.device_netlist == self.netlist else "schematic from ip/, the netlist given is extracted",
        }

    @property
    def split(self):
        return self.device_netlist != self.netlist

    def deck(self, title, body, control, header=None, netlist=None, wiring=None):
        options = [] if "method=gear" in self.header_text else [".option reltol=1e-4 method=gear"]
        lines = [title, f'.include "{header or self.header}"', *options, f'.include "{netlist or self.netlist}"',
                 wiring if wiring is not None else mixer_wiring(), "", body.strip(), "",
                 ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", control.strip(), ".endc", ".end", ""]
        return "\n".join(lines)

    def simulate(self, label, title, body, control, **options):
        self.runs += 1
        return run_ngspice(self.folder, label, self.deck(title, body, control, **options))

    def mismatch_header(self, seed):
        text, count = re.subn(rf"(?m)^(\.lib\s+\S+\s+mos_{re.escape(self.process)})\s*$", r"\1_mismatch", self.header_text)
        text, seeds = re.subn(r"(?m)^(\.option\b.*\bseed=)\d+", rf"\g<1>{seed}", text)
        if count == 0 or seeds != 1:
            raise BudgetError(f"{self.header}: found {count} mos_{self.process} sections and {seeds} seed options")
        path = self.folder / f"header_mismatch{seed}.spice"
        path.write_text(text)
        return path

    def device(self, role, quantity="ids"):
        return device_probe(self.device_cells, role, quantity)


STAGE_INSTANCE = "XDUT vdd 0 rfp rfn ia ib vcm mlm_rf_stage"
BLOCKS = {"transconductor": "transconductor", "multiplier": "multiplier", "buffer": "if_buffer", "bias": "bias"}


def held_drains(level):
    return f"VIA ia 0 dc {level:.6f}\nVIB ib 0 dc {level:.6f}\n"


# SIMULATIONS

def operating_point(corner, devices):
    control, names = ["op"], []
    block = {"va": probe("node_a"), "vcm": "vcm", "voutp": probe("core_p"), "voutn": probe("core_n"),
             "vrfp": "rfp", "vrfn": "rfn"}
    for label, node in block.items():
        control.append(f"let {label} = v({node})")
        names.append(label)
    if devices:
        for quantity in ("ids", "vgs", "vds", "vth", "vdss"):
            control.append(f"let mnp_{quantity} = {corner.device('main_p', quantity)}")
            names.append(f"mnp_{quantity}")
        for index, role in enumerate(("quad_a1", "quad_a2", "quad_b1", "quad_b2"), start=1):
            control.append(f"let quad{index} = {corner.device(role)}")
            names.append(f"quad{index}")
        control.append(f"let load_p = -{corner.device('load_p', 'ibody')}")
        names.append("load_p")
        for role in ("branch_p", "follower_a", "source_p"):
            control.append(f"let {role} = {corner.device(role)}")
            names.append(role)
    for role in BLOCKS:
        instance = name(role).lower()
        control.append(f"let supply_{instance} = i(v.xdut.vsupply_{instance})")
        control.append(f"let return_{instance} = i(v.xdut.vreturn_{instance})")
        names += [f"supply_{instance}", f"return_{instance}"]
    control.append("let supply_total = -i(vdd)")
    names.append("supply_total")
    control += [f"print {label}" for label in names]
    label = "op" if devices or not corner.split else "op_block"
    body = offset_stimulus().text("SUPPLY", "LO", "RF SOURCE AT REST", "DUT", "IF LOAD")
    text = corner.simulate(label, "Budget: whole mixer operating point, LO at balance", body, "\n".join(control),
                           wiring=mixer_wiring(ammeters=True), netlist=corner.device_netlist if devices else corner.netlist)
    return printed(text, names, f"{label}.log")


def transconductor_sweep(corner, level, vcm=None):
    """DC sweep through the source halves. With vcm given, an ideal source holds VCM there, to show what its own movement adds."""
    label = "sweep" if vcm is None else "sweep_held"
    hold = "" if vcm is None else f"VHOLD vcm 0 dc {vcm:.6f}"
    supply = twotone_stimulus().text("SUPPLY")
    body = "\n".join([supply, "VRFP rfp_src vcm dc 0", "ERFN rfn_src vcm rfp_src vcm -1", "RRFP rfp_src rfp 50", "RRFN rfn_src rfn 50",
                      held_drains(level), hold, STAGE_INSTANCE])
    half = SWEEP_HALF / 2
    control = f"""
dc VRFP {-half - SWEEP_STEP:g} {half + SWEEP_STEP:g} {SWEEP_STEP / 2:g}
let ia = -i(via)
let ib = -i(vib)
let vcm_node = v(vcm)
wrdata {label}.txt ia ib vcm_node
"""
    title = "Budget diagnostic: transconductor DC sweep of the source voltage, drains held at the node A level by ideal sources"
    corner.simulate(label, title + ", VCM held" * (vcm is not None), body, control, wiring=rf_stage_wiring())
    return read_sweep(corner.folder / f"{label}.txt", ["ia", "ib", "vcm_node"])


def transconductor_short_circuit(corner, level):
    """Differential drain current per volt of the source's open-circuit voltage at RF_HZ, drains held at AC ground."""
    supply = twotone_stimulus().text("SUPPLY")
    body = "\n".join([supply, "VRFP rfp_src vcm dc 0 ac 0.5", "ERFN rfn_src vcm rfp_src vcm -1", "RRFP rfp_src rfp 50",
                      "RRFN rfn_src rfn 50", held_drains(level), STAGE_INSTANCE])
    control = f"""
ac lin 1 {RF_HZ:g} {RF_HZ:g}
let short_circuit = mag(i(vib) - i(via))
let pin_ratio = mag(v(rfp) - v(rfn))
print short_circuit
print pin_ratio
"""
    title = "Budget diagnostic: transconductor short-circuit transconductance, drains held at the node A level by ideal sources"
    text = corner.simulate("stage_short_circuit", title, body, control, wiring=rf_stage_wiring())
    return printed(text, ["short_circuit", "pin_ratio"], "stage_short_circuit.log")


def transconductor_replay(corner, whole):
    """The transconductor alone, its drains driven by the node A and B waveforms of the whole-mixer two-tone record."""
    drain_file(corner.folder / "drains.txt", spectrum.column(whole, "time"),
               spectrum.column(whole, f"v({probe('node_a')})"), spectrum.column(whole, f"v({probe('node_b')})"))

    # A filesource rather than PWL, because PWL puts a breakpoint at every sample and took three times as long.
    drains = """
AREPLAY %vd([ia_file 0 ib_file 0]) drains
.model drains filesource (file="drains.txt" amploffset=[0 0] amplscale=[1 1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
VIA ia ia_file 0
VIB ib ib_file 0
"""
    body = "\n".join([twotone_stimulus().text("SUPPLY", "RF"), drains, STAGE_INSTANCE])
    control = f"""
save v(vcm) v(rfp) v(rfn) i(via) i(vib)
tran {STEP:g} {STOP:g} 0 {STEP:g}
let idiff = i(vib) - i(via)
let vcm_node = v(vcm)
let pins = v(rfp) - v(rfn)
wrdata stage_replay.txt idiff vcm_node pins
"""
    title = "Budget diagnostic: transconductor alone, two tones, drains replayed from the whole-mixer record by an ideal file source"
    corner.simulate("stage_replay", title, body, control, wiring=rf_stage_wiring())
    return spectrum.read_wrdata(corner.folder / "stage_replay.txt")


def mixer_single_tone(corner, devices):
    stimulus = mixing_stimulus()
    nodes = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(rfp_src)", "v(rfn_src)", f"v({probe('core_p')})", f"v({probe('core_n')})"]
    saves, lets, columns = list(nodes), [], list(nodes)
    if devices:
        mn, mp = corner.device("main_p"), corner.device("branch_n")
        first, second = corner.device("quad_a1"), corner.device("quad_a2")
        saves += [mn, mp, first, second]
        lets = [f"let tc_a = {mn} - {mp}", f"let quad_a = {first} + {second}"]
        columns += ["tc_a", "quad_a"]
    label = "single_tone" if devices or not corner.split else "single_tone_block"
    control = "\n".join([f"save {' '.join(saves)}", f"tran {STEP:g} {STOP:g} 0 {STEP:g}", *lets,
                         f"wrdata {label}.txt {' '.join(columns)}"])
    body = stimulus.text("SUPPLY", "LO", "RF", "DUT", "IF LOAD")
    corner.simulate(label, "Budget: whole mixer, one tone at -30 dBm, LO running", body, control,
                    netlist=corner.device_netlist if devices else corner.netlist)
    return spectrum.read_wrdata(corner.folder / f"{label}.txt")


def mixer_two_tone(corner, devices, label="two_tone", netlist=None, title="Budget: whole mixer, two tones at -15 dBm each, LO running"):
    nodes = ["v(vdd)", f"v({probe('node_a')})", f"v({probe('node_b')})", f"v({probe('core_p')})", f"v({probe('core_n')})",
             "v(vlo)", "v(vcm)", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"]
    saves = nodes + ["i(v.xdut.vmetera)", "i(v.xdut.vmeterb)"]
    lets, columns = ["let idiff = i(v.xdut.vmetera) - i(v.xdut.vmeterb)", "let vcm_node = v(vcm)", "let pins = v(rfp) - v(rfn)"], \
        nodes + ["idiff", "vcm_node", "pins"]
    if devices:
        quads = [corner.device(role) for role in ("quad_a1", "quad_a2", "quad_b1", "quad_b2")]
        sources = [f"v({probe(role)})" for role in ("branch_source_p", "branch_source_n")]
        saves += quads + sources
        lets += [f"let quad_a = {quads[0]} + {quads[1]}", f"let quad_b = {quads[2]} + {quads[3]}",
                 f"let mpp_vsd = {sources[0]} - v({probe('node_b')})", f"let mpn_vsd = {sources[1]} - v({probe('node_a')})"]
        columns += ["mpp_vsd", "mpn_vsd", "quad_a", "quad_b"]
    control = "\n".join([f"save {' '.join(saves)}", f"tran {STEP:g} {STOP:g} 0 {STEP:g}", *lets,
                         f"wrdata {label}.txt {' '.join(columns)}"])
    body = twotone_stimulus().text("SUPPLY", "LO", "RF", "DUT", "IF LOAD")
    corner.simulate(label, title, body, control, netlist=netlist or (corner.device_netlist if devices else corner.netlist),
                    wiring=metered_wiring())
    return spectrum.read_wrdata(corner.folder / f"{label}.txt")


def mixer_without_branches(corner):
    """The whole mixer on a scratch copy of the netlist with the MP devices deleted from the transconductor."""
    text = without_devices(corner.device_netlist.read_text(), "mlm_transconductor", [name("branch_p"), name("branch_n")])
    patched = corner.folder / "cells_without_mp.spice"
    patched.write_text(text)
    return mixer_two_tone(corner, False, "two_tone_without_mp", patched,
                          "Budget diagnostic: whole mixer without the MP branches (deleted from a scratch copy), two tones at -15 dBm each")


def core_drive(corner, gates, gm):
    stimulus = twotone_stimulus()
    body = stimulus.text("SUPPLY", "LO", "RF", "DUT", "IF LOAD", cell="mlm_core_drive")
    ports = [port.upper() for port in corner.cells["mlm_transconductor"]["ports"]]
    nodes = ["v(rfp)", "v(rfn)", f"v({probe('core_p')})", f"v({probe('core_n')})", "v(ifp)", "v(ifn)"]
    control = f"""
save {' '.join(nodes)}
tran {STEP:g} {STOP:g} 0 {STEP:g}
wrdata core_drive.txt {' '.join(nodes)}
"""
    title = ("Budget diagnostic: core driven by a linear controlled source (VCCS of Gm times the pin voltage), "
             "MN and MP gates held at rest, two tones at -15 dBm each, LO running")
    corner.simulate("core_drive", title, body, control, wiring=core_drive_wiring(ports, gates, gm))
    return spectrum.read_wrdata(corner.folder / "core_drive.txt")


def core_impedance(corner):
    """Differential output impedance of the core without the buffer at IF_HZ, LO at balance, as R and C per side."""
    body = twotone_stimulus().text("SUPPLY", "LO", "RF", "DUT", "IF LOAD", cell="mlm_core_output")
    difference = f"v({probe('core_p')}) - v({probe('core_n')})"
    control = f"""
ac lin 1 {IF_HZ:g} {IF_HZ:g}
let z_real = real({difference})
let z_imag = imag({difference})
print z_real
print z_imag
"""
    text = corner.simulate("core_impedance", "Budget: core output impedance without the IF buffer, LO at balance", body, control,
                           wiring=core_output_wiring())
    found = printed(text, ["z_real", "z_imag"], "core_impedance.log")
    return side_impedance(complex(found["z_real"], found["z_imag"]))


def side_impedance(differential, freq=IF_HZ):
    """Parallel R and C per side of a balanced differential impedance."""
    if differential == 0:
        raise BudgetError("core output impedance is zero")
    admittance = 2 / differential
    resistance, capacitance = 1 / admittance.real if admittance.real > 0 else math.inf, admittance.imag / (2 * math.pi * freq)
    if not (0 < resistance < math.inf) or capacitance < 0:
        raise BudgetError(f"core output impedance {differential:.4g} ohm is not a resistance with a shunt capacitance")
    return resistance, capacitance


def buffer_alone(corner, levels, drive, source):
    """The IF buffer and its bias, driven per side by two IF tones through the core's output impedance."""
    resistance, capacitance = source
    p, n = name("core_p").lower(), name("core_n").lower()
    low, high = drive
    body = "\n".join([
        twotone_stimulus().text("SUPPLY", "IF LOAD"),
        f"VTONEP1 drive_p tone_p sin({levels[0]:.6f} {low / 2:.6g} {IF_HZ:g})",
        f"VTONEP2 tone_p 0 sin(0 {high / 2:.6g} {SECOND_IF_HZ:g})",
        f"VTONEN1 drive_n tone_n sin({levels[1]:.6f} {-low / 2:.6g} {IF_HZ:g})",
        f"VTONEN2 tone_n 0 sin(0 {-high / 2:.6g} {SECOND_IF_HZ:g})",
        f"RSOURCEP drive_p {p} {resistance:.6g}",
        f"RSOURCEN drive_n {n} {resistance:.6g}",
        f"CSOURCEP {p} 0 {capacitance:.6g}",
        f"CSOURCEN {n} 0 {capacitance:.6g}",
        f"XDUT vdd 0 {p} {n} ifp ifn mlm_buffer_stage",
    ])
    control = f"""
save v({p}) v({n}) v(ifp) v(ifn)
tran {STEP:g} {STOP:g} 0 {STEP:g}
wrdata buffer_alone.txt v({p}) v({n}) v(ifp) v(ifn)
"""
    title = "Budget diagnostic: IF buffer alone, two IF tones from ideal sources through the core's output impedance"
    corner.simulate("buffer_alone", title, body, control, wiring=buffer_stage_wiring())
    return spectrum.read_wrdata(corner.folder / "buffer_alone.txt")


def noise_terms(corner):
    body = noise_stimulus().text("SUPPLY", "LO", "RF", "DUT", "IF LOAD")
    a, b = probe("node_a"), probe("node_b")
    control = f"""
noise v({a},{b}) VRFP lin 1 {RF_HZ:g} {RF_HZ:g}
let s_ab = onoise_spectrum^2
print s_ab
ac lin 1 {RF_HZ:g} {RF_HZ:g}
let h_ab = mag(v({a}) - v({b}))
print h_ab
noise v(ifp,ifn) VRFP lin 1 {IF_HZ:g} {IF_HZ:g}
let s_out_bal = onoise_spectrum^2
print s_out_bal
"""
    text = corner.simulate("noise", "Budget: noise at A-B and at the IF pins, LO held at balance", body, control)
    return printed(text, ["s_ab", "h_ab", "s_out_bal"], "noise.log")


def mismatch_offsets(corner):
    body = offset_stimulus().text("SUPPLY", "LO", "RF SOURCE AT REST", "DUT", "IF LOAD")
    control = f"""
op
let if_offset = v(ifp) - v(ifn)
let core_offset = v({probe('core_p')}) - v({probe('core_n')})
print if_offset
print core_offset
"""
    samples = []
    for seed in MISMATCH_SEEDS:
        header = corner.mismatch_header(seed)
        text = corner.simulate(f"mismatch{seed}", f"Budget: whole mixer operating point, LO at balance, mismatch seed {seed}",
                               body, control, header=header)
        samples.append(printed(text, ["if_offset", "core_offset"], f"mismatch{seed}.log"))
    return samples


# FIGURES

def coefficient_figures(sweep, held, level):
    current = sweep["ia"] - sweep["ib"]
    coefficients, residual = fit_coefficients(sweep["volts"], current)
    g1, g2, g3, g5 = (coefficients[order] for order in (1, 2, 3, 5))
    peak = 2 * source_amplitude(TWO_TONE_DBM)
    rest = np.interp(0.0, sweep["volts"], sweep["vcm_node"])
    shift = (np.interp(peak, sweep["volts"], sweep["vcm_node"]) + np.interp(-peak, sweep["volts"], sweep["vcm_node"])) / 2 - rest
    inside = np.abs(sweep["volts"]) <= SWEEP_HALF * (1 + 1e-9)
    held_coefficients, _ = fit_coefficients(held["volts"], held["ia"] - held["ib"])
    return {
        "level_v": level,
        "g1_ms": 1e3 * g1,
        "g2_ma_v2": 1e3 * g2,
        "g3_ma_v3": 1e3 * g3,
        "g5_ma_v5": 1e3 * g5,
        "poly_iip3_dbm": polynomial_iip3_dbm(g1, g3),
        "current_limit_ma": 1e3 * float(np.max(np.abs(current[inside]))),
        "fit_residual_ua": 1e6 * residual,
        "vcm_shift_mv": 1e3 * float(shift),
        "held_g3_ma_v3": 1e3 * held_coefficients[3],
        "held_poly_iip3_dbm": polynomial_iip3_dbm(held_coefficients[1], held_coefficients[3]),
    }


def stage_figures(record, whole, pin_dbm=TWO_TONE_DBM):
    time = spectrum.column(record, "time")
    in_circuit = current_intercept(spectrum.column(whole, "time"), spectrum.column(whole, "idiff"), pin_dbm)["worse_dbm"]
    intercept = current_intercept(time, spectrum.column(record, "idiff"), pin_dbm)
    vcm = spectrum.column(record, "vcm_node")
    pins = amplitude(record, spectrum.column(record, "pins"), RF_HZ)
    return {
        "fundamental_ma": 1e3 * min(intercept["fundamental_low"], intercept["fundamental_high"]),
        "product_low_ua": 1e6 * intercept["product_low"],
        "product_high_ua": 1e6 * intercept["product_high"],
        "iip3_low_dbm": intercept["low_dbm"],
        "iip3_high_dbm": intercept["high_dbm"],
        "iip3_dbm": intercept["worse_dbm"],
        "in_circuit_iip3_dbm": in_circuit,
        "replay_error_db": intercept["worse_dbm"] - in_circuit,
        "transconductance_ms": 1e3 * intercept["fundamental_low"] / source_amplitude(pin_dbm),
        "pin_transconductance_ms": 1e3 * intercept["fundamental_low"] / pins,
        "vcm_mean_v": window_mean(record, vcm),
        "vcm_ripple_mv": 1e3 * spectrum.tone_amplitude(time, vcm, spectrum.BASE_HZ, START, LENGTH),
    }


def drive_transconductance(short_circuit):
    """Gm per side of the controlled source, so that it injects the transconductor's short-circuit current.

    Its termination is ideal and unloaded, so the differential pin voltage is exactly half the source's.
    """
    if not short_circuit["short_circuit"] > 0:
        raise BudgetError("the transconductor has no short-circuit current")
    return 2 * short_circuit["short_circuit"]


def gain_db(record, output, inputs, out_freq=IF_HZ, in_freq=RF_HZ):
    found = amplitude(record, spectrum.differential(record, *output), out_freq)
    source = amplitude(record, spectrum.differential(record, *inputs), in_freq)
    if found <= 0 or source <= 0:
        raise BudgetError(f"no tone at {out_freq / 1e6:g} MHz out or {in_freq / 1e6:g} MHz in")
    return 20 * math.log10(found / source)


def if_intercept(record, pair, pin_dbm=TWO_TONE_DBM):
    time = spectrum.column(record, "time")
    return spectrum.two_tone_intercept(time, spectrum.differential(record, *pair), pin_dbm, START, LENGTH, (IF_HZ, SECOND_IF_HZ))


def tone_levels(record, pair):
    values = spectrum.differential(record, *pair)
    return amplitude(record, values, IF_HZ), amplitude(record, values, SECOND_IF_HZ)


CORE = (f"v({probe('core_p')})", f"v({probe('core_n')})")
PINS = ("v(rfp)", "v(rfn)")
BUFFER_INPUT = (f"v({name('core_p').lower()})", f"v({name('core_n').lower()})")


def split_figures(stage, whole, core, buffer, without, impedance, gm, pin_dbm=TWO_TONE_DBM):
    """The intercept of each part referred to the mixer input, their gains, and the cascade of parts 1 to 3."""
    transconductor = stage["iip3_dbm"]

    core_intercept = if_intercept(core, CORE, pin_dbm)
    core_gain = gain_db(core, CORE, PINS)
    core_level = tone_levels(core, CORE)
    injected = gm * amplitude(core, spectrum.differential(core, *PINS), RF_HZ)

    buffer_drive = tone_levels(buffer, BUFFER_INPUT)
    buffer_own = if_intercept(buffer, spectrum.IF_PAIR, pin_dbm)
    buffer_intercept = referred_intercept_dbm(pin_dbm, buffer_own, buffer_drive, core_level)
    buffer_gain = 20 * math.log10(buffer_own.fundamental_low / buffer_drive[0])

    whole_intercept = if_intercept(whole, spectrum.IF_PAIR, pin_dbm).iip3_dbm
    whole_gain = gain_db(whole, spectrum.IF_PAIR, PINS)
    whole_core_gain = gain_db(whole, CORE, PINS)
    without_intercept = if_intercept(without, spectrum.IF_PAIR, pin_dbm).iip3_dbm
    without_gain = gain_db(without, spectrum.IF_PAIR, PINS)

    combined = combined_intercept_dbm([transconductor, core_intercept.iip3_dbm, buffer_intercept])
    combined_gain = core_gain + buffer_gain
    split = {
        "tc_iip3_dbm": transconductor,
        "tc_output_ma": stage["transconductance_ms"] * source_amplitude(transconductor),
        "core_iip3_dbm": core_intercept.iip3_dbm,
        "core_oip3_db": core_intercept.iip3_dbm + core_gain,
        "buffer_iip3_dbm": buffer_intercept,
        "buffer_oip3_db": buffer_intercept + combined_gain,
        "whole_iip3_dbm": whole_intercept,
        "whole_oip3_db": whole_intercept + whole_gain,
        "without_iip3_dbm": without_intercept,
        "without_oip3_db": without_intercept + without_gain,
        "combined_iip3_dbm": combined,
        "combined_oip3_db": combined + combined_gain,
        "combined_error_db": combined - whole_intercept,
    }
    gains = {
        "tc_gm_ms": stage["transconductance_ms"],
        "drive_gm_ms": 1e3 * gm,
        "core_gain_db": core_gain,
        "whole_core_gain_db": whole_core_gain,
        "core_transimpedance_ohm": core_level[0] / injected,
        "core_level_mv": 1e3 * core_level[0],
        "source_ohm": impedance[0],
        "source_ff": 1e15 * impedance[1],
        "buffer_drive_mv": 1e3 * buffer_drive[0],
        "buffer_gain_db": buffer_gain,
        "combined_gain_db": combined_gain,
        "whole_gain_db": whole_gain,
        "without_gain_db": without_gain,
    }
    return split, gains


def gain_figures(record, point, vdd):
    pin_side = amplitude(record, spectrum.column(record, "v(rfp)"), RF_HZ)
    pins = amplitude(record, spectrum.differential(record, "v(rfp)", "v(rfn)"), RF_HZ)
    source = amplitude(record, spectrum.differential(record, "v(rfp_src)", "v(rfn_src)"), RF_HZ)
    transconductor = amplitude(record, spectrum.column(record, "tc_a"), RF_HZ)
    quad = amplitude(record, spectrum.column(record, "quad_a"), RF_HZ)
    core = amplitude(record, spectrum.differential(record, *CORE), IF_HZ)
    output = amplitude(record, spectrum.differential(record, *spectrum.IF_PAIR), IF_HZ)
    if min(pin_side, pins, source, transconductor, core) <= 0:
        raise BudgetError("a tone of the single-tone record is zero")

    # XMOP carries part of the quad current at OUTP, so R0 takes the current through XR0P alone.
    load = point["load_p"]
    if not load > 0:
        raise BudgetError(f"current from VDD through {name('load_p')} is {load!r} A")
    gm, alpha = transconductor / pin_side, quad / transconductor
    r0 = (vdd - point["voutp"]) / load
    buffer_gain, gain = output / core, output / pins
    return {
        "gm_ms": 1e3 * gm,
        "alpha": alpha,
        "r0_ohm": r0,
        "load_ma": 1e3 * load,
        "quad_ma": 1e3 * (point["quad1"] + point["quad3"]),
        "abuf": buffer_gain,
        "gc_db": 20 * math.log10(gain),
        "commutation": gain / (alpha * gm * r0 * buffer_gain),
        "gs_db": 20 * math.log10(output / source),
    }


def source_gain(record):
    """IF amplitude over the source's open-circuit amplitude, from a single-tone record."""
    output = amplitude(record, spectrum.differential(record, *spectrum.IF_PAIR), IF_HZ)
    source = amplitude(record, spectrum.differential(record, "v(rfp_src)", "v(rfn_src)"), RF_HZ)
    if output <= 0 or source <= 0:
        raise BudgetError("a tone of the single-tone record is zero")
    return output / source


def overdrive_figures(point):
    return {
        "vgs_v": point["mnp_vgs"],
        "vth_v": point["mnp_vth"],
        "overdrive_v": point["mnp_vgs"] - point["mnp_vth"],
        "vds_v": point["mnp_vds"],
        "vdss_v": point["mnp_vdss"],
        "saturation_margin_v": point["mnp_vds"] - point["mnp_vdss"],
        "ids_ma": 1e3 * point["mnp_ids"],
        "switch_ma": 1e3 * point["quad1"],
        "branch_ua": 1e6 * abs(point["branch_p"]),
        "follower_ua": 1e6 * point["follower_a"],
        "source_ma": 1e3 * abs(point["source_p"]),
    }


def headroom_figures(record, vdd):
    def mean(column):
        return window_mean(record, spectrum.column(record, column))

    def least(*columns):
        return float(min(window(record, column).min() for column in columns))

    def greatest(*columns):
        return float(max(window(record, column).max() for column in columns))

    a, b = f"v({probe('node_a')})", f"v({probe('node_b')})"
    time = spectrum.column(record, "time")
    a_mean = mean(a)
    vlo = mean("v(vlo)")
    trough = least(*CORE)
    quad_ratio = min(least(column) / mean(column) for column in ("quad_a", "quad_b"))
    if_middle = (spectrum.column(record, "v(ifp)") + spectrum.column(record, "v(ifn)")) / 2
    intercept = spectrum.two_tone_intercept(time, spectrum.differential(record, "v(ifp)", "v(ifn)"), TWO_TONE_DBM, START, LENGTH)
    return {
        "a_mean_v": a_mean,
        "a_min_v": least(a, b),
        "a_max_v": greatest(a, b),
        "load_drop_v": mean("v(vdd)") - mean(CORE[0]),
        "out_trough_v": trough,
        "trough_over_a_v": trough - a_mean,
        "vlo_v": vlo,
        "vlo_below_vdd_v": vdd - vlo,
        "vcm_v": mean("v(vcm)"),
        "if_mean_v": window_mean(record, if_middle),
        "if_min_v": least("v(ifp)", "v(ifn)"),
        "if_max_v": greatest("v(ifp)", "v(ifn)"),
        "mp_vsd_min_v": least("mpp_vsd", "mpn_vsd"),
        "quad_min_ratio": quad_ratio,
        "vcm_ripple_mv": 1e3 * spectrum.tone_amplitude(time, spectrum.column(record, "v(vcm)"), spectrum.BASE_HZ, START, LENGTH),
        "mixer_iip3_dbm": intercept.iip3_dbm,
    }


def noise_figures(psd, gain_source):
    s_in_tc = psd["s_ab"] / psd["h_ab"] ** 2
    figure = noise.nf_dsb(s_in_tc, psd["s_out_bal"], gain_source, SOURCE_OHM)
    return {
        "s_in_tc_nv": 1e9 * math.sqrt(s_in_tc),
        "h_ab": psd["h_ab"],
        "s_out_bal_nv": 1e9 * math.sqrt(psd["s_out_bal"]),
        "gs_db": 20 * math.log10(gain_source),
        "tc_term": figure.transconductor_term,
        "out_term": figure.output_term,
        "nf_dsb_db": figure.db,
    }


def offset_figures(samples):
    if len(samples) < 2:
        raise BudgetError(f"{len(samples)} mismatch samples, at least 2 needed")
    output = np.array([sample["if_offset"] for sample in samples])
    core = np.array([sample["core_offset"] for sample in samples])
    if np.ptp(output) == 0 or np.ptp(core) == 0:
        raise BudgetError("every mismatch sample gave the same offset, so mismatch did not act")
    return {
        "if_mean_mv": 1e3 * float(output.mean()),
        "if_sigma_mv": 1e3 * float(output.std(ddof=1)),
        "if_3sigma_mv": 3e3 * float(output.std(ddof=1)),
        "if_worst_mv": 1e3 * float(np.max(np.abs(output))),
        "core_sigma_mv": 1e3 * float(core.std(ddof=1)),
        "core_3sigma_mv": 3e3 * float(core.std(ddof=1)),
    }


def supply_figures(point, vdd):
    figures = {f"{block}_ma": 1e3 * point[f"supply_{name(role).lower()}"] for role, block in BLOCKS.items()}
    figures |= {f"{block}_return_ma": 1e3 * point[f"return_{name(role).lower()}"] for role, block in BLOCKS.items()}
    figures["total_ma"] = 1e3 * point["supply_total"]
    figures["power_mw"] = vdd * figures["total_ma"]
    return figures


# BUDGET

def budget(corner):
    # OPERATING POINTS
    # With an extracted netlist, each run that also probes devices is made twice: on the netlist given for
    # the block-level figures and on the schematic for the device-level ones.
    device_point = operating_point(corner, devices=True)
    point = operating_point(corner, devices=False) if corner.split else device_point
    level = point["va"]

    # TRANSCONDUCTOR SWEEPS
    tables = {"coefficients": coefficient_figures(transconductor_sweep(corner, level),
                                                  transconductor_sweep(corner, level, point["vcm"]), level)}

    # GAIN
    single = mixer_single_tone(corner, devices=True)
    tables["gain"] = gain_figures(single, device_point, corner.vdd)
    tables["overdrive"] = overdrive_figures(device_point)
    gain_source = source_gain(mixer_single_tone(corner, devices=False) if corner.split else single)

    # INTERCEPT SPLIT
    two_tone = mixer_two_tone(corner, devices=True)
    tables["headroom"] = headroom_figures(two_tone, corner.vdd)
    whole = mixer_two_tone(corner, devices=False, label="two_tone_block", netlist=corner.netlist) if corner.split else two_tone
    short_circuit = transconductor_short_circuit(corner, level)
    tables["stage_two_tone"] = stage_figures(transconductor_replay(corner, whole), whole) | {
        "short_circuit_ms": 1e3 * short_circuit["short_circuit"], "pin_ratio": short_circuit["pin_ratio"]}
    gm = drive_transconductance(short_circuit)
    core = core_drive(corner, (point["vrfp"], point["vrfn"]), gm)
    impedance = core_impedance(corner)
    buffer = buffer_alone(corner, (point["voutp"], point["voutn"]), tone_levels(core, CORE), impedance)
    without = mixer_without_branches(corner)
    tables["split"], tables["split_gains"] = split_figures(tables["stage_two_tone"], whole, core, buffer, without, impedance, gm)

    # NOISE, OFFSET AND SUPPLY
    tables["noise"] = noise_figures(noise_terms(corner), gain_source)
    samples = mismatch_offsets(corner)
    tables["offset"] = offset_figures(samples)
    tables["supply"] = supply_figures(point, corner.vdd)
    extra = {"offset_samples_mv": {label: [1e3 * sample[f"{label}_offset"] for sample in samples] for label in ("if", "core")}}
    return tables, extra


MAIN_FIGURES = [
    ("g1_ms", "coefficients", "g1_ms"),
    ("g2_ma_v2", "coefficients", "g2_ma_v2"),
    ("g3_ma_v3", "coefficients", "g3_ma_v3"),
    ("g5_ma_v5", "coefficients", "g5_ma_v5"),
    ("current_limit_ma", "coefficients", "current_limit_ma"),
    ("poly_iip3_dbm", "coefficients", "poly_iip3_dbm"),
    ("held_poly_iip3_dbm", "coefficients", "held_poly_iip3_dbm"),
    ("stage_iip3_dbm", "stage_two_tone", "iip3_dbm"),
    ("vcm_ripple_mv", "stage_two_tone", "vcm_ripple_mv"),
    ("gm_ms", "gain", "gm_ms"),
    ("alpha", "gain", "alpha"),
    ("r0_ohm", "gain", "r0_ohm"),
    ("abuf", "gain", "abuf"),
    ("gc_db", "gain", "gc_db"),
    ("commutation", "gain", "commutation"),
    ("mn_overdrive_v", "overdrive", "overdrive_v"),
    ("a_min_v", "headroom", "a_min_v"),
    ("load_drop_v", "headroom", "load_drop_v"),
    ("mp_vsd_min_v", "headroom", "mp_vsd_min_v"),
    ("mixer_iip3_dbm", "headroom", "mixer_iip3_dbm"),
    ("split_core_iip3_dbm", "split", "core_iip3_dbm"),
    ("split_buffer_iip3_dbm", "split", "buffer_iip3_dbm"),
    ("split_without_mp_iip3_dbm", "split", "without_iip3_dbm"),
    ("split_combined_iip3_dbm", "split", "combined_iip3_dbm"),
    ("split_combined_error_db", "split", "combined_error_db"),
    ("nf_dsb_db", "noise", "nf_dsb_db"),
    ("if_offset_3sigma_mv", "offset", "if_3sigma_mv"),
    ("supply_ma", "supply", "total_ma"),
]


def run(environment=os.environ):
    began = clock.monotonic()
    corner = Corner(environment)
    tables, extra = budget(corner)
    for table in tables.values():
        for key, value in table.items():
            if not (isinstance(value, float) and math.isfinite(value)):
                raise BudgetError(f"{key} is {value!r}")
    seconds = clock.monotonic() - began
    result = {
        "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp, **corner.passives,
        "netlists": corner.netlists, "ngspice_runs": corner.runs, "wall_seconds": seconds, "tables": tables, **extra,
    }
    (corner.folder / "budget.json").write_text(json.dumps(result, indent=1) + "\n")
    for label, table, key in MAIN_FIGURES:
        print(f"{label} = {tables[table][key]:.6g}")
    print(f"wall_s = {seconds:.1f}")


# REPORT

TABLES = [
    ("split", "Intercept split",
     "Each part is driven as the whole mixer drives it at two tones of -15 dBm each (2.400 and 2.425 GHz), and its IIP3 is "
     "referred to the available power per tone at the mixer's RF input, from the worse of the two products. "
     "IIP3 plus gain is the output-referred intercept, with the voltage gain from the differential RF pins to that part's "
     "output. The transconductor's output is a current, so its output-referred intercept is given as the differential "
     "drain current at the intercept instead. The rows are:\n\n"
     "1. The transconductor and the bias block alone, through the real source, termination and VCM, with both drains "
     "driven by an ideal file source that replays v(xdut.ia) and v(xdut.ib) of row 4. The products are those of the "
     "differential drain current at 2.375 and 2.450 GHz.\n"
     "2. Diagnostic, judged by no row. The core (multiplier with the IF buffer as its load) is driven by a linear "
     "voltage-controlled current source per side, Gm times the pin voltage of an ideal 100 ohm termination. Gm is set so "
     "that it injects the transconductor's short-circuit current at 2.4 GHz (an AC run with the drains held), and MN and "
     "MP stay in place with their gates held at their rest levels by ideal sources, so they keep their DC and their "
     "nonlinear drain admittance. The products are taken at the multiplier outputs.\n"
     "3. The IF buffer and the bias block alone, driven per side through the core's output impedance at 100 MHz "
     "(an AC run of the core without the buffer, LO at balance) by two IF tones at the level that row 2 gives at its "
     "outputs. The ratio of that level to the drive the buffer actually received refers its intercept back to the input.\n"
     "4. The whole mixer, as the twotone bench drives it, from the budget's own record.\n"
     "5. The whole mixer on a scratch copy of the netlist with XMPP and XMPN deleted from mlm_transconductor.\n"
     "6. Rows 1 to 3 combined as 1/IIP3 = 1/IIP3_1 + 1/IIP3_2 + 1/IIP3_3 in mW, the amplitude-domain sum of third-order "
     "terms in phase, with the gain of rows 2 and 3 in series.\n\n"
     "Note that MN's drain admittance acts in row 1, through the replayed drains, and again in row 2, so the combination "
     "counts that part twice.",
     [("Netlist", "block"), ("Netlist of row 5", "device")], [
         ("tc_iip3_dbm", "1. Transconductor, drains replayed, IIP3 (dBm)"),
         ("tc_output_ma", "1. Transconductor, output intercept current, differential (mA peak)"),
         ("core_iip3_dbm", "2. Core on a controlled source (diagnostic), IIP3 (dBm)"),
         ("core_oip3_db", "2. Core on a controlled source (diagnostic), IIP3 plus gain (dB)"),
         ("buffer_iip3_dbm", "3. IF buffer, IIP3 (dBm)"),
         ("buffer_oip3_db", "3. IF buffer, IIP3 plus gain (dB)"),
         ("whole_iip3_dbm", "4. Whole mixer, IIP3 (dBm)"),
         ("whole_oip3_db", "4. Whole mixer, IIP3 plus gain (dB)"),
         ("without_iip3_dbm", "5. Whole mixer without MP, IIP3 (dBm)"),
         ("without_oip3_db", "5. Whole mixer without MP, IIP3 plus gain (dB)"),
         ("combined_iip3_dbm", "6. Rows 1 to 3 combined, IIP3 (dBm)"),
         ("combined_oip3_db", "6. Rows 1 to 3 combined, IIP3 plus gain (dB)"),
         ("combined_error_db", "Combined minus whole, IIP3 (dB)"),
     ]),
    ("split_gains", "Gains of the split",
     "The gains that refer each part of the intercept split to the input, at the lower tone (2.400 GHz in, 100 MHz out). "
     "The core's gain runs from the pins of row 2's ideal termination to the multiplier outputs, and its transimpedance "
     "from the injected differential current to the same outputs. The IF buffer's source is R and C in parallel per side.",
     [("Netlist", "block"), ("Netlist of row 5", "device")], [
         ("tc_gm_ms", "Transconductor, drain current over source voltage, differential (mS)"),
         ("drive_gm_ms", "Controlled source Gm per side (mS)"),
         ("core_gain_db", "Core, pins to multiplier outputs (dB)"),
         ("whole_core_gain_db", "Whole mixer, pins to multiplier outputs (dB)"),
         ("core_transimpedance_ohm", "Core transimpedance (ohm)"),
         ("core_level_mv", "Core output at -15 dBm per tone (mV peak)"),
         ("source_ohm", "Core output resistance per side at 100 MHz (ohm)"),
         ("source_ff", "Core output capacitance per side at 100 MHz (fF)"),
         ("buffer_drive_mv", "IF buffer input in its own run (mV peak)"),
         ("buffer_gain_db", "IF buffer gain at 100 MHz (dB)"),
         ("combined_gain_db", "Rows 2 and 3 in series, pins to IF (dB)"),
         ("whole_gain_db", "Whole mixer at -15 dBm per tone (dB)"),
         ("without_gain_db", "Whole mixer without MP at -15 dBm per tone (dB)"),
     ]),
    ("coefficients", "Transconductor coefficients",
     "DC sweep of the open-circuit differential source voltage over +-0.6 V in 2 mV steps, through the 50 ohm source halves, "
     "with VCM and VPG from mlm_bias and both drains held at the node A level of the operating point by ideal sources. "
     "The differential drain current is fitted to ninth order over +-0.4 V. The last two rows repeat the sweep with VCM held "
     "at its rest level by an ideal source, to show how much of g3 comes from VCM following the rectified PMOS current at DC.",
     [("Netlist", "block")], [
         ("level_v", "Drain level held (V)"),
         ("g1_ms", "g1 (mS)"),
         ("g2_ma_v2", "g2 (mA/V^2)"),
         ("g3_ma_v3", "g3 (mA/V^3)"),
         ("g5_ma_v5", "g5 (mA/V^5)"),
         ("poly_iip3_dbm", "Polynomial IIP3 from g1 and g3 (dBm)"),
         ("current_limit_ma", "Largest differential current in the sweep (mA)"),
         ("fit_residual_ua", "Fit residual, rms (uA)"),
         ("vcm_shift_mv", "VCM shift at the two-tone peak, +-0.32 V (mV)"),
         ("held_g3_ma_v3", "g3 with VCM held at rest (mA/V^3)"),
         ("held_poly_iip3_dbm", "Polynomial IIP3 with VCM held at rest (dBm)"),
     ]),
    ("stage_two_tone", "Transconductor two-tone intercept",
     "Row 1 of the intercept split in detail: the transconductor with its drains replayed from the whole mixer, over "
     "55 to 95 ns. The transconductance is the differential drain current at 2.400 GHz over the source's open-circuit "
     "voltage, or over the voltage at the pins.",
     [("Netlist", "block")], [
         ("fundamental_ma", "Fundamental current, lower of the two (mA)"),
         ("product_low_ua", "Product at 2.375 GHz (uA)"),
         ("product_high_ua", "Product at 2.450 GHz (uA)"),
         ("iip3_low_dbm", "IIP3 from 2.375 GHz (dBm)"),
         ("iip3_high_dbm", "IIP3 from 2.450 GHz (dBm)"),
         ("iip3_dbm", "IIP3, worse product (dBm)"),
         ("in_circuit_iip3_dbm", "IIP3 of the same current in the whole mixer (dBm)"),
         ("replay_error_db", "Replayed minus in the whole mixer (dB)"),
         ("transconductance_ms", "Transconductance from the source (mS)"),
         ("pin_transconductance_ms", "Transconductance from the pins (mS)"),
         ("short_circuit_ms", "Short-circuit transconductance from the source, drains held, AC (mS)"),
         ("pin_ratio", "Pins over source voltage, AC"),
         ("vcm_mean_v", "VCM mean (V)"),
         ("vcm_ripple_mv", "VCM ripple at 25 MHz (mV)"),
     ]),
    ("gain", "Gain split",
     "Whole mixer with one tone of -30 dBm and the LO running, over 55 to 95 ns. Alpha compares the drain currents (ids) "
     "of XM1 and XM2 with those of MN and MP at node A, and ids leaves out the capacitive terminal currents, so alpha is an estimate. "
     "R0 is the load drop over the current through XR0P at the operating point, because the output source XMOP "
     "carries the rest of the quad current at OUTP.",
     [("Netlist", "device")], [
         ("gm_ms", "Gm per side at 2.4 GHz, MN plus MP (mS)"),
         ("alpha", "Alpha at 2.4 GHz"),
         ("r0_ohm", "R0 (ohm)"),
         ("load_ma", "Load current per side, through XR0P (mA)"),
         ("quad_ma", "Quad current per side, at OUTP (mA)"),
         ("abuf", "A_buf at 100 MHz"),
         ("gc_db", "Gc at the pins (dB)"),
         ("commutation", "Commutation factor, Gc / (alpha Gm R0 A_buf)"),
         ("gs_db", "Gain from the source voltage (dB)"),
     ]),
    ("overdrive", "Operating point",
     "XMNP, and the devices that share its current, at the whole-mixer operating point with the LO at balance.",
     [("Netlist", "device")], [
         ("vgs_v", "VGS (V)"),
         ("vth_v", "vth (V)"),
         ("overdrive_v", "Overdrive, VGS - vth (V)"),
         ("vds_v", "VDS (V)"),
         ("vdss_v", "vdss (V)"),
         ("saturation_margin_v", "VDS - vdss (V)"),
         ("ids_ma", "Drain current (mA)"),
         ("switch_ma", "Quad switch XM1 (mA)"),
         ("branch_ua", "PMOS branch XMPP (uA)"),
         ("follower_ua", "Follower XMFA (uA)"),
         ("source_ma", "Output source XMOP (mA)"),
     ]),
    ("headroom", "Headroom under two tones",
     "Whole mixer with the LO running and two tones of -15 dBm each, over 55 to 95 ns. Minima and maxima cover both sides.",
     [("Netlist", "device")], [
         ("a_mean_v", "Node A mean (V)"),
         ("a_min_v", "Nodes A and B, least (V)"),
         ("a_max_v", "Nodes A and B, greatest (V)"),
         ("load_drop_v", "Load drop, VDD - mean OUTP (V)"),
         ("out_trough_v", "Core output trough (V)"),
         ("trough_over_a_v", "Output trough - node A mean (V)"),
         ("vlo_v", "VLO (V)"),
         ("vlo_below_vdd_v", "VDD - VLO (V)"),
         ("vcm_v", "VCM (V)"),
         ("if_mean_v", "IF pins, mean (V)"),
         ("if_min_v", "IF pins, least (V)"),
         ("if_max_v", "IF pins, greatest (V)"),
         ("mp_vsd_min_v", "MP source-drain, least (V)"),
         ("quad_min_ratio", "Least quad current per node over its mean"),
         ("vcm_ripple_mv", "VCM ripple at 25 MHz (mV)"),
         ("mixer_iip3_dbm", "Whole-mixer IIP3 at the IF pins (dBm)"),
     ]),
    ("noise", "Noise",
     "Noise analyses with the LO held at balance. S_in,tc is the A-B noise at 2.4 GHz over the AC gain from the source's "
     "open-circuit voltage, S_out,bal is the IF noise at 100 MHz, and the gain from the source comes from the -30 dBm transient.",
     [("Netlist", "block")], [
         ("s_in_tc_nv", "S_in,tc (nV/rtHz)"),
         ("h_ab", "A-B over source voltage at 2.4 GHz (V/V)"),
         ("s_out_bal_nv", "S_out,bal (nV/rtHz)"),
         ("gs_db", "Gain from the source voltage (dB)"),
         ("tc_term", "Transconductor term, (pi^2/8) S_in,tc / 4kT0Rs"),
         ("out_term", "Output term, S_out,bal / (2 Gs^2 4kT0Rs)"),
         ("nf_dsb_db", "NF DSB (dB)"),
     ]),
    ("offset", "Offset",
     "Eight operating points of the whole mixer with the LO at balance, on the kit's MOS mismatch sections with seeds 1 to 8. "
     "The coupling capacitors block the core offset from the IF pins.",
     [("Netlist", "block")], [
         ("if_mean_mv", "IF offset, mean (mV)"),
         ("if_sigma_mv", "IF offset, sigma (mV)"),
         ("if_3sigma_mv", "IF offset, 3 sigma (mV)"),
         ("if_worst_mv", "IF offset, largest sample (mV)"),
         ("core_sigma_mv", "Core OUTP-OUTN, sigma (mV)"),
         ("core_3sigma_mv", "Core OUTP-OUTN, 3 sigma (mV)"),
     ]),
    ("supply", "Supply current",
     "Currents through 0 V sources placed in each block's VDD and VSS connections, at the operating point with the LO at balance. "
     "The transconductor's VDD connection biases the MP wells and feeds the branch lift resistors XRLP and XRLN, whose "
     "current returns through the terminations to VCM. The MN current enters through the multiplier and leaves "
     "through the transconductor's VSS.",
     [("Netlist", "block")], [
         ("transconductor_ma", "Transconductor from VDD (mA)"),
         ("multiplier_ma", "Multiplier from VDD (mA)"),
         ("if_buffer_ma", "IF buffer from VDD (mA)"),
         ("bias_ma", "Bias from VDD (mA)"),
         ("transconductor_return_ma", "Transconductor into VSS (mA)"),
         ("multiplier_return_ma", "Multiplier into VSS (mA)"),
         ("if_buffer_return_ma", "IF buffer into VSS (mA)"),
         ("bias_return_ma", "Bias into VSS (mA)"),
         ("total_ma", "Total from the supply (mA)"),
         ("power_mw", "Supply power (mW)"),
     ]),
]


def three_figures(value):
    if not math.isfinite(value):
        raise BudgetError(f"{value!r} is not a number")
    if value == 0:
        return "0"
    rounded = float(f"{value:.3g}")
    if abs(rounded) < 1e-3:
        return f"{rounded:.2e}"
    decimals = max(0, 2 - math.floor(math.log10(abs(rounded))))
    return f"{rounded:.{decimals}f}"


def load(path):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path}: {error}") from error
    if not isinstance(result, dict) or not isinstance(result.get("tables"), dict):
        raise BudgetError(f"{path}: no tables")
    for key in ("corner", "process", "vdd", "temp", "wall_seconds", "ngspice_runs"):
        if key not in result:
            raise BudgetError(f"{path}: no {key}")
    netlists = result.get("netlists")
    if not isinstance(netlists, dict) or not all(isinstance(netlists.get(level), str) and netlists[level] for level in ("block", "device")):
        raise BudgetError(f"{path}: netlists must name the block and device netlists")
    for table, _, _, _, rows in TABLES:
        for key, _ in rows:
            value = result["tables"].get(table, {}).get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise BudgetError(f"{path}: {table}.{key} is missing or not a number")
    return result


def report(paths):
    results = [load(path) for path in paths]
    if not results:
        raise BudgetError("no budget.json given")
    corners = [result["corner"] for result in results]
    if len(set(corners)) != len(corners):
        raise BudgetError(f"corner given twice among {', '.join(corners)}")

    lines = [
        "# Error budget",
        "",
        f"This file is generated by `make budget` from metrolinear/budget.py, which runs `{RUN_COMMAND}` "
        f"and reads budget.json from each corner's folder under {RUN_FOLDER}. "
        "Each table names the netlist that it was simulated on. Figures that probe devices run on the schematic "
        "cells from ip/ whenever the netlist given is extracted, and block-level figures run on the netlist given.",
        "",
    ]
    header = "| Quantity | " + " | ".join(corners) + " |"
    rule = "|---|" + "---|" * len(corners)
    conditions = [
        ("Process", [result["process"] for result in results]),
        ("VDD (V)", [three_figures(result["vdd"]) for result in results]),
        ("Temperature (C)", [f"{result['temp']:g}" for result in results]),
        ("Passives", [f"res {result.get('res', 'typ')}, cap {result.get('cap', 'typ')}" for result in results]),
        ("ngspice runs", [str(result["ngspice_runs"]) for result in results]),
        ("Wall time (s)", [f"{result['wall_seconds']:.0f}" for result in results]),
    ]
    lines += ["## Corners", "", header, rule]
    lines += [f"| {label} | " + " | ".join(values) + " |" for label, values in conditions]
    lines.append("")
    for table, heading, sentence, netlists, rows in TABLES:
        lines += [f"## {heading}", "", sentence, "", header, rule]
        for label, level in netlists:
            lines.append(f"| {label} | " + " | ".join(result["netlists"][level] for result in results) + " |")
        for key, label in rows:
            lines.append(f"| {label} | " + " | ".join(three_figures(result["tables"][table][key]) for result in results) + " |")
        lines.append("")
    return "\n".join(lines)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if arguments and arguments[0] == "report":
            print(report(arguments[1:]), end="")
        elif not arguments:
            run()
        else:
            sys.exit("usage: python3 -m metrolinear.budget [report BUDGET.json ...]")
    except (BudgetError, spectrum.WaveformError, noise.NoiseError) as error:
        sys.exit(f"budget: {error}")


if __name__ == "__main__":
    main()
