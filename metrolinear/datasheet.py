import argparse
import csv
import fnmatch
import json
import math
import os
import re
import sys
import time as clock
import tomllib
from pathlib import Path

import numpy as np

from metrolinear import budget, model, spectrum
from metrolinear.budget import BudgetError
from metrolinear.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "mixer.toml"
PENDING = ROOT / "signoff" / "pending"
DOC = ROOT / "doc"
SCRATCH = ROOT / "build" / "datasheet"

CORNERS = ("tt", "slow_cold", "fast_hot")
CORE = {"mlm_transconductor", "mlm_multiplier"}

IF_HZ = budget.IF_HZ
RF_SWEEP_HZ = [2.2e9 + 100e6 * step for step in range(5)]
TONE_DBM = [-25.0, -20.0, -15.0, -10.0, -5.0]
MODEL_DBM = [-30 + 2.5 * step for step in range(17)]
REFERENCE_DBM = budget.TWO_TONE_DBM
NOISE_SWEEP = "dec 10 1meg 1g"
START, LENGTH, STOP, STEP = budget.START, budget.LENGTH, budget.STOP, budget.STEP

DPI = 100
FIGURE_INCHES = (6.0, 3.6)


class DatasheetError(RuntimeError):
    pass


# STIMULUS

def retuned(lines, old, new):
    """Lines with every sin() source at old Hz moved to new Hz, at least one of them."""
    moved, count = [], 0
    for line in lines:
        match = re.search(r"\bsin\s*\(([^)]*)\)", line, re.IGNORECASE)
        if match:
            fields = match[1].split()
            if len(fields) >= 3 and abs(budget.spice_number(fields[2]) - old) <= 1:
                fields[2] = f"{new:g}"
                line = line[:match.start(1)] + " ".join(fields) + line[match.end(1):]
                count += 1
        moved.append(line)
    if count == 0:
        raise DatasheetError(f"no sine source at {old / 1e6:g} MHz among {lines}")
    return moved


def body(stimulus, params=None, sections=None):
    sections = stimulus.sections | (sections or {})
    chosen = ("SUPPLY", "LO", "RF", "IF LOAD")
    return "\n".join([*(params or stimulus.params), stimulus.dut(), *("\n".join(sections[section]) for section in chosen)])


# CURVES

def record(corner, label, title, text, nodes):
    control = f"""
save {' '.join(nodes)}
tran {STEP:g} {STOP:g} 0 {STEP:g}
wrdata {label}.txt {' '.join(nodes)}
"""
    corner.simulate(label, title, text, control)
    return read_record(corner.folder / f"{label}.txt")


def read_record(path, scale="time"):
    try:
        return spectrum.read_wrdata(path, scale=scale)
    except spectrum.WaveformError as error:
        raise DatasheetError(str(error)) from None


