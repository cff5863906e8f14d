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

SOURCE_OHM = 100.0
LO_HZ, RF_HZ, SECOND_HZ, IF_HZ = 2.3e9, 2.4e9, 2.425e9, 100e6
LO_PEAK = 0.4472        # per side, 0 dBm differential from 100 ohm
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
    for name in names:
        if name not in table or name == "v-sweep":
            raise BudgetError(f"{path}: no column {name}")
        columns[name] = table[name]
    return columns


def printed(text, names, where="log"):
    """The named 'name = number' lines of an ngspice log, each found exactly once."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(hits) != 1:
            raise BudgetError(f"{where}: {name} printed {len(hits)} times")
        try:
            value = float(hits[0])
        except ValueError:
            raise BudgetError(f"{where}: {name} = {hits[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{where}: {name} is not finite")
        found[name] = value
    return found


# NGSPICE

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|[Tt]imestep too small|no such vector|"
                     r"is not a valid|[Uu]ndefined parameter|Unable to open|Message: .*failed|Too (few|many) parameters|"
                     r"singular matrix|Transient op")


def run_ngspice(folder, name, deck):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as out, open(folder / f"{name}.err", "w") as err:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=err, stdin=subprocess.DEVNULL)
    text = (folder / f"{name}.log").read_text(errors="replace")
    messages = (folder / f"{name}.err").read_text(errors="replace")
    failures = [line.strip() for line in (text + "\n" + messages).splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise BudgetError(f"ngspice {name}.sp in {folder}: exit {done.returncode}; {'; '.join(failures[:3])}")
    if "Simulation executed" not in text and "No. of Data Rows" not in text:
        raise BudgetError(f"ngspice {name}.sp in {folder}: no analysis ran")
    return text


def mixer_wiring(ammeters=False):
    """The mlm_mixer subcircuit as ip/mixer.spice has it, optionally with a 0 V source in each block's supply and return."""
    match = re.search(r"(?ims)^\.subckt\s+mlm_mixer\b.*?^\.ends\b[^\n]*", MIXER.read_text())
    if not match:
        raise BudgetError(f"{MIXER}: no mlm_mixer subcircuit")
    text = match[0]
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


