import json
import math
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from metrolinear import budget, spectrum
from metrolinear.budget import BudgetError, name, probe

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "mixer.va"
OSDI = ROOT / "build" / "model" / "mixer.osdi"
MODULE = "mlm_mixer_model"

SOURCE_OHM = 100.0
RF_HZ, IF_HZ, SECOND_IF_HZ = 2.4e9, 100e6, 125e6
TWO_TONE_DBM, GAIN_DBM = -15.0, -30.0
START, LENGTH, STOP, STEP = 55e-9, 40e-9, 95e-9, 5e-12

# GAIN RECORDS
# One tone needs whole 100 MHz periods only, and its gain over 30 to 50 ns was within 0.003 dB of that
# over 55 to 95 ns at every corner, for the transistors and the model alike.
GAIN_START, GAIN_LENGTH, GAIN_STOP = 30e-9, 20e-9, 50e-9

# The core alone settles in a few ns, because its outputs are read ahead of the coupling network. Its
# b3 from 5 ns on was within 0.7 % of that from 15 ns on at tt and slow_cold.
CORE_START = 5e-9

PIN_HALF = 0.3          # sweep of the differential pin voltage, V
PIN_FIT_HALF = 0.2
FIT_ORDER = 9
PIN_STEP = 2.5e-3
LO_HALF = 0.6           # differential LO pin voltage that the commutation sweep must reach, V
LO_SOURCE_HALF = 0.75   # half the open-circuit LO voltage swept, enough for LO_HALF with the termination at bcs
LO_STEP = 10e-3
SHIFT_AMPS = 50e-6      # differential DC current at A and B for the commutation sweep
COMMUTATION_RESIDUAL = 0.03
POWER_SWEEP_DBM = [float(level) for level in range(-30, 11, 2)]

RUN_COMMAND = "signoff sim signoff/mixer.toml model --corner tt,slow_cold,fast_hot"


class ModelError(RuntimeError):
    pass


# MODEL SOURCE

PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)", re.MULTILINE)
VERILOG_SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "K": 1e3, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                 "f": 1e-15, "a": 1e-18}


def verilog_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([TGMKkmunpfa]?)", text)
    if not match:
        raise ModelError(f"{text!r} is not a Verilog-A number")
    return float(match[1]) * VERILOG_SCALE.get(match[2], 1.0)


def design_values(path=SOURCE):
    """Every parameter of the model with its default, which is the design value for those not fitted."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from error
    values = {label: verilog_number(value) for label, value in PARAMETER.findall(text)}
    if not values:
        raise ModelError(f"{path}: no parameters")
    return values


def model_card(parameters, design):
    unknown = sorted(set(parameters) - set(design))
    if unknown:
        raise ModelError(f"{SOURCE} has no parameter {', '.join(unknown)}")
    for label, value in parameters.items():
        if not (isinstance(value, float) and math.isfinite(value)):
            raise ModelError(f"model parameter {label} is {value!r}")
    words = " ".join(f"{label}={value:.9g}" for label, value in sorted(parameters.items()))
    return f".model mlm_model {MODULE} {words}"


# FITS

def sorted_sweep(table, scale, names):
    """Columns of a sweep ordered by the swept quantity, whichever way it was run."""
    for column in [scale, *names]:
        if column not in table:
            raise ModelError(f"sweep has no column {column} (found {', '.join(table)})")
    order = np.argsort(table[scale], kind="stable")
    swept = table[scale][order]
    if np.any(np.diff(swept) <= 0):
        raise ModelError(f"{scale} repeats a value, so the sweep is not one pass")
    return {column: np.asarray(table[column], float)[order] for column in [scale, *names]}


def covers(values, half, what):
    if len(values) < 8 or values.min() > -half * (1 - 1e-3) or values.max() < half * (1 - 1e-3):
        raise ModelError(f"{what} spans {values.min():.3f} to {values.max():.3f} V, the fit needs +-{half:g} V")


def transconductor_fit(pins, current, half=PIN_FIT_HALF, order=FIT_ORDER):
    """g1, g2, g3 and g5 of the differential current against the pin voltage, and its largest magnitude."""
    covers(pins, half, "transconductor sweep")
    try:
        coefficients, residual = budget.fit_coefficients(pins, current, half, order)
    except BudgetError as error:
        raise ModelError(str(error)) from None
    return {
        "g1": float(coefficients[1]), "g2": float(coefficients[2]), "g3": float(coefficients[3]),
        "g5": float(coefficients[5]), "i_limit": float(np.max(np.abs(current))), "v_fit": half,
        "fit_residual": residual,
    }


def commutation_curve(volts, t_max, v_switch, sharpness, v_offset):
    ratio = (volts - v_offset) / v_switch
    return t_max * ratio / (1 + np.abs(ratio) ** sharpness) ** (1 / sharpness)


def commutation_fit(volts, transresistance, half=LO_HALF):
    """The core's transresistance against the LO pin voltage, as t_max x / (1 + |x|^n)^(1/n), x = (v - v_offset) / v_switch."""
    covers(volts, half, "commutation sweep")
    if not np.all(np.isfinite(transresistance)):
        raise ModelError("commutation sweep holds a value that is not finite")
    edge = transresistance[np.argmax(volts)]
    if edge == 0:
        raise ModelError("the core passes no current at the top of the LO sweep")
    guess = (edge, 0.4 * half, 4.0, 0.0)
    bounds = ([-np.inf, 1e-3 * half, 1.0, -half / 2], [np.inf, 2 * half, 50.0, half / 2])
    try:
        found, _ = curve_fit(commutation_curve, volts, transresistance, p0=guess, bounds=bounds, maxfev=4000)
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"commutation fit failed: {error}") from None
    t_max, v_switch, sharpness, v_offset = (float(value) for value in found)
    residual = float(np.sqrt(np.mean((transresistance - commutation_curve(volts, *found)) ** 2)) / abs(t_max))
    if residual > COMMUTATION_RESIDUAL:
        raise ModelError(f"commutation fit leaves {100 * residual:.1f} % of t_max rms, more than {100 * COMMUTATION_RESIDUAL:g} %")
    return {"t_max": t_max, "v_switch": v_switch, "sharpness": sharpness, "v_offset": v_offset,
            "commutation_residual": residual}


