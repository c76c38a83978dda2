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

BAND_LIMIT_MV = 1.0

BISECTION_FILE = "bisection.dat"
CODES_FILES = {+1: "codes_plus.dat", -1: "codes_minus.dat"}
BISECTION_COLUMNS = ("search_number", "input_mv", "q1_v", "q2_v", "vdd_v")
INPUT_COLUMNS = ("v(vref_src)", "v(vinp_s)", "v(vinn_s)")


# BISECTION

def edge(inputs_mv, flags, register, meaning):
    """The input where a register's reading changes, from steps that read it below and above."""
    clear = [vin for vin, flag in zip(inputs_mv, flags) if not flag]
    set_ = [vin for vin, flag in zip(inputs_mv, flags) if flag]
    if not clear or not set_:
        state = "set" if set_ else "clear"
        raise RunFileError(f"every step read {register} {state}, so no flip of the {meaning} edge was bracketed")
    if meaning == "upper":
        below, above = max(clear), min(set_)
    else:
        below, above = max(set_), min(clear)
    if below >= above:
        raise RunFileError(f"{register} read {'clear' if meaning == 'upper' else 'set'} at {below:.6f} mV but "
                           f"not at {above:.6f} mV, so the steps do not order into one edge")
    width = above - below
    if width > BRACKET_LIMIT_MV:
        raise RunFileError(f"the {meaning} bracket is {width * 1000:.2f} uV wide, "
                           f"more than {BRACKET_LIMIT_MV * 1000:.0f} uV")
    return (below + above) / 2, width


def threshold(searches, inputs_mv, q1_volts, q2_volts, vdd_volts):
    """Middle of CMP_MID's undecided band, the band's width, and the wider of the two brackets.

    The upper edge is where DREG1 (above) sets, from search 1, which steers by
    DREG1. The lower edge is where DREG2 (below) stops setting, from search 2,
    which steers by DREG2, from the steps of search 1 above the upper edge,
    which bound it from above, and from the steps of search 1 that read DREG2
    set, which bound it from below. Search 2 is left out when search 1 has
    already closed the lower edge. Each edge takes only the steps that can
    bracket it, because two runs microvolts apart near the other edge can read
    either way.
    """
    searches = [float(number) for number in searches]
    if set(searches) not in ({1}, {1, 2}) or searches != sorted(searches):
        raise RunFileError("the bisection file must hold the steps of search 1 (DREG1) and then any of search 2 (DREG2)")

    above = [q1 > vdd / 2 for q1, vdd in zip(q1_volts, vdd_volts)]
    below = [q2 > vdd / 2 for q2, vdd in zip(q2_volts, vdd_volts)]
    first = [index for index, number in enumerate(searches) if number == 1]
    upper, upper_width = edge([inputs_mv[i] for i in first], [above[i] for i in first], "DREG1", "upper")

    lower_rows = [i for i, number in enumerate(searches) if number == 2 or above[i] or below[i]]
    if not any(below[i] for i in lower_rows):
        lowest = min(inputs_mv[i] for i in lower_rows)
        raise RunFileError(f"DREG2 never set down to {upper - lowest:.3f} mV below the DREG1 edge, "
                           f"so the undecided band is wider than {BAND_LIMIT_MV:g} mV")
    lower, lower_width = edge([inputs_mv[i] for i in lower_rows], [below[i] for i in lower_rows], "DREG2", "lower")
    band = upper - lower
    if abs(band) > BAND_LIMIT_MV:
        raise RunFileError(f"the undecided band is {band:.3f} mV wide, more than {BAND_LIMIT_MV:g} mV")
    return (upper + lower) / 2, band, max(upper_width, lower_width)


def read_bisection(path):
    columns = read_wrdata(path, BISECTION_COLUMNS)
    return threshold(*(columns[name] for name in BISECTION_COLUMNS))


# CONVERSIONS

def read_conversion(path):
    columns = read_wrdata(path, INPUT_COLUMNS)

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
    threshold_mv, band_mv, width_mv = read_bisection(directory / BISECTION_FILE)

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
        "band_uv": band_mv * 1000,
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
    print(f"undecided_band_uv = {results['band_uv']:.2f}")
    print(f"threshold_mv = {results['threshold_mv']:.5f}")
    print(f"max_error_lsb = {results['max_error_lsb']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
