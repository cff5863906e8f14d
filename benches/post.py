#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from metrolinear import headroom, noise, spectrum, thirdorder  # noqa: E402

BRANCH_OFF_PAIR = ("v(ifp_off)", "v(ifn_off)")  # IF pins of the copy with MP held off


def mixing_figures(record, start, length):
    return {
        "gain_db": spectrum.conversion_gain_db(record, start, length),
        "if_cm_drift_mv": spectrum.common_mode_drift_mv(record, start, length),
    }


def headroom_figures(record, start, length, celsius):
    mp_least = headroom.least(record, ["mpp_vsd", "mpn_vsd"], start, length)
    return {
        "mn_margin_mv": 1e3 * headroom.least(record, ["mnp_margin", "mnn_margin"], start, length),
        "mp_saturation_mv": 1e3 * (mp_least - 4 * headroom.thermal_voltage(celsius)),
    }


def intercept_of(record, pair, start, length, pin_dbm):
    output = spectrum.differential(record, *pair)
    return spectrum.two_tone_intercept(spectrum.column(record, "time"), output, pin_dbm, start, length)


def twotone_figures(record, start, length, pin_dbm):
    intercept = intercept_of(record, spectrum.IF_PAIR, start, length, pin_dbm)
    return {
        "iip3_dbm": intercept.iip3_dbm,
        "iip3_low_dbm": intercept.low_dbm,
        "iip3_high_dbm": intercept.high_dbm,
        "fund_db": 20 * math.log10(intercept.fundamental_low),
        "if_cm_drift_mv": spectrum.common_mode_drift_mv(record, start, length, beat=spectrum.BASE_HZ),
    }


def branch_figures(record, start, length, pin_dbm):
    with_branch = intercept_of(record, spectrum.IF_PAIR, start, length, pin_dbm).iip3_dbm
    branch_off = intercept_of(record, BRANCH_OFF_PAIR, start, length, pin_dbm).iip3_dbm
    return {
        "iip3_branch_dbm": with_branch,
        "iip3_off_dbm": branch_off,
        "branch_worth_db": with_branch - branch_off,
    }


def noise_figures(record, start, length, folder):
    psd = noise.read_row(Path(folder) / "noise_psd.txt", ["s_in_tc", "s_out_bal"])
    output = spectrum.tone_amplitude(record["time"], spectrum.differential(record, *spectrum.IF_PAIR), 100e6, start, length)
    source = spectrum.tone_amplitude(record["time"], spectrum.differential(record, "v(rfp_src)", "v(rfn_src)"), 2.4e9, start, length)
    figure = noise.nf_dsb(psd["s_in_tc"], psd["s_out_bal"], output / source)
    return {
        "nf_dsb_db": figure.db,
        "nf_tc_term": figure.transconductor_term,
        "nf_out_term": figure.output_term,
        "gain_source_db": 20 * math.log10(output / source),
        "if_cm_drift_mv": spectrum.common_mode_drift_mv(record, start, length),
    }


def transconductor_figures(folder):
    """MN's and the branch's third-order terms, and MN's null, from the transconductor bench's sweeps.

    Currents are sunk from A less from B, against the open-circuit differential voltage of the
    source, so a positive g3 is expansive. The branch's term is the whole's less MN's, each read
    with VCM on its own replica, as the bias block holds it at DC.
    """
    whole = spectrum.read_wrdata(Path(folder) / "transconductor_whole.txt", scale="v-sweep")
    main = spectrum.read_wrdata(Path(folder) / "transconductor_main.txt", scale="v-sweep", increasing=False)
    whole_volts = 2 * spectrum.column(whole, "v-sweep")
    main_volts = 2 * spectrum.column(main, "v-sweep")
    offsets = spectrum.column(main, "offset")
    overdrives = spectrum.column(main, "overdrive")
    current = spectrum.column(main, "main_only")

    at_rest = [rows for rows in thirdorder.groups(offsets) if abs(offsets[rows][0]) < 1e-6]
    if len(at_rest) != 1:
        raise thirdorder.ThirdOrderError("the nested sweep has no group at zero offset")
    rows = at_rest[0]
    whole_g3 = thirdorder.g3(whole_volts, spectrum.column(whole, "whole"))
    main_g3 = thirdorder.g3(main_volts[rows], current[rows])
    null = thirdorder.null_overdrive(main_volts, current, offsets, overdrives)
    overdrive = float(overdrives[rows][int(np.argmin(np.abs(main_volts[rows])))])
    return {
        "whole_g3_ma_v3": 1e3 * whole_g3,
        "mn_g3_ma_v3": 1e3 * main_g3,
        "branch_g3_ma_v3": 1e3 * (whole_g3 - main_g3),
        "mn_null_overdrive_v": null,
        "mn_past_null_mv": 1e3 * (overdrive - null),
    }


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        sys.exit("post.py: SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError:
        sys.exit(f"post.py: SIGNOFF_TEMP = {text!r} is not a number")


def main():
    parser = argparse.ArgumentParser(description="Figures from a whole-mixer record, or the transconductor bench's sweeps, in $SIGNOFF_DIR.")
    parser.add_argument("bench", choices=["mixing", "twotone", "noise", "branch", "transconductor"])
    parser.add_argument("--pin-dbm", type=float, help="available input power per tone (twotone, branch)")
    parser.add_argument("--start-ns", type=float, default=50.0, help="window start")
    parser.add_argument("--length-ns", type=float, default=40.0, help="window length, whole 25 MHz periods")
    args = parser.parse_args()
    if (args.bench in ("twotone", "branch")) != (args.pin_dbm is not None):
        parser.error("--pin-dbm is needed for twotone and branch and only there")

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("post.py: SIGNOFF_DIR is not set")
    start, length = args.start_ns * 1e-9, args.length_ns * 1e-9

    try:
        if args.bench == "transconductor":
            figures = transconductor_figures(folder)
        else:
            record = spectrum.read_wrdata(Path(folder) / f"{args.bench}.txt")
            if args.bench == "mixing":
                figures = mixing_figures(record, start, length)
            elif args.bench == "noise":
                figures = noise_figures(record, start, length, folder)
            elif args.bench == "branch":
                figures = branch_figures(record, start, length, args.pin_dbm)
            else:
                figures = twotone_figures(record, start, length, args.pin_dbm)
                margins = spectrum.read_wrdata(Path(folder) / "headroom.txt")
                figures |= headroom_figures(margins, start, length, corner_temperature())
    except (spectrum.WaveformError, noise.NoiseError, thirdorder.ThirdOrderError) as error:
        sys.exit(f"post.py: {error}")

    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"post.py: {name} is not finite")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