def input_fit(pins, current, freq=RF_HZ, source_ohm=SOURCE_OHM):
    """Transconductance and input admittance per side from an AC run with 1 V of differential source voltage."""
    if pins == 0:
        raise ModelError("AC run put no voltage on the pins")
    admittance = (1 / pins - 1) / source_ohm
    conductance, capacitance = 2 * admittance.real, 2 * admittance.imag / (2 * math.pi * freq)
    if not conductance > 0 or capacitance < 0:
        raise ModelError(f"input admittance {admittance:.4g} S is not a conductance with a shunt capacitance")
    return {"g1": abs(current / pins), "g_in": conductance, "c_in": capacitance}


def side_impedance(freq, parameters):
    """Impedance of one core output to ground in the model, with the buffer's coupling network as its load."""
    omega = 2 * math.pi * freq
    gate = 1 / parameters["r_gate"] + 1j * omega * parameters["c_gate"]
    coupling = 1j * omega * parameters["c_couple"]
    admittance = (1 / parameters["r_out"] + 1j * omega * (parameters["c_out"] + parameters["c_wire"])
                  + coupling * gate / (coupling + gate))
    return 1 / admittance


def output_cubic(phasors, parameters, tones=(IF_HZ, SECOND_IF_HZ)):
    """b3 of a cubic current b3 v^3 across the core outputs that gives the third-order products found.

    phasors maps each frequency (the two tones and both products) to the complex differential output.
    For v = Re(F1 e^jw1t + F2 e^jw2t) the cubic holds 3/4 F1^2 conj(F2) at 2 w1 - w2, and the core's own
    impedance turns that current into the product. The worse product sets b3, with the sign of its real part.
    """
    low, high = sorted(tones)
    needed = [low, high, 2 * low - high, 2 * high - low]
    missing = [freq for freq in needed if freq not in phasors]
    if missing:
        raise ModelError(f"no phasor at {', '.join(f'{freq / 1e6:g} MHz' for freq in missing)}")
    first, second = phasors[low], phasors[high]
    if abs(first) == 0 or abs(second) == 0:
        raise ModelError("a tone of the core record is zero")
    found = []
    for product, drive in ((2 * low - high, first ** 2 * np.conj(second)), (2 * high - low, second ** 2 * np.conj(first))):
        differential = 2 * side_impedance(product, parameters)
        found.append(-4 / 3 * phasors[product] / (differential * drive))
    worse = max(found, key=abs)
    if worse.real == 0:
        raise ModelError("the core's third-order term has no real part")
    return {"b3": math.copysign(abs(worse), worse.real), "b3_low": abs(found[0]), "b3_high": abs(found[1])}


