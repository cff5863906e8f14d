#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from metrolinear import spectrum  # noqa: E402


def mixing_figures(record, start, length):
    return {
        "gain_db": spectrum.conversion_gain_db(record, start, length),
        "if_cm_drift_mv": spectrum.common_mode_drift_mv(record, start, length),
    }


def twotone_figures(record, start, length, pin_dbm):
    output = spectrum.differential(record, *spectrum.IF_PAIR)
    intercept = spectrum.two_tone_intercept(record["time"], output, pin_dbm, start, length)
    return {
        "iip3_dbm": intercept.iip3_dbm,
        "iip3_low_dbm": intercept.low_dbm,
        "iip3_high_dbm": intercept.high_dbm,
        "fund_db": 20 * math.log10(intercept.fundamental_low),
        "if_cm_drift_mv": spectrum.common_mode_drift_mv(record, start, length),
    }


def main():
    parser = argparse.ArgumentParser(description="Spectrum figures from a whole-mixer record in $SIGNOFF_DIR.")
    parser.add_argument("bench", choices=["mixing", "twotone"])
    parser.add_argument("--pin-dbm", type=float, help="available input power per tone (twotone)")
    parser.add_argument("--start-ns", type=float, default=50.0, help="window start")
    parser.add_argument("--length-ns", type=float, default=40.0, help="window length, whole 25 MHz periods")
    args = parser.parse_args()
    if (args.bench == "twotone") != (args.pin_dbm is not None):
        parser.error("--pin-dbm is needed for twotone and only there")

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("post.py: SIGNOFF_DIR is not set")
    start, length = args.start_ns * 1e-9, args.length_ns * 1e-9

    try:
        record = spectrum.read_wrdata(Path(folder) / f"{args.bench}.txt")
        if args.bench == "mixing":
            figures = mixing_figures(record, start, length)
        else:
            figures = twotone_figures(record, start, length, args.pin_dbm)
    except spectrum.WaveformError as error:
        sys.exit(f"post.py: {error}")

    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"post.py: {name} is not finite")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