def frequency_sweep(corner):
    stimulus = budget.mixing_stimulus()
    gains = []
    for rf in RF_SWEEP_HZ:
        sections = {"LO": retuned(stimulus.sections["LO"], budget.LO_HZ, rf - IF_HZ),
                    "RF": retuned(stimulus.sections["RF"], budget.RF_HZ, rf)}
        label = f"gain_{rf / 1e6:.0f}"
        title = f"Datasheet: whole mixer, one tone at {budget.GAIN_DBM:g} dBm and {rf / 1e9:g} GHz, LO {(rf - IF_HZ) / 1e9:g} GHz"
        found = record(corner, label, title, body(stimulus, sections=sections), ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"])
        gains.append(float(spectrum.conversion_gain_db(found, START, LENGTH, IF_HZ, rf)))
    return {"pin_dbm": budget.GAIN_DBM, "rf_hz": RF_SWEEP_HZ, "lo_hz": [rf - IF_HZ for rf in RF_SWEEP_HZ], "gain_db": gains}


def tones(intercept):
    return {"fundamental_low_v": float(intercept.fundamental_low), "fundamental_high_v": float(intercept.fundamental_high),
            "product_low_v": float(intercept.product_low), "product_high_v": float(intercept.product_high),
            "iip3_dbm": float(intercept.iip3_dbm), "iip3_low_dbm": float(intercept.low_dbm),
            "iip3_high_dbm": float(intercept.high_dbm)}


def joined(points):
    return {key: [point[key] for point in points] for key in points[0]}


def level_sweep(corner):
    stimulus = budget.twotone_stimulus()
    points = []
    for level in TONE_DBM:
        label = f"twotone_{level:+.0f}".replace("+", "p").replace("-", "m")
        title = f"Datasheet: whole mixer, two tones at {level:g} dBm each, LO running"
        found = record(corner, label, title, body(stimulus, stimulus.params_at(level)), ["v(ifp)", "v(ifn)"])
        output = spectrum.differential(found, *spectrum.IF_PAIR)
        points.append(tones(spectrum.two_tone_intercept(found["time"], output, level, START, LENGTH)))
    return {"pin_dbm": TONE_DBM, **joined(points)}


def noise_density(corner):
    """Differential IF output noise against frequency, LO held at balance as in the noise bench."""
    control = f"""
noise v(ifp,ifn) VRFP {NOISE_SWEEP}
setplot noise1
let density = onoise_spectrum
wrdata noise_density.txt density
"""
    text = body(budget.noise_stimulus())
    corner.simulate("noise_density", "Datasheet: IF output noise density, LO held at balance", text, control)
    table = read_record(corner.folder / "noise_density.txt", "frequency")
    if "density" not in table or not np.all(table["density"] > 0):
        raise DatasheetError("noise_density.txt holds no positive density column")
    return {"frequency_hz": table["frequency"].tolist(), "density_nv": (1e9 * table["density"]).tolist()}


def curves(environment=os.environ):
    began = clock.monotonic()
    corner = budget.Corner(environment)
    found = {
        "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp, **corner.passives,
        "netlist": corner.netlists["block"], "extracted": corner.extracted,
        "frequency": frequency_sweep(corner), "two_tone": level_sweep(corner), "noise": noise_density(corner),
    }
    found["wall_seconds"] = clock.monotonic() - began
    found["ngspice_runs"] = corner.runs
    (corner.folder / "curves.json").write_text(json.dumps(found, indent=1) + "\n")

    reference = found["two_tone"]["pin_dbm"].index(REFERENCE_DBM)
    figures = {f"gain_{rf / 1e6:.0f}_db": gain for rf, gain in zip(RF_SWEEP_HZ, found["frequency"]["gain_db"])}
    figures["iip3_dbm"] = found["two_tone"]["iip3_dbm"][reference]
    figures["noise_100m_nv"] = float(np.interp(IF_HZ, found["noise"]["frequency_hz"], found["noise"]["density_nv"]))
    for label, value in figures.items():
        if not math.isfinite(value):
            raise DatasheetError(f"{label} is {value!r}")
        print(f"{label} = {value:.6g}")
    print(f"wall_s = {found['wall_seconds']:.1f}")


# READING

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_values(path):
    """signoff's values.csv as {row: {"unit", "netlist", "corners": {corner: [(value, where), ...]}}}."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: first line is not {','.join(VALUES_HEADER)}")
    # A 3 sigma row gives two values under one place, so a place may repeat.
    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = (field.strip() for field in fields)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not name or not where or not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: a row needs a name, a place and a finite value")
        row = rows.setdefault(name, {"unit": unit, "netlist": netlist, "corners": {}})
        if (row["unit"], row["netlist"]) != (unit, netlist):
            raise DatasheetError(f"{path}:{number}: {name} changes its unit or netlist")
        row["corners"].setdefault(where.split()[0].rstrip(","), []).append((value, where))
    if not rows:
        raise DatasheetError(f"{path}: no values")
    return rows


def table_cells(line):
    cells = [cell.replace("\\|", "|").strip() for cell in re.split(r"(?<!\\)\|", line.strip())]
    if len(cells) < 2 or cells[0] or cells[-1]:
        raise DatasheetError(f"{line!r} is not a table line")
    return cells[1:-1]


def read_table(path):
    """signoff's table.md as {about: {"limit", "status"}}."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: no header {' | '.join(TABLE_HEADER)}")
    found = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = table_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, expected {len(TABLE_HEADER)}")
        found[cells[0]] = {"limit": cells[1], "status": cells[7]}
    return found


def configuration(path=CONFIG):
    """The rows and corners of a configuration, its included files first."""
    path = Path(path)
    try:
        settings = tomllib.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    rows, corners = [], []
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = configuration(ROOT / name)
        rows += inner["rows"]
        corners += inner["corners"]
    rows += settings.get("spec", [])
    corners += settings.get("corner", [])
    return {"rows": rows, "corners": corners}


def read_pending(path=PENDING):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    found = []
    for line in lines:
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            found.append((key, reason.strip()))
    return found


def pending_reason(pending, row, config="mixer"):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatch(config, parts[0]) and fnmatch.fnmatch(row, parts[2]):
            return reason
    return None


def load_json(path, keys):
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    missing = [key for key in keys if not isinstance(found, dict) or key not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return found


def read_curves(path):
    found = load_json(path, ["corner", "netlist", "frequency", "two_tone", "noise"])
    checks = [("frequency", ["rf_hz", "gain_db"]), ("two_tone", ["pin_dbm", "fundamental_low_v", "fundamental_high_v",
              "product_low_v", "product_high_v", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm"]),
              ("noise", ["frequency_hz", "density_nv"])]
    for part, keys in checks:
        lengths = set()
        for key in keys:
            values = found[part].get(key) if isinstance(found[part], dict) else None
            if not isinstance(values, list) or not values or not all(number(value) for value in values):
                raise DatasheetError(f"{path}: {part}.{key} is not a list of numbers")
            lengths.add(len(values))
        if len(lengths) != 1:
            raise DatasheetError(f"{path}: the lists of {part} differ in length")
    if REFERENCE_DBM not in found["two_tone"]["pin_dbm"]:
        raise DatasheetError(f"{path}: no two-tone point at {REFERENCE_DBM:g} dBm")
    return found


def read_model(path):
    found = load_json(path, ["corner", "vdd", "netlist", "parameters", "transistor_gain_db", "model"])
    sweep = found["model"]
    for key in ("gain_db", "iip3_dbm", "p1db_dbm"):
        if not number(sweep.get(key)):
            raise DatasheetError(f"{path}: model.{key} is not a number")
    levels, gains = sweep.get("power_dbm"), sweep.get("power_gain_db")
    if not (isinstance(levels, list) and isinstance(gains, list) and len(levels) == len(gains) >= 3
            and all(map(number, levels + gains))):
        raise DatasheetError(f"{path}: model.power_dbm and model.power_gain_db are not two lists of equal length")
    return found


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# PROVENANCE

def netlist_of(folder, schematic):
    """The cells that came extracted, none on the schematic, read from the cells.spice that signoff left in a run folder."""
    path = Path(folder) / "cells.spice"
    try:
        cells = budget.subcircuits(path.read_text(), str(path))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    absent = sorted(set(schematic) - set(cells))
    if absent:
        raise DatasheetError(f"{path}: no subcircuit {', '.join(absent)}")
    return sorted(cell for cell in schematic if not budget.same_cell(cells[cell], schematic[cell]))


def source_label(extracted):
    if not extracted:
        return "schematic"
    return "extracted core" if set(extracted) == CORE else "extracted " + ", ".join(extracted)


def bench_sources(table, benches):
    """Source label of each bench's runs in a table run folder, from every run's own netlist."""
    schematic = budget.subcircuits(budget.schematic_text(), "ip/")
    found = {}
    for bench in benches:
        folders = sorted(path.parent for path in (Path(table) / "spec" / bench).glob("*/cells.spice"))
        if not folders:
            raise DatasheetError(f"{table}: no run of bench {bench} with its cells.spice")
        labels = sorted({source_label(netlist_of(folder, schematic)) for folder in folders})
        found[bench] = " and ".join(labels)
    return found


# FORMATTING

def figure_text(value):
    try:
        return budget.three_figures(value)
    except BudgetError as error:
        raise DatasheetError(str(error)) from None


def signed(value):
    return ("+" if value > 0 else "") + figure_text(value)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "reported"
    return text + ", stretch" * bool(row.get("stretch") and (low is not None or high is not None))


def corner_text(points):
    """One table cell from the values of a row at one corner: a value, or the span of its samples."""
    if not points:
        return ""
    numbers = [value for value, _ in points]
    details = [where.split(None, 1)[1].lstrip(", ") if len(where.split(None, 1)) > 1 else "" for _, where in points]
    if len(points) == 1:
        return figure_text(numbers[0]) + (f" ({details[0]})" if details[0] else "")
    span = f"{figure_text(min(numbers))} to {figure_text(max(numbers))}"
    if all(re.fullmatch(r"sample \d+", detail) for detail in details):
        return f"{span} ({len(points)} samples)"
    common = sorted(set(details))
    return f"{span} ({common[0]})" if len(common) == 1 else span


def cell(text):
    return str(text).replace("|", "\\|")


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(value) for value in row) + " |" for row in rows]
    return lines


# INTERCEPT LINES

def decibels(amplitude):
    if not (number(amplitude) and amplitude > 0):
        raise DatasheetError(f"amplitude {amplitude!r} has no level in dB")
    return 20 * math.log10(amplitude)


def intercept_lines(pin_dbm, fundamental_db, product_db, levels):
    """Slope-1 and slope-3 lines through a fundamental and its third-order product measured at pin_dbm.

    Returns both lines over levels and the point (input dBm, output dB) where they meet.
    """
    if not all(map(number, (pin_dbm, fundamental_db, product_db))):
        raise DatasheetError("intercept lines need a finite level, fundamental and product")
    levels = np.asarray(levels, float)
    meet = pin_dbm + (fundamental_db - product_db) / 2
    return (fundamental_db + (levels - pin_dbm), product_db + 3 * (levels - pin_dbm),
            (float(meet), float(fundamental_db + meet - pin_dbm)))


def worse_side(two_tone, index):
    """'low' when the 75 MHz product gives the lower intercept at this point, else 'high'."""
    return "low" if two_tone["iip3_low_dbm"][index] <= two_tone["iip3_high_dbm"][index] else "high"


def model_two_tone(found, folder):
    """The model's tone levels over MODEL_DBM, rerun from the parameters of a model bench run."""
    model.check_osdi()
    card = model.model_card({label: float(value) for label, value in found["parameters"].items()}, model.design_values())
    stimulus = budget.twotone_stimulus()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    points = []
    for index, level in enumerate(MODEL_DBM):
        label = f"model_twotone_{index:02d}"
        run = model.run_model(folder, label, stimulus, card, found["vdd"], level)
        output = spectrum.differential(run, *spectrum.IF_PAIR)
        points.append(tones(spectrum.two_tone_intercept(run["time"], output, level, START, LENGTH)))
    return {"pin_dbm": MODEL_DBM, **joined(points)}


# FIGURES

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(plot, figure, path, footer):
    figure.text(0.01, 0.01, footer, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plot.close(figure)
    return path


def gain_figure(curves, path, footer, limit):
    plot = pyplot()
    figure, axes = plot.subplots(figsize=FIGURE_INCHES)
    sweep = curves["frequency"]
    axes.plot([rf / 1e9 for rf in sweep["rf_hz"]], sweep["gain_db"], "o-", color="C0", label="transistors")
    axes.axhline(limit, color="C3", linestyle=":", linewidth=1, label="conv_gain limit, at 2.4 GHz")
    axes.set_ylim(min(limit, *sweep["gain_db"]) - 1, max(sweep["gain_db"]) + 1)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_xlabel("RF frequency (GHz), LO 100 MHz below")
    axes.set_ylabel("Conversion gain (dB)")
    axes.grid(True, alpha=0.3)
    return save(plot, figure, path, footer)


def two_tone_figure(curves, modelled, path, footer):
    plot = pyplot()
    figure, axes = plot.subplots(figsize=FIGURE_INCHES)
    measured = curves["two_tone"]
    reference = measured["pin_dbm"].index(REFERENCE_DBM)
    side = worse_side(measured, reference)
    fundamental, product = f"fundamental_{side}_v", f"product_{side}_v"
    tone_mhz = IF_HZ / 1e6 if side == "low" else budget.SECOND_IF_HZ / 1e6
    product_mhz = 2 * tone_mhz - (budget.SECOND_IF_HZ / 1e6 if side == "low" else IF_HZ / 1e6)

    axes.plot(modelled["pin_dbm"], [decibels(value) for value in modelled[fundamental]], "-", color="C0", label=f"model, {tone_mhz:g} MHz")
    axes.plot(modelled["pin_dbm"], [decibels(value) for value in modelled[product]], "-", color="C3", label=f"model, {product_mhz:g} MHz")
    axes.plot(measured["pin_dbm"], [decibels(value) for value in measured[fundamental]], "o", color="C0", label=f"transistors, {tone_mhz:g} MHz")
    axes.plot(measured["pin_dbm"], [decibels(value) for value in measured[product]], "s", color="C3", label=f"transistors, {product_mhz:g} MHz")

    first, third, (meet, output) = intercept_lines(REFERENCE_DBM, decibels(measured[fundamental][reference]),
                                                   decibels(measured[product][reference]), [REFERENCE_DBM, REFERENCE_DBM])
    span = np.array([min(MODEL_DBM), max(meet, max(MODEL_DBM))])
    first, third, _ = intercept_lines(REFERENCE_DBM, decibels(measured[fundamental][reference]),
                                      decibels(measured[product][reference]), span)
    axes.plot(span, first, "--", color="0.4", linewidth=0.8, label=f"slopes 1 and 3 from {REFERENCE_DBM:g} dBm")
    axes.plot(span, third, "--", color="0.4", linewidth=0.8)
    axes.plot([meet], [output], "kx")
    axes.annotate(f"IIP3 {signed(meet)} dBm", (meet, output), textcoords="offset points", xytext=(-70, 6), fontsize=8)

    lowest = min(decibels(value) for value in measured[product] + modelled[product])
    axes.set_ylim(lowest - 5, output + 10)
    axes.set_xlim(span[0], span[1] + 2)
    axes.set_xlabel("Input power per tone (dBm)")
    axes.set_ylabel("IF tone, differential (dBV peak)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    return save(plot, figure, path, footer)


def compression_figure(found, path, footer):
    plot = pyplot()
    figure, axes = plot.subplots(figsize=FIGURE_INCHES)
    sweep = found["model"]
    axes.plot(sweep["power_dbm"], sweep["power_gain_db"], "-", color="C0", label="model")
    point = sweep["p1db_dbm"]
    axes.plot([point], [np.interp(point, sweep["power_dbm"], sweep["power_gain_db"])], "kx")
    axes.annotate(f"1 dB point {signed(point)} dBm", (point, np.interp(point, sweep["power_dbm"], sweep["power_gain_db"])),
                  textcoords="offset points", xytext=(-120, -24), fontsize=8)
    axes.plot([budget.GAIN_DBM], [found["transistor_gain_db"]], "o", color="C1", label="transistors, mixing stimulus")
    axes.set_xlabel("Input power (dBm)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    return save(plot, figure, path, footer)


def noise_figure(curves, path, footer):
    plot = pyplot()
    figure, axes = plot.subplots(figsize=FIGURE_INCHES)
    density = curves["noise"]
    axes.semilogx(density["frequency_hz"], density["density_nv"], "-", color="C0")
    axes.axvline(IF_HZ, color="0.6", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("IF output noise, differential (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    return save(plot, figure, path, footer)


# BENCH CONDITIONS

PORTS = {
    # port  direction, use, bench connection
    "VDD": ("supply", "supply, {supply}", "the corner's supply"),
    "VSS": ("ground", "ground", "ground"),
    "RFP": ("input", "RF input, terminated on chip in 100 ohm to VCM", "{rf_side} from the RF source, which rides on VCM"),
    "RFN": ("input", "RF input", "as RFP, opposite phase"),
    "LOP": ("input", "LO input, 120 ohm across LOP and LON, centre tap on VLO", "{lo_side} and {lo_coupling} in series from the LO source"),
    "LON": ("input", "LO input", "as LOP, opposite phase"),
    "IFP": ("output", "IF output, AC-coupled source follower", "{load} to ground"),
    "IFN": ("output", "IF output", "as IFP"),
    "VCM": ("output", "RF common mode, 20 pF on chip", "return of the RF source"),
    "VLO": ("output", "LO common mode, the LO termination's centre tap", "open in the mixing and two-tone benches, return of the LO source in the others"),
}

PREFIXES = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")]


def engineering(value, unit):
    for scale, prefix in PREFIXES:
        if abs(value) >= scale * (1 - 1e-9):
            return f"{value / scale:g} {prefix}{unit}"
    return f"{value:g} {unit}"


def elements(lines, kind, node=None):
    """Name, nodes and value of each element of one kind, optionally only those on one node."""
    found = []
    for line in lines:
        words = line.split()
        if words[0].upper().startswith(kind) and len(words) >= 4 and (node is None or node in (word.lower() for word in words[1:3])):
            found.append((words[0], words[1:3], words[3]))
    return found


def pair_value(lines, kind, nodes, what):
    values = {budget.spice_number(value) for node in nodes for _, _, value in elements(lines, kind, node)}
    if len(values) != 1:
        raise DatasheetError(f"the benches' {what} should be one value on {' and '.join(nodes)}, found {sorted(values)}")
    return values.pop()


def bench_conditions(stimulus=None):
    """RF source, LO source and IF load as the benches' own sections have them."""
    stimulus = stimulus or budget.mixing_stimulus()
    sections = stimulus.sections
    rf_side = pair_value(sections["RF"], "R", ["rfp", "rfn"], "RF source resistors")
    lo_side = pair_value(sections["LO"], "R", ["lop", "lon"], "LO source resistors")
    amplitudes = set()
    for line in sections["LO"]:
        match = re.search(r"\bsin\s*\(([^)]*)\)", line, re.IGNORECASE)
        if match:
            amplitudes.add(abs(budget.spice_number(match[1].split()[1])))
    if len(amplitudes) != 1:
        raise DatasheetError(f"the benches' LO sources have amplitudes {sorted(amplitudes)}, one expected")
    amplitude = amplitudes.pop()
    couplings = {budget.spice_number(value) for _, _, value in elements(sections["LO"], "C")}
    if len(couplings) != 1:
        raise DatasheetError(f"the benches' LO blocking capacitors should be one value, found {sorted(couplings)}")
    return {
        "rf_ohm": 2 * rf_side, "rf_side_ohm": rf_side, "lo_ohm": 2 * lo_side, "lo_side_ohm": lo_side,
        "lo_dbm": 10 * math.log10((2 * amplitude) ** 2 / (8 * 2 * lo_side) / 1e-3), "lo_hz": budget.LO_HZ,
        "lo_coupling_farad": couplings.pop(),
        "load_ohm": pair_value(sections["IF LOAD"], "R", ["ifp", "ifn"], "IF load resistors"),
        "load_farad": pair_value(sections["IF LOAD"], "C", ["ifp", "ifn"], "IF load capacitors"),
    }


def pin_rows(conditions, supply):
    cells = budget.subcircuits(budget.MIXER.read_text(), str(budget.MIXER))
    if "mlm_mixer" not in cells:
        raise DatasheetError(f"{budget.MIXER}: no mlm_mixer")
    ports = [port.upper() for port in cells["mlm_mixer"]["ports"]]
    if sorted(ports) != sorted(PORTS):
        raise DatasheetError(f"mlm_mixer has ports {' '.join(ports)}, the pin table knows {' '.join(PORTS)}")
    words = {
        "supply": supply, "rf_side": engineering(conditions["rf_side_ohm"], "ohm"), "lo_side": engineering(conditions["lo_side_ohm"], "ohm"),
        "lo_coupling": engineering(conditions["lo_coupling_farad"], "F"),
        "load": f"{engineering(conditions['load_ohm'], 'ohm')} in parallel with {engineering(conditions['load_farad'], 'F')}",
    }
    return [[port, PORTS[port][0], PORTS[port][1].format(**words), PORTS[port][2].format(**words)] for port in ports]


# DOCUMENT

DIAGRAM = """\
 RFP, RFN --> mlm_transconductor --IA, IB--> mlm_multiplier --OUTP, OUTN--> mlm_if_buffer --> IFP, IFN
              100 ohm to VCM,                followers, LO quad,            AC-coupled
              MN pair, R + MP (crossed)      R0 loads, output sources       followers
                                                   ^
 LOP, LON -----------------------------------------+ 120 ohm across the pins, centre tap on VLO

 mlm_bias: beta multiplier with start-up, drives VCM (pin), VLO (pin), VPG, VFOL, VBP, VBG, VBN
"""


def label_of(netlist):
    """A run's netlist as model.json writes it, in the words of the datasheet."""
    if netlist == "schematic":
        return "schematic"
    if netlist.startswith("extracted "):
        return source_label([cell.strip() for cell in netlist[len("extracted "):].split(",")])
    raise DatasheetError(f"netlist {netlist!r} is neither the schematic nor extracted cells")


def row_status(row, statuses):
    found = statuses.get(row.get("about") or row["name"])
    return found["status"] if found else None


def spec_rows(config, values, statuses, sources, corners, pending=()):
    known = {row["name"] for row in config["rows"]}
    unknown = sorted(set(values) - known)
    if unknown:
        raise DatasheetError(f"values.csv holds rows that {CONFIG.name} lacks: {', '.join(unknown)}")
    lines, rows = [], []
    for row in config["rows"]:
        name = row["name"]
        bench = row.get("figure", "").rpartition(".")[0]
        found = values.get(name)
        if found and found["unit"] != row.get("unit", ""):
            raise DatasheetError(f"{name}: values.csv gives unit {found['unit']!r}, the configuration {row.get('unit', '')!r}")
        status = row_status(row, statuses)
        if found:
            if bench not in sources:
                raise DatasheetError(f"{name}: no run of bench {bench} in the table run")
            source = f"model (fitted on the {sources[bench]})" if bench == "model" else sources[bench]
        else:
            source = ""
        if status is None and found:
            raise DatasheetError(f"{name} has values in values.csv and no line in table.md")
        status = status or "not in this table run"
        if pending_reason(pending, name) is not None:
            status += ", pending"
        cells = [corner_text(found["corners"].get(corner, [])) if found else "" for corner in corners]
        lines.append([f"`{name}`", limit_text(row), row.get("unit", ""), *cells, source, status])
        rows.append({"name": name, "about": row.get("about", ""), "status": status, "stretch": bool(row.get("stretch")),
                     "found": bool(found)})
    return lines, rows


def open_items(rows, pending):
    lines = []
    unmet = [row for row in rows if row["status"].startswith(("missed", "not measured")) or row["status"].endswith("pending")]
    binding = [row for row in unmet if not row["stretch"]]
    stretch = [row for row in unmet if row["stretch"]]
    for heading, chosen in (("Binding rows that are missed, not measured or pending:", binding),
                            ("Stretch rows that are missed, not measured or pending:", stretch)):
        if chosen:
            lines += [heading, ""] + [f"- `{row['name']}`, {row['status']}" for row in chosen] + [""]
    if not binding:
        lines += ["No binding row is missed, unmeasured or pending in the table run.", ""]
    left = [row for row in rows if not row["found"] and row["status"].startswith("not in this table run")]
    if left:
        lines += ["The table run left out the benches of these rows: " + ", ".join(f"`{row['name']}`" for row in left) + ".", ""]
    if pending:
        lines += ["signoff/pending lists:", ""] + [f"- `{key}`: {reason}" for key, reason in pending] + [""]
    return lines


def image(name, text):
    return f"![{text}]({name})"


def document(parts):
    runs, conditions, corners = parts["runs"], parts["conditions"], parts["corners"]
    curves, found, modelled = parts["curves"], parts["model"], parts["modelled"]
    supply = parts["supply"]
    lines = [
        "# MetroLinear Mixer datasheet",
        "",
        "This file is generated by `make datasheet` from metrolinear/datasheet.py, from the runs listed under Runs.",
        "",
        "MetroLinear is a 1.2 V, 2.4 GHz down-conversion mixer IP for IHP SG13G2. It converts an RF input at 2.4 GHz "
        "with a 2.3 GHz LO to a 100 MHz IF. The RF stage carries a derivative-superposition branch: a weak-inversion PMOS "
        "with a series resistor beside each strong-inversion NMOS transconductor. On the whole mixer the branch moves the "
        "IIP3 by under 0.3 dB at every corner (make branch, extracted core), so the intercept is set by the quad core and "
        "MN's bias.",
        "",
        "The RF input is terminated on chip in 100 ohm. The transconductor's current flows through two low-impedance nodes "
        "(IA and IB) into an LO-driven quad with rppd loads, and AC-coupled source followers drive the IF pins. A "
        "beta-multiplier reference with start-up biases every block and sets the RF and LO common modes.",
        "",
        "```",
        DIAGRAM.rstrip(),
        "```",
        "",
        "## Pins",
        "",
        *markdown_table(["Port", "Direction", "Use", "Bench connection"], parts["pins"]),
        "",
        "## Operating conditions",
        "",
        f"The supply spans {supply} and the temperature {parts['temperature']}. We sign off at three corners, "
        "which reach both ends of both ranges.",
        "",
        *markdown_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors", "HBT"], corners),
        "",
        f"The benches drive RF from a differential {engineering(conditions['rf_ohm'], 'ohm')} source that rides on VCM, "
        "and input power is the available power of that source, per tone. The LO is a "
        f"{round(conditions['lo_dbm']) + 0:g} dBm differential sine at {conditions['lo_hz'] / 1e9:g} GHz from "
        f"{engineering(conditions['lo_ohm'], 'ohm')}, AC-coupled through {engineering(conditions['lo_coupling_farad'], 'F')} "
        "per side in the mixing and two-tone benches and riding on VLO in the others. Each IF pin is loaded by "
        f"{engineering(conditions['load_ohm'], 'ohm')} in parallel with {engineering(conditions['load_farad'], 'F')} to ground.",
        "",
        "## Runs",
        "",
        "\"Extracted core\" means that mlm_transconductor and mlm_multiplier were simulated from their extracted layouts "
        "(capacitance only) and mlm_bias and mlm_if_buffer from their schematics.",
        "",
        *markdown_table(["Run", "Command", "Netlist"], [[label, f"`{command}`", netlist] for label, command, netlist in runs]),
        "",
    ]
    if any("schematic" in netlist for _, _, netlist in runs):
        lines += ["Note that some runs above are on the schematic. Their figures are not sign-off figures, "
                  "because the specification takes every figure after extraction.", ""]
    lines += [
        "## Specification",
        "",
        "Every value below comes from the table run. Source and status are as signoff's table gives them, except that "
        "signoff calls every whole-mixer row \"on the schematic\" while mlm_bias and mlm_if_buffer have no layout, so "
        "Source names the netlist that each bench's runs were read from. A span gives the least and greatest of a "
        "mismatch run's samples, or the mean less and plus 3 sigma.",
        "",
        *markdown_table(["Row", "Limit", "Unit", *parts["corner_names"], "Source", "Status"], parts["spec"]),
        "",
        "What each row measures:",
        "",
        *[f"- `{row['name']}`: {row['about']}" for row in parts["rows"]],
        "",
        "## Open items",
        "",
        *open_items(parts["rows"], parts["pending"]),
    ]

    frequency, two_tone = curves["frequency"], curves["two_tone"]
    reference = two_tone["pin_dbm"].index(REFERENCE_DBM)
    model_reference = modelled["pin_dbm"].index(REFERENCE_DBM)
    curves_source = f"transistors, {parts['curves_label']}"
    lines += [
        "## Curves",
        "",
        "### Conversion gain against RF frequency",
        "",
        f"From the curves run ({curves_source}, corner {curves['corner']}). One tone of {frequency['pin_dbm']:g} dBm with "
        f"the LO 100 MHz below it, so the IF stays at 100 MHz, read over {START * 1e9:g} to {(START + LENGTH) * 1e9:g} ns "
        "as in the mixing bench.",
        "",
        *markdown_table(["RF (GHz)", "LO (GHz)", "Gain (dB)"],
                        [[f"{rf / 1e9:g}", f"{lo / 1e9:g}", figure_text(gain)]
                         for rf, lo, gain in zip(frequency["rf_hz"], frequency["lo_hz"], frequency["gain_db"])]),
        "",
        image("datasheet_gain.png", "Conversion gain against RF frequency"),
        "",
        "### Two-tone products",
        "",
        f"Points from the curves run ({curves_source}, corner {curves['corner']}), with the twotone bench's stimulus "
        f"(2.400 and 2.425 GHz) at each level. Lines from the Verilog-A model, rerun by this generator from the parameters "
        f"of the model run at {found['corner']} (fitted on the {label_of(found['netlist'])}). The figure shows the side whose "
        f"product gives the lower intercept at {REFERENCE_DBM:g} dBm, and the dashed lines of slope 1 and 3 pass through "
        f"the transistor points at {REFERENCE_DBM:g} dBm and meet at the intercept. Tone levels are the "
        "differential IF amplitude in dBV peak. The twotone bench also holds a one-finger copy of MN on each RF pin "
        f"to read its saturation voltage, which this run leaves out, so the intercept at {REFERENCE_DBM:g} dBm can differ from the "
        "`iip3` row by a few hundredths of a dB.",
        "",
        *markdown_table(["Input per tone (dBm)", "100 MHz (dBV)", "75 MHz (dBV)", "125 MHz (dBV)", "150 MHz (dBV)", "IIP3 (dBm)"],
                        [[f"{level:g}", *(figure_text(decibels(two_tone[key][index])) for key in
                          ("fundamental_low_v", "product_low_v", "fundamental_high_v", "product_high_v")),
                          signed(two_tone["iip3_dbm"][index])] for index, level in enumerate(two_tone["pin_dbm"])]),
        "",
        f"At {REFERENCE_DBM:g} dBm per tone the transistors give an IIP3 of {signed(two_tone['iip3_dbm'][reference])} dBm "
        f"and the model {signed(modelled['iip3_dbm'][model_reference])} dBm.",
        "",
        image("datasheet_two_tone.png", "Two-tone fundamental and third-order product against input power"),
        "",
        "### Compression",
        "",
        f"From the model run at {found['corner']} (Verilog-A model fitted on the {label_of(found['netlist'])}), one tone "
        f"swept from {min(found['model']['power_dbm']):g} to {max(found['model']['power_dbm']):g} dBm. The input 1 dB "
        f"compression point is {signed(found['model']['p1db_dbm'])} dBm. The single point is the transistors' gain of the "
        f"same run, {figure_text(found['transistor_gain_db'])} dB at {budget.GAIN_DBM:g} dBm.",
        "",
        image("datasheet_compression.png", "Model conversion gain against input power"),
        "",
        "### Noise",
        "",
        parts["noise_sentence"],
        "",
        f"The curve is the differential IF output noise density with the LO held at balance, from one .noise run of the "
        f"curves run ({curves_source}, corner {curves['corner']}). It reads "
        f"{figure_text(float(np.interp(IF_HZ, curves['noise']['frequency_hz'], curves['noise']['density_nv'])))} nV/rtHz "
        "at 100 MHz. Like the noise figure it is an estimate, because ngspice has no periodic noise analysis.",
        "",
        image("datasheet_noise.png", "IF output noise density at balance"),
        "",
        "## Layout",
        "",
        "The pictures are drawn by `make pictures` from the GDS that `make layout` writes.",
        "",
        image("layout_transconductor.png", "mlm_transconductor layout"),
        "",
        image("layout_multiplier.png", "mlm_multiplier layout"),
        "",
    ]
    return "\n".join(lines)


def noise_sentence(values, sources):
    found = values.get("nf_dsb")
    points = found["corners"].get("tt", []) if found else []
    if len(points) != 1:
        return "The table run holds no noise figure at tt (row `nf_dsb`)."
    return (f"The noise bench gives a double-sideband noise figure of {figure_text(points[0][0])} dB at tt "
            f"({sources['noise']}, row `nf_dsb` of the table run), estimated from .noise with the switches held at balance.")


def write(arguments):
    config = configuration()
    table = Path(arguments.table)
    values = read_values(table / "spec" / "values.csv")
    statuses = read_table(table / "spec" / "table.md")
    pending = read_pending()
    found = read_model(arguments.model)
    curves_found = read_curves(arguments.curves)
    for what, corner in (("model run", found["corner"]), ("curves run", curves_found["corner"])):
        if corner != "tt":
            raise DatasheetError(f"the {what} is at {corner}, the datasheet wants tt")

    rows = {row["name"]: row for row in config["rows"]}
    benches = sorted({rows[name]["figure"].rpartition(".")[0] for name in values if name in rows})
    sources = bench_sources(table, benches)
    curves_label = source_label(curves_found.get("extracted", []))
    runs = [("table", arguments.table_run, " and ".join(sorted(set(sources.values())))),
            ("model", arguments.model_run, f"{label_of(found['netlist'])}, then the Verilog-A model"),
            ("curves", arguments.curves_run, curves_label)]

    corners = [corner for corner in config["corners"] if corner["name"] in CORNERS]
    if [corner["name"] for corner in corners] != list(CORNERS):
        raise DatasheetError(f"{CONFIG}: corners {', '.join(corner['name'] for corner in config['corners'])}, "
                             f"the datasheet wants {', '.join(CORNERS)}")
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    supply = f"{min(supplies):g} to {max(supplies):g} V"
    conditions = bench_conditions()

    if rows.get("conv_gain", {}).get("min") is None:
        raise DatasheetError(f"{CONFIG}: no conv_gain row with a least value")
    gain_limit = rows["conv_gain"]["min"]
    spec, described = spec_rows(config, values, statuses, sources, CORNERS, pending)
    scratch = Path(arguments.scratch)
    scratch.mkdir(parents=True, exist_ok=True)
    modelled = model_two_tone(found, scratch / "model")

    footer = f"curves run at {curves_found['corner']}, transistors, {curves_label}"
    model_footer = f"model run at {found['corner']}, Verilog-A model fitted on the {label_of(found['netlist'])}"
    figures = [
        gain_figure(curves_found, scratch / "datasheet_gain.png", footer, gain_limit),
        two_tone_figure(curves_found, modelled, scratch / "datasheet_two_tone.png",
                        f"points: {footer}; lines: Verilog-A model from the {label_of(found['netlist'])} fit"),
        compression_figure(found, scratch / "datasheet_compression.png", model_footer),
        noise_figure(curves_found, scratch / "datasheet_noise.png", f"{footer}, .noise with the LO at balance"),
    ]
    text = document({
        "runs": runs, "conditions": conditions, "supply": supply,
        "temperature": f"{min(temperatures):g} to {max(temperatures):g} C",
        "corners": [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", corner.get("res", "typ"),
                     corner.get("cap", "typ"), corner.get("hbt", "typ")] for corner in corners],
        "pins": pin_rows(conditions, supply), "corner_names": list(CORNERS), "spec": spec, "rows": described,
        "pending": pending, "curves": curves_found, "curves_label": curves_label, "model": found, "modelled": modelled,
        "noise_sentence": noise_sentence(values, sources),
    })

    doc = Path(arguments.doc)
    doc.mkdir(parents=True, exist_ok=True)
    for path in figures:
        path.replace(doc / path.name)
    (doc / "datasheet.md.new").write_text(text)
    (doc / "datasheet.md.new").replace(doc / "datasheet.md")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m metrolinear.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("curves", help="the curves bench, run through signoff sim")
    writer = commands.add_parser("write", help="doc/datasheet.md and its figures from three runs")
    writer.add_argument("--table", required=True, help="folder of a signoff sim run of signoff/mixer.toml")
    writer.add_argument("--table-run", required=True, help="the command that made it")
    writer.add_argument("--model", required=True, help="model.json of a model bench run at tt")
    writer.add_argument("--model-run", required=True)
    writer.add_argument("--curves", required=True, help="curves.json of a curves bench run at tt")
    writer.add_argument("--curves-run", required=True)
    writer.add_argument("--doc", default=str(DOC))
    writer.add_argument("--scratch", default=str(SCRATCH), help="folder for the model reruns")
    options = parser.parse_args(sys.argv[1:] if arguments is None else arguments)
    try:
        if options.command == "curves":
            curves()
        else:
            write(options)
    except (DatasheetError, BudgetError, ModelError, spectrum.WaveformError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