def compression_point(levels, gains, drop=1.0):
    """Input power where the gain has fallen by drop dB from that at the lowest level, interpolated."""
    levels, gains = np.asarray(levels, float), np.asarray(gains, float)
    if levels.ndim != 1 or levels.shape != gains.shape or len(levels) < 3:
        raise ModelError("power sweep needs at least three levels with one gain each")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) <= 0):
        raise ModelError("power sweep repeats a level")
    target = gains[0] - drop
    below = np.nonzero(gains <= target)[0]
    if len(below) == 0:
        raise ModelError(f"gain falls by only {gains[0] - gains.min():.2f} dB up to {levels[-1]:g} dBm")
    index = below[0]
    if index == 0:
        raise ModelError("gain is already compressed at the lowest level")
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


# TRANSISTOR RUNS

def operating_point(corner):
    nodes = {"vcm": "vcm", "vlo": "vlo", "va": probe("node_a"), "vb": probe("node_b"),
             "voutp": probe("core_p"), "voutn": probe("core_n")}
    control = "op\n" + "\n".join(f"let {label} = v({node})\nprint {label}" for label, node in nodes.items())
    body = budget.offset_stimulus().text("SUPPLY", "LO", "RF SOURCE AT REST", "DUT", "IF LOAD")
    text = corner.simulate("op", "Model bench: whole mixer operating point, LO at balance", body, control)
    return budget.printed(text, list(nodes), "op.log")


def transconductor_sweep(corner, level, vcm):
    """DC sweep of the source voltage, VCM held at its rest level and both drains at the node A level."""
    supply = budget.twotone_stimulus().text("SUPPLY")
    body = "\n".join([supply, "VRFP rfp_src vcm dc 0", "ERFN rfn_src vcm rfp_src vcm -1", "RRFP rfp_src rfp 50",
                      "RRFN rfn_src rfn 50", budget.held_drains(level), f"VHOLD vcm 0 dc {vcm:.6f}", budget.STAGE_INSTANCE])
    control = f"""
dc VRFP {-PIN_HALF - 2 * PIN_STEP:g} {PIN_HALF + 2 * PIN_STEP:g} {PIN_STEP:g}
let idiff = i(vib) - i(via)
let pins = v(rfp) - v(rfn)
wrdata tc_sweep.txt idiff pins
"""
    title = ("Model bench: transconductor DC sweep of the source voltage, VCM held at rest and drains at the node A level "
             "by ideal sources")
    corner.simulate("tc_sweep", title, body, control, wiring=budget.rf_stage_wiring())
    table = read_table(corner.folder / "tc_sweep.txt", "v-sweep")
    sweep = sorted_sweep(table, "pins", ["idiff"])
    return sweep["pins"], sweep["idiff"]


def transconductor_ac(corner, level):
    supply = budget.twotone_stimulus().text("SUPPLY")
    body = "\n".join([supply, "VRFP rfp_src vcm dc 0 ac 0.5", "ERFN rfn_src vcm rfp_src vcm -1", "RRFP rfp_src rfp 50",
                      "RRFN rfn_src rfn 50", budget.held_drains(level), budget.STAGE_INSTANCE])
    control = f"""
ac lin 1 {RF_HZ:g} {RF_HZ:g}
let current = i(vib) - i(via)
let pins = v(rfp) - v(rfn)
let current_re = real(current)
let current_im = imag(current)
let pins_re = real(pins)
let pins_im = imag(pins)
print current_re current_im pins_re pins_im
"""
    title = "Model bench: transconductor AC at 2.4 GHz, drains held at the node A level by ideal sources"
    text = corner.simulate("tc_ac", title, body, control, wiring=budget.rf_stage_wiring())
    found = budget.printed(text, ["current_re", "current_im", "pins_re", "pins_im"], "tc_ac.log")
    return complex(found["pins_re"], found["pins_im"]), complex(found["current_re"], found["current_im"])


def lo_lines():
    """The benches' 50 ohm LO source halves, driven at DC from VLO, VLOP sweeping up from balance and VLOM down.

    The benches' sines and blocking capacitors are left out, because a DC sweep would see the capacitors open.
    """
    lines = budget.mixing_stimulus().sections["LO"]
    resistors = {line.split()[2].lower(): line for line in lines if line.split()[0].upper().startswith("R")}
    if sorted(resistors) != ["lon", "lop"] or any(budget.spice_number(line.split()[3]) != 50 for line in resistors.values()):
        raise ModelError(f"the benches' LO section has {list(resistors.values())}, a 50 ohm source half on each pin expected")
    plus, minus = (resistors[pin].split()[1] for pin in ("lop", "lon"))
    return ["VLOP lop_mid vlo dc 0", f"VLOM lop_mid {plus} dc 0", f"ELON {minus} vlo {plus} vlo -1",
            resistors["lop"], resistors["lon"]]


