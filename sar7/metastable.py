import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from sar7.codes import RunFileError, convert, read_conversions, read_wrdata

MID_SCALE = 64
SHIFT_MV = 0.2
SHIFT_TOLERANCE_MV = 0.005
BRACKET_LIMIT_MV = 0.01

BISECTION_FILE = "bisection.dat"
CODES_FILES = {+1: "codes_plus.dat", -1: "codes_minus.dat"}
BISECTION_COLUMNS = ("input_mv", "q1_v", "vdd_v")
INPUT_COLUMNS = ("v(vref_src)", "v(vinp_s)", "v(vinn_s)")


# BISECTION

def threshold(inputs_mv, q1_volts, vdd_volts):
    above = [q1 > vdd / 2 for q1, vdd in zip(q1_volts, vdd_volts)]
    highest_below = max((vin for vin, flag in zip(inputs_mv, above) if not flag), default=None)
    lowest_above = min((vin for vin, flag in zip(inputs_mv, above) if flag), default=None)
    if highest_below is None or lowest_above is None:
        side = "above" if lowest_above is not None else "below"
        raise RunFileError(f"every bisection step read DREG1 {side} the threshold, so no flip was bracketed")
    if highest_below >= lowest_above:
        raise RunFileError(f"DREG1 read below at {highest_below:.6f} mV but above at {lowest_above:.6f} mV, "
                           "so the steps do not order into one threshold")
    width = lowest_above - highest_below
    if width > BRACKET_LIMIT_MV:
        raise RunFileError(f"the bracket is {width * 1000:.2f} uV wide, more than {BRACKET_LIMIT_MV * 1000:.0f} uV")
    return (highest_below + lowest_above) / 2, width


def read_bisection(path):
    columns = read_wrdata(path)
    missing = [name for name in BISECTION_COLUMNS if name not in columns]
    if missing:
        raise RunFileError(f"{path}: missing columns {' '.join(missing)}")
    return threshold(*(columns[name] for name in BISECTION_COLUMNS))


# CONVERSIONS

def read_conversion(path):
    columns = read_wrdata(path)
    missing = [name for name in INPUT_COLUMNS if name not in columns]
    if missing:
        raise RunFileError(f"{path}: missing columns {' '.join(missing)}")

    # The first conversion after start is discarded.
    conversions = read_conversions(path)
    if len(conversions) != 2:
        raise RunFileError(f"{path}: {len(conversions)} conversions, expected 2")

    vref = float(np.mean(columns["v(vref_src)"]))
    input_mv = float(np.mean(columns["v(vinp_s)"] - columns["v(vinn_s)"])) * 1000
    return convert(conversions[1]), input_mv, vref


def lsb_mv(vref):
    return 2 * vref / 128 * 1000


def ideal_code(input_mv, vref):
    return math.floor(input_mv / lsb_mv(vref) + MID_SCALE)


def measure(directory):
    directory = Path(directory)
    threshold_mv, width_mv = read_bisection(directory / BISECTION_FILE)

    results = {}
    for sign, name in CODES_FILES.items():
        path = directory / name
        conversion, input_mv, vref = read_conversion(path)
        shift_mv = input_mv - threshold_mv
        if abs(shift_mv - sign * SHIFT_MV) > SHIFT_TOLERANCE_MV:
            raise RunFileError(f"{path}: input sits {shift_mv:+.4f} mV from the threshold, "
                               f"expected {sign * SHIFT_MV:+.1f} mV")
        ideal = ideal_code(input_mv, vref)
        results[sign] = (conversion, ideal)

    errors = [conversion.code - ideal for conversion, ideal in results.values()]
    return {
        "threshold_mv": threshold_mv,
        "bracket_uv": width_mv * 1000,
        "max_error_lsb": max(abs(error) for error in errors),
        "codes": results,
    }


def describe(codes):
    parts = []
    for sign, (conversion, ideal) in codes.items():
        nce = f", NCE in cycle {conversion.nce_cycle}" if conversion.nce else ""
        parts.append(f"{conversion.code} at {sign * SHIFT_MV:+.1f} mV (ideal {ideal}{nce})")
    return "codes: " + ", ".join(parts)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m sar7.metastable")
    parser.add_argument("--dir", help="run folder, by default $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    directory = args.dir if args.dir is not None else environ.get("SIGNOFF_DIR")
    if directory is None:
        print("metastable: no run folder given (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 1

    try:
        results = measure(directory)
    except ValueError as error:
        print(f"metastable: {error}", file=sys.stderr)
        return 1

    print(describe(results["codes"]))
    print(f"bracket: {results['bracket_uv']:.2f} uV")
    print(f"threshold_mv = {results['threshold_mv']:.5f}")
    print(f"max_error_lsb = {results['max_error_lsb']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