def rf_stage_wiring():
    """The transconductor and the bias block with their wiring loads, as mlm_mixer connects them."""
    kept = []
    for line in mixer_wiring().splitlines()[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() in ("XGM", "XBIAS") or "cparasitic" in words and words[1].upper() in ("VCM", "VPG"):
            kept.append(line)
    if len(kept) != 4:
        raise BudgetError(f"{MIXER}: expected XGM, XBIAS and the VCM and VPG wiring loads, found {len(kept)} lines")
    return "\n".join([".subckt mlm_rf_stage VDD VSS RFP RFN IA IB VCM", *kept, ".ends mlm_rf_stage"])


class Corner:
    def __init__(self, environment=os.environ):
        wanted = ("DIR", "HEADER", "NETLIST", "CORNER", "PROCESS", "VDD", "TEMP")
        missing = [f"SIGNOFF_{name}" for name in wanted if not environment.get(f"SIGNOFF_{name}")]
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
        except OSError as error:
            raise BudgetError(f"{self.header}: {error.strerror}") from error
        self.runs = 0

    def deck(self, title, body, control, header=None, ammeters=False, stage=False):
        options = [] if "method=gear" in self.header_text else [".option reltol=1e-4 method=gear"]
        lines = [title, f'.include "{header or self.header}"', *options, f'.include "{self.netlist}"',
                 rf_stage_wiring() if stage else mixer_wiring(ammeters), "", body.strip(), "",
                 ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", control.strip(), ".endc", ".end", ""]
        return "\n".join(lines)

    def simulate(self, name, title, body, control, **options):
        self.runs += 1
        return run_ngspice(self.folder, name, self.deck(title, body, control, **options))

    def mismatch_header(self, seed):
        text, count = re.subn(rf"(?m)^(\.lib\s+\S+\s+mos_{re.escape(self.process)})\s*$", r"\1_mismatch", self.header_text)
        text, seeds = re.subn(r"(?m)^(\.option\b.*\bseed=)\d+", rf"\g<1>{seed}", text)
        if count == 0 or seeds != 1:
            raise BudgetError(f"{self.header}: found {count} mos_{self.process} sections and {seeds} seed options")
        path = self.folder / f"header_mismatch{seed}.spice"
        path.write_text(text)
        return path


# DECK PARTS

SUPPLY = "VDD vdd 0 {vdd}"

IF_LOAD = """
RLP ifp 0 5k
CLP ifp 0 1p
RLN ifn 0 5k
CLN ifn 0 1p
"""


def lo_sources(running=True):
    peak = LO_PEAK if running else 0
    return f"""
VLOP lop_src vlo sin(0 {peak} {LO_HZ:g})
VLON lon_src vlo sin(0 {-peak} {LO_HZ:g})
RLOP lop_src lop 50
RLON lon_src lon 50
"""


def rf_sources(dbm=None, two_tones=False, ac=False):
    """RF source of 100 ohm riding on VCM, silent, with one tone, or with two tones of dbm each."""
    side = source_amplitude(dbm) / 2 if dbm is not None else 0
    ac_p, ac_n = (" ac 0.5", " ac 0.5 180") if ac else ("", "")
    if two_tones:
        tones = f"""
VRFP1 rfp_src rfp_mid sin(0 {side:.6g} {RF_HZ:g})
VRFP2 rfp_mid vcm sin(0 {side:.6g} {SECOND_HZ:g})
VRFN1 rfn_src rfn_mid sin(0 {-side:.6g} {RF_HZ:g})
VRFN2 rfn_mid vcm sin(0 {-side:.6g} {SECOND_HZ:g})
"""
    else:
        tones = f"""
VRFP rfp_src vcm sin(0 {side:.6g} {RF_HZ:g}){ac_p}
VRFN rfn_src vcm sin(0 {-side:.6g} {RF_HZ:g}){ac_n}
"""
    return tones + "RRFP rfp_src rfp 50\nRRFN rfn_src rfn 50\n"


MIXER_INSTANCE = "XDUT vdd 0 rfp rfn lop lon ifp ifn vcm vlo mlm_mixer"
STAGE_INSTANCE = "XDUT vdd 0 rfp rfn ia ib vcm mlm_rf_stage"


def held_drains(level):
    return f"VIA ia 0 dc {level:.6f}\nVIB ib 0 dc {level:.6f}\n"


def ids(path, kind="nmos"):
    return f"@n.xdut.{path}.nsg13_lv_{kind}[ids]"


BLOCKS = {"XGM": "transconductor", "XCORE": "multiplier", "XBUF": "if_buffer", "XBIAS": "bias"}


# SIMULATIONS

def operating_point(corner):
    control = ["op"]
    names = []
    for label, node in (("va", "xdut.ia"), ("vcm", "vcm"), ("voutp", "xdut.outp")):
        control.append(f"let {label} = v({node})")
        names.append(label)
    for quantity in ("ids", "vgs", "vds", "vth", "vdss"):
        control.append(f"let mnp_{quantity} = @n.xdut.xgm.xmnp.nsg13_lv_nmos[{quantity}]")
        names.append(f"mnp_{quantity}")
    for index in range(1, 5):
        control.append(f"let quad{index} = {ids(f'xcore.xm{index}')}")
        names.append(f"quad{index}")
    for instance in BLOCKS:
        control.append(f"let supply_{instance.lower()} = i(v.xdut.vsupply_{instance.lower()})")
        control.append(f"let return_{instance.lower()} = i(v.xdut.vreturn_{instance.lower()})")
        names += [f"supply_{instance.lower()}", f"return_{instance.lower()}"]
    control.append("let supply_total = -i(vdd)")
    names.append("supply_total")
    control += [f"print {name}" for name in names]
    body = "\n".join([SUPPLY, lo_sources(running=False), rf_sources(), MIXER_INSTANCE, IF_LOAD])
    text = corner.simulate("op", "Budget: whole mixer operating point, LO at balance", body, "\n".join(control), ammeters=True)
    return printed(text, names, "op.log")


def transconductor_sweep(corner, level, vcm=None):
    """DC sweep through the source halves. With vcm given, an ideal source holds VCM there, to show what its own movement adds."""
    name = "sweep" if vcm is None else "sweep_held"
    hold = "" if vcm is None else f"VHOLD vcm 0 dc {vcm:.6f}"
    body = "\n".join([SUPPLY, "VRFP rfp_src vcm dc 0", "ERFN rfn_src vcm rfp_src vcm -1", "RRFP rfp_src rfp 50", "RRFN rfn_src rfn 50",
                      held_drains(level), hold, STAGE_INSTANCE])
    half = SWEEP_HALF / 2
    control = f"""
dc VRFP {-half - SWEEP_STEP:g} {half + SWEEP_STEP:g} {SWEEP_STEP / 2:g}
let ia = -i(via)
let ib = -i(vib)
let vcm_node = v(vcm)
wrdata {name}.txt ia ib vcm_node
"""
    title = "Budget: transconductor DC sweep of the source voltage, drains held at the node A level"
    corner.simulate(name, title + ", VCM held" * (vcm is not None), body, control, stage=True)
    return read_sweep(corner.folder / f"{name}.txt", ["ia", "ib", "vcm_node"])


def transconductor_two_tone(corner, level):
    body = "\n".join([SUPPLY, rf_sources(TWO_TONE_DBM, two_tones=True), held_drains(level), STAGE_INSTANCE])
    control = f"""
save v(vcm) i(via) i(vib)
tran {STEP:g} {STOP:g} 0 {STEP:g}
let idiff = i(vib) - i(via)
let vcm_node = v(vcm)
wrdata stage_twotone.txt idiff vcm_node
"""
    corner.simulate("stage_twotone", "Budget: transconductor alone, two tones, drains held at the node A level", body, control, stage=True)
    return spectrum.read_wrdata(corner.folder / "stage_twotone.txt")


def mixer_single_tone(corner):
    body = "\n".join([SUPPLY, lo_sources(), rf_sources(GAIN_DBM), MIXER_INSTANCE, IF_LOAD])
    control = f"""
save v(ifp) v(ifn) v(rfp) v(rfn) v(rfp_src) v(rfn_src) v(xdut.outp) v(xdut.outn) {ids('xgm.xmnp')} {ids('xgm.xmpn', 'pmos')} {ids('xcore.xm1')} {ids('xcore.xm2')}
tran {STEP:g} {STOP:g} 0 {STEP:g}
let tc_a = {ids('xgm.xmnp')} - {ids('xgm.xmpn', 'pmos')}
let quad_a = {ids('xcore.xm1')} + {ids('xcore.xm2')}
wrdata single_tone.txt v(ifp) v(ifn) v(rfp) v(rfn) v(rfp_src) v(rfn_src) v(xdut.outp) v(xdut.outn) tc_a quad_a
"""
    corner.simulate("single_tone", "Budget: whole mixer, one tone at -30 dBm, LO running", body, control)
    return spectrum.read_wrdata(corner.folder / "single_tone.txt")


def mixer_two_tone(corner):
    body = "\n".join([SUPPLY, lo_sources(), rf_sources(TWO_TONE_DBM, two_tones=True), MIXER_INSTANCE, IF_LOAD])
    quads = " ".join(ids(f"xcore.xm{index}") for index in range(1, 5))
    control = f"""
save v(vdd) v(xdut.ia) v(xdut.ib) v(xdut.outp) v(xdut.outn) v(vlo) v(vcm) v(ifp) v(ifn) v(xdut.xgm.sp) v(xdut.xgm.sn) {quads}
tran {STEP:g} {STOP:g} 0 {STEP:g}
let quad_a = {ids('xcore.xm1')} + {ids('xcore.xm2')}
let quad_b = {ids('xcore.xm3')} + {ids('xcore.xm4')}
let mpp_vsd = v(xdut.xgm.sp) - v(xdut.ib)
let mpn_vsd = v(xdut.xgm.sn) - v(xdut.ia)
wrdata two_tone.txt v(vdd) v(xdut.ia) v(xdut.ib) v(xdut.outp) v(xdut.outn) v(vlo) v(vcm) v(ifp) v(ifn) mpp_vsd mpn_vsd quad_a quad_b
"""
    corner.simulate("two_tone", "Budget: whole mixer, two tones at -15 dBm each, LO running", body, control)
    return spectrum.read_wrdata(corner.folder / "two_tone.txt")


def noise_terms(corner):
    body = "\n".join([SUPPLY, lo_sources(running=False), rf_sources(ac=True), MIXER_INSTANCE, IF_LOAD])
    control = f"""
noise v(xdut.ia,xdut.ib) VRFP lin 1 {RF_HZ:g} {RF_HZ:g}
let s_ab = onoise_spectrum^2
print s_ab
ac lin 1 {RF_HZ:g} {RF_HZ:g}
let h_ab = mag(v(xdut.ia) - v(xdut.ib))
print h_ab
noise v(ifp,ifn) VRFP lin 1 {IF_HZ:g} {IF_HZ:g}
let s_out_bal = onoise_spectrum^2
print s_out_bal
"""
    text = corner.simulate("noise", "Budget: noise at A-B and at the IF pins, LO held at balance", body, control)
    return printed(text, ["s_ab", "h_ab", "s_out_bal"], "noise.log")


def mismatch_offsets(corner):
    body = "\n".join([SUPPLY, lo_sources(running=False), rf_sources(), MIXER_INSTANCE, IF_LOAD])
    control = """
op
let if_offset = v(ifp) - v(ifn)
let core_offset = v(xdut.outp) - v(xdut.outn)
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


def stage_figures(record):
    time = spectrum.column(record, "time")
    intercept = current_intercept(time, spectrum.column(record, "idiff"), TWO_TONE_DBM)
    vcm = spectrum.column(record, "vcm_node")
    return {
        "fundamental_ma": 1e3 * min(intercept["fundamental_low"], intercept["fundamental_high"]),
        "product_low_ua": 1e6 * intercept["product_low"],
        "product_high_ua": 1e6 * intercept["product_high"],
        "iip3_low_dbm": intercept["low_dbm"],
        "iip3_high_dbm": intercept["high_dbm"],
        "iip3_dbm": intercept["worse_dbm"],
        "vcm_mean_v": window_mean(record, vcm),
        "vcm_ripple_mv": 1e3 * spectrum.tone_amplitude(time, vcm, spectrum.BASE_HZ, START, LENGTH),
    }


def gain_figures(record, point, vdd):
    time = spectrum.column(record, "time")

    def amplitude(values, freq):
        return spectrum.tone_amplitude(time, values, freq, START, LENGTH)

    pin_side = amplitude(spectrum.column(record, "v(rfp)"), RF_HZ)
    pins = amplitude(spectrum.differential(record, "v(rfp)", "v(rfn)"), RF_HZ)
    source = amplitude(spectrum.differential(record, "v(rfp_src)", "v(rfn_src)"), RF_HZ)
    transconductor = amplitude(spectrum.column(record, "tc_a"), RF_HZ)
    quad = amplitude(spectrum.column(record, "quad_a"), RF_HZ)
    core = amplitude(spectrum.differential(record, "v(xdut.outp)", "v(xdut.outn)"), IF_HZ)
    output = amplitude(spectrum.differential(record, "v(ifp)", "v(ifn)"), IF_HZ)
    if min(pin_side, pins, source, transconductor, core) <= 0:
        raise BudgetError("a tone of the single-tone record is zero")

    load = point["quad1"] + point["quad3"]
    gm, alpha = transconductor / pin_side, quad / transconductor
    r0 = (vdd - point["voutp"]) / load
    buffer_gain, gain = output / core, output / pins
    return {
        "gm_ms": 1e3 * gm,
        "alpha": alpha,
        "r0_ohm": r0,
        "load_ma": 1e3 * load,
        "abuf": buffer_gain,
        "gc_db": 20 * math.log10(gain),
        "commutation": gain / (alpha * gm * r0 * buffer_gain),
        "gs_db": 20 * math.log10(output / source),
    }


def overdrive_figures(point):
    return {
        "vgs_v": point["mnp_vgs"],
        "vth_v": point["mnp_vth"],
        "overdrive_v": point["mnp_vgs"] - point["mnp_vth"],
        "vds_v": point["mnp_vds"],
        "vdss_v": point["mnp_vdss"],
        "saturation_margin_v": point["mnp_vds"] - point["mnp_vdss"],
        "ids_ma": 1e3 * point["mnp_ids"],
    }


def headroom_figures(record, vdd):
    def mean(name):
        return window_mean(record, spectrum.column(record, name))

    def least(*names):
        return float(min(window(record, name).min() for name in names))

    def greatest(*names):
        return float(max(window(record, name).max() for name in names))

    time = spectrum.column(record, "time")
    a_mean = mean("v(xdut.ia)")
    vlo = mean("v(vlo)")
    trough = least("v(xdut.outp)", "v(xdut.outn)")
    quad_ratio = min(least(name) / mean(name) for name in ("quad_a", "quad_b"))
    if_middle = (spectrum.column(record, "v(ifp)") + spectrum.column(record, "v(ifn)")) / 2
    intercept = spectrum.two_tone_intercept(time, spectrum.differential(record, "v(ifp)", "v(ifn)"), TWO_TONE_DBM, START, LENGTH)
    return {
        "a_mean_v": a_mean,
        "a_min_v": least("v(xdut.ia)", "v(xdut.ib)"),
        "a_max_v": greatest("v(xdut.ia)", "v(xdut.ib)"),
        "load_drop_v": mean("v(vdd)") - mean("v(xdut.outp)"),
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
    figures = {f"{block}_ma": 1e3 * point[f"supply_{instance.lower()}"] for instance, block in BLOCKS.items()}
    figures |= {f"{block}_return_ma": 1e3 * point[f"return_{instance.lower()}"] for instance, block in BLOCKS.items()}
    figures["total_ma"] = 1e3 * point["supply_total"]
    figures["power_mw"] = vdd * figures["total_ma"]
    return figures


# BUDGET

def budget(corner):
    point = operating_point(corner)
    level = point["va"]
    tables = {
        "coefficients": coefficient_figures(transconductor_sweep(corner, level), transconductor_sweep(corner, level, point["vcm"]), level),
        "stage_two_tone": stage_figures(transconductor_two_tone(corner, level)),
    }
    tables["gain"] = gain_figures(mixer_single_tone(corner), point, corner.vdd)
    tables["overdrive"] = overdrive_figures(point)
    tables["headroom"] = headroom_figures(mixer_two_tone(corner), corner.vdd)
    tables["noise"] = noise_figures(noise_terms(corner), 10 ** (tables["gain"]["gs_db"] / 20))
    samples = mismatch_offsets(corner)
    tables["offset"] = offset_figures(samples)
    tables["supply"] = supply_figures(point, corner.vdd)
    extra = {"offset_samples_mv": {name: [1e3 * sample[f"{name}_offset"] for sample in samples] for name in ("if", "core")}}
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
        "netlist": "schematic", "ngspice_runs": corner.runs, "wall_seconds": seconds, "tables": tables, **extra,
    }
    (corner.folder / "budget.json").write_text(json.dumps(result, indent=1) + "\n")
    for name, table, key in MAIN_FIGURES:
        print(f"{name} = {tables[table][key]:.6g}")
    print(f"wall_s = {seconds:.1f}")


# REPORT

TABLES = [
    ("coefficients", "Transconductor coefficients",
     "DC sweep of the open-circuit differential source voltage over +-0.6 V in 2 mV steps, through the 50 ohm source halves, "
     "with VCM and VPG from mlm_bias and both drains held at the node A level of the operating point. "
     "The differential drain current is fitted to ninth order over +-0.4 V. The last two rows repeat the sweep with VCM held "
     "at its rest level by an ideal source, to show how much of g3 comes from VCM following the rectified PMOS current at DC.", [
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
     "Transient of the same set-up with two tones of -15 dBm each at 2.400 and 2.425 GHz, over 55 to 95 ns. "
     "The intercept is taken from the differential drain current.", [
         ("fundamental_ma", "Fundamental current, lower of the two (mA)"),
         ("product_low_ua", "Product at 2.375 GHz (uA)"),
         ("product_high_ua", "Product at 2.450 GHz (uA)"),
         ("iip3_low_dbm", "IIP3 from 2.375 GHz (dBm)"),
         ("iip3_high_dbm", "IIP3 from 2.450 GHz (dBm)"),
         ("iip3_dbm", "IIP3, worse product (dBm)"),
         ("vcm_mean_v", "VCM mean (V)"),
         ("vcm_ripple_mv", "VCM ripple at 25 MHz (mV)"),
     ]),
    ("gain", "Gain split",
     "Whole mixer with one tone of -30 dBm and the LO running, over 55 to 95 ns. Alpha compares the drain currents (ids) "
     "of XM1 and XM2 with those of MN and MP at node A, and ids leaves out the capacitive terminal currents, so alpha is an estimate. "
     "R0 is the load drop over the load current at the operating point.", [
         ("gm_ms", "Gm per side at 2.4 GHz, MN plus MP (mS)"),
         ("alpha", "Alpha at 2.4 GHz"),
         ("r0_ohm", "R0 (ohm)"),
         ("load_ma", "Load current per side (mA)"),
         ("abuf", "A_buf at 100 MHz"),
         ("gc_db", "Gc at the pins (dB)"),
         ("commutation", "Commutation factor, Gc / (alpha Gm R0 A_buf)"),
         ("gs_db", "Gain from the source voltage (dB)"),
     ]),
    ("overdrive", "MN operating point",
     "XMNP at the whole-mixer operating point with the LO at balance.", [
         ("vgs_v", "VGS (V)"),
         ("vth_v", "vth (V)"),
         ("overdrive_v", "Overdrive, VGS - vth (V)"),
         ("vds_v", "VDS (V)"),
         ("vdss_v", "vdss (V)"),
         ("saturation_margin_v", "VDS - vdss (V)"),
         ("ids_ma", "Drain current (mA)"),
     ]),
    ("headroom", "Headroom under two tones",
     "Whole mixer with the LO running and two tones of -15 dBm each, over 55 to 95 ns. Minima and maxima cover both sides.", [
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
     "open-circuit voltage, S_out,bal is the IF noise at 100 MHz, and the gain from the source comes from the -30 dBm transient.", [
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
     "The coupling capacitors block the core offset from the IF pins.", [
         ("if_mean_mv", "IF offset, mean (mV)"),
         ("if_sigma_mv", "IF offset, sigma (mV)"),
         ("if_3sigma_mv", "IF offset, 3 sigma (mV)"),
         ("if_worst_mv", "IF offset, largest sample (mV)"),
         ("core_sigma_mv", "Core OUTP-OUTN, sigma (mV)"),
         ("core_3sigma_mv", "Core OUTP-OUTN, 3 sigma (mV)"),
     ]),
    ("supply", "Supply current",
     "Currents through 0 V sources placed in each block's VDD and VSS connections, at the operating point with the LO at balance. "
     "The transconductor's VDD connection only biases the MP wells, so the MN current enters through the multiplier "
     "and leaves through the transconductor's VSS.", [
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
    for table, _, _, rows in TABLES:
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
        "Every figure is simulated on the schematic netlists, drawn blocks included, because the budget "
        "reads device currents that extraction renumbers.",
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
    for table, heading, sentence, rows in TABLES:
        lines += [f"## {heading}", "", sentence, "", header, rule]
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