def core_sweep(corner, shift):
    """DC sweep of the LO with a differential DC current drawn from A and B through the core."""
    a, b = name("node_a"), name("node_b")
    extra = f"ISHIFTA {a} VSS dc {shift / 2:.6g}\nISHIFTB {b} VSS dc {-shift / 2:.6g}"
    wiring = budget.mixer_variant("mlm_core_shift", extra=extra)
    stimulus = budget.offset_stimulus()
    body = "\n".join([stimulus.text("SUPPLY", "RF SOURCE AT REST", "IF LOAD"), *lo_lines(), stimulus.dut("mlm_core_shift")])
    label = f"core_sweep_{'plus' if shift > 0 else 'minus'}"

    # Each half starts at balance, because a sweep that starts with the LO far off balance needed gmin
    # stepping for its first point at slow_cold.
    top = LO_SOURCE_HALF + LO_STEP
    control = f"""
dc VLOP 0 {top:g} {LO_STEP:g}
let lo = v(lop) - v(lon)
let out = v({probe('core_p')}) - v({probe('core_n')})
wrdata {label}_up.txt lo out
dc VLOM {LO_STEP:g} {top:g} {LO_STEP:g}
let lo = v(lop) - v(lon)
let out = v({probe('core_p')}) - v({probe('core_n')})
wrdata {label}_down.txt lo out
"""
    title = (f"Model bench: core DC sweep of the LO, {1e6 * shift:g} uA of differential DC current drawn from A and B "
             "by ideal sources, RF source at rest")
    corner.simulate(label, title, body, control, wiring=wiring)
    halves = [read_table(corner.folder / f"{label}_{half}.txt", "v-sweep") for half in ("up", "down")]
    return sorted_sweep(joined(halves), "lo", ["out"]) | {"r_lo": lo_termination(halves[0]["v-sweep"], halves[0]["lo"])}


def lo_termination(source_half, pins, span=0.05, source_ohm=SOURCE_OHM):
    """Resistance across the LO pins from a sweep of half the open-circuit voltage and the pin voltage it gave."""
    source_half, pins = np.asarray(source_half, float), np.asarray(pins, float)
    near = (source_half > 0) & (source_half <= span)
    if near.sum() < 3:
        raise ModelError(f"{near.sum()} LO sweep points within {span:g} V of balance, at least 3 needed")
    ratio = pins[near] / (2 * source_half[near])
    if not np.all((ratio > 0) & (ratio < 1)):
        raise ModelError("LO pins do not lie between the source and zero")
    return float(np.mean(source_ohm * ratio / (1 - ratio)))


def joined(tables):
    names = set(tables[0])
    if any(set(table) != names for table in tables):
        raise ModelError("sweep halves hold different columns")
    return {column: np.concatenate([table[column] for table in tables]) for column in names}


def core_tones(corner, amplitude):
    """The core with the LO running, driven by two differential current tones at A and B through MN's and MP's drains."""
    a, b = name("node_a"), name("node_b")
    lines = []
    for index, freq in enumerate((RF_HZ, RF_HZ + 25e6), start=1):
        lines += [f"ITONEA{index} {a} VSS sin(0 {amplitude / 2:.6g} {freq:g})",
                  f"ITONEB{index} {b} VSS sin(0 {-amplitude / 2:.6g} {freq:g})"]
    wiring = budget.mixer_variant("mlm_core_tones", extra="\n".join(lines))
    stimulus = budget.offset_stimulus()
    body = stimulus.text("SUPPLY", "LO", "RF SOURCE AT REST", "IF LOAD") + "\n" + stimulus.dut("mlm_core_tones")
    outputs = f"v({probe('core_p')}) v({probe('core_n')})"
    control = f"""
save {outputs}
tran {STEP:g} {CORE_START + LENGTH:g} 0 {STEP:g}
wrdata core_tones.txt {outputs}
"""
    title = ("Model bench: core with the LO running, two differential current tones at A and B from ideal sources, "
             "RF source at rest")
    corner.simulate("core_tones", title, body, control, wiring=wiring)
    record = read_table(corner.folder / "core_tones.txt", "time")
    output = spectrum.differential(record, f"v({probe('core_p')})", f"v({probe('core_n')})")
    freqs = (IF_HZ, SECOND_IF_HZ, 2 * IF_HZ - SECOND_IF_HZ, 2 * SECOND_IF_HZ - IF_HZ)
    return {freq: spectrum.tone_phasor(record["time"], output, freq, CORE_START, LENGTH) for freq in freqs}


def transistor_mixing(corner):
    stimulus = budget.mixing_stimulus()
    body = stimulus.text("SUPPLY", "LO", "RF", "DUT", "IF LOAD")
    control = f"""
save v(ifp) v(ifn) v(rfp) v(rfn)
tran {STEP:g} {GAIN_STOP:g} 0 {STEP:g}
wrdata mixing.txt v(ifp) v(ifn) v(rfp) v(rfn)
"""
    corner.simulate("mixing", "Model bench: whole mixer on transistors, mixing bench stimulus", body, control)
    return gain_db(read_table(corner.folder / "mixing.txt", "time"))


def gain_db(record):
    return spectrum.conversion_gain_db(record, GAIN_START, GAIN_LENGTH, base=IF_HZ)


def read_table(path, scale):
    try:
        return spectrum.read_wrdata(path, scale=scale)
    except spectrum.WaveformError as error:
        raise ModelError(str(error)) from None


# MODEL RUNS

def model_deck(title, stimulus, card, vdd, pin_dbm, sections, record, stop=STOP):
    params = stimulus.params_at(pin_dbm)
    dut = stimulus.dut().split()
    instance = " ".join(["NDUT", *dut[1:-1], "mlm_model"])
    lines = [title, f".param vdd={vdd:g}", *params]
    for section in sections:
        lines += [f"* {section}", instance if section == "DUT" else "\n".join(stimulus.sections[section]), ""]
    lines += [card, "", ".control", f"pre_osdi {OSDI}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"wrdata {record} v(ifp) v(ifn) v(rfp) v(rfn)", ".endc", ".end", ""]
    return "\n".join(lines)


def run_model(folder, label, stimulus, card, vdd, pin_dbm, stop=STOP):
    if stimulus.sections.get("DUT") is None:
        raise ModelError(f"{stimulus.path}: no DUT section")
    deck = model_deck(f"Model bench: Verilog-A mixer model, {label}", stimulus, card, vdd, pin_dbm,
                      ("SUPPLY", "LO", "RF", "DUT", "IF LOAD"), f"{label}.txt", stop)
    budget.run_ngspice(folder, label, deck)
    return read_table(Path(folder) / f"{label}.txt", "time")


def check_osdi():
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing; make build compiles it")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise ModelError(f"{OSDI} is older than {SOURCE}; make build compiles it again")


def model_figures(folder, parameters, design, vdd):
    card = model_card(parameters, design)
    mixing, twotone = budget.mixing_stimulus(), budget.twotone_stimulus()
    gain = gain_db(run_model(folder, "model_mixing", mixing, card, vdd, GAIN_DBM, GAIN_STOP))
    record = run_model(folder, "model_twotone", twotone, card, vdd, TWO_TONE_DBM)
    intercept = spectrum.two_tone_intercept(record["time"], spectrum.differential(record, *spectrum.IF_PAIR),
                                            TWO_TONE_DBM, START, LENGTH)
    gains = []
    for level in POWER_SWEEP_DBM:
        sweep = run_model(folder, f"model_power_{level:+g}".replace("+", "p").replace("-", "m"), mixing, card, vdd, level, GAIN_STOP)
        gains.append(float(gain_db(sweep)))
    return {"gain_db": float(gain), "iip3_dbm": float(intercept.iip3_dbm), "iip3_low_dbm": float(intercept.low_dbm),
            "iip3_high_dbm": float(intercept.high_dbm), "power_dbm": POWER_SWEEP_DBM, "power_gain_db": gains,
            "p1db_dbm": compression_point(POWER_SWEEP_DBM, gains)}


# BENCH

def characterise(corner, design):
    point = operating_point(corner)
    pins, current = transconductor_sweep(corner, point["va"], point["vcm"])
    # The linear term is the transconductance at 2.4 GHz, and the sweep's own g1 is kept beside it.
    parameters = transconductor_fit(pins, current)
    residual, g1_dc = parameters.pop("fit_residual"), parameters.pop("g1")
    parameters |= input_fit(*transconductor_ac(corner, point["va"]))

    plus, minus = core_sweep(corner, SHIFT_AMPS), core_sweep(corner, -SHIFT_AMPS)
    if not np.allclose(plus["lo"], minus["lo"], atol=1e-6):
        raise ModelError("the two commutation sweeps reached different LO voltages")
    commutation = commutation_fit(plus["lo"], (plus["out"] - minus["out"]) / (2 * SHIFT_AMPS)) | {"r_lo": plus["r_lo"]}
    residuals = {"fit_residual_ua": 1e6 * residual, "commutation_residual": commutation.pop("commutation_residual")}
    parameters |= commutation

    # The output resistance at balance is lower than with the switches commutated, where they spend most of
    # the LO cycle, so the pole takes t_max and only the capacitance comes from the AC run.
    resistance, capacitance = budget.core_impedance(corner)
    parameters |= {"r_out": abs(parameters["t_max"]), "c_out": capacitance}

    omega = 2 * math.pi * RF_HZ
    pin_ratio = 1 / (1 + SOURCE_OHM * (parameters["g_in"] + 1j * omega * parameters["c_in"]) / 2)
    drive = parameters["g1"] * budget.source_amplitude(TWO_TONE_DBM) * abs(pin_ratio)
    phasors = core_tones(corner, drive)
    cubic = output_cubic(phasors, design | parameters)
    parameters["b3"] = cubic["b3"]
    parameters |= {"v_cm": point["vcm"], "v_lo": point["vlo"]}
    extra = {"g1_dc": g1_dc, "balance_ohm": resistance, "core_tone_ohm": abs(phasors[IF_HZ]) / drive, "b3_low": cubic["b3_low"], "b3_high": cubic["b3_high"],
             "tone_drive_ua": 1e6 * drive}
    return parameters, residuals | extra


FIGURES = [
    ("gain_error_db", lambda found: abs(found["model"]["gain_db"] - found["transistor_gain_db"])),
    ("iip3_dbm", lambda found: found["model"]["iip3_dbm"]),
    ("p1db_dbm", lambda found: found["model"]["p1db_dbm"]),
    ("model_gain_db", lambda found: found["model"]["gain_db"]),
    ("transistor_gain_db", lambda found: found["transistor_gain_db"]),
    ("g1_ms", lambda found: 1e3 * found["parameters"]["g1"]),
    ("g1_dc_ms", lambda found: 1e3 * found["fits"]["g1_dc"]),
    ("g2_ma_v2", lambda found: 1e3 * found["parameters"]["g2"]),
    ("g3_ma_v3", lambda found: 1e3 * found["parameters"]["g3"]),
    ("g5_ma_v5", lambda found: 1e3 * found["parameters"]["g5"]),
    ("current_limit_ma", lambda found: 1e3 * found["parameters"]["i_limit"]),
    ("input_ff", lambda found: 1e15 * found["parameters"]["c_in"]),
    ("commutation_ohm", lambda found: found["parameters"]["t_max"]),
    ("switch_mv", lambda found: 1e3 * found["parameters"]["v_switch"]),
    ("lo_termination_ohm", lambda found: found["parameters"]["r_lo"]),
    ("core_out_ohm", lambda found: found["parameters"]["r_out"]),
    ("balance_ohm", lambda found: found["fits"]["balance_ohm"]),
    ("core_out_ff", lambda found: 1e15 * found["parameters"]["c_out"]),
    ("core_tone_ohm", lambda found: found["fits"]["core_tone_ohm"]),
    ("core_b3_ma_v3", lambda found: 1e3 * found["parameters"]["b3"]),
]


def run(environment=os.environ):
    began = clock.monotonic()
    check_osdi()
    design = design_values()
    corner = budget.Corner(environment)
    parameters, fits = characterise(corner, design)
    found = {
        "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp, **corner.passives,
        "netlist": corner.netlists["block"], "parameters": parameters, "fits": fits,
        "transistor_gain_db": float(transistor_mixing(corner)),
        "model": model_figures(corner.folder, parameters, design, corner.vdd),
    }
    found["wall_seconds"] = clock.monotonic() - began
    found["ngspice_runs"] = corner.runs
    (corner.folder / "model.json").write_text(json.dumps(found, indent=1) + "\n")
    for label, figure in FIGURES:
        value = figure(found)
        if not math.isfinite(value):
            raise ModelError(f"{label} is {value!r}")
        print(f"{label} = {value:.6g}")
    print(f"wall_s = {found['wall_seconds']:.1f}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if arguments:
            sys.exit("usage: python3 -m metrolinear.model, through signoff sim")
        run()
    except (ModelError, BudgetError, spectrum.WaveformError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
