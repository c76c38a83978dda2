import argparse
import math
import os
import sys

import numpy as np

from sar7.codes import (CLOCK, SUPPLY, TIME, RunFileError, convert, read_conversions, read_wrdata, rising_edges,
                        sampled_inputs)
from sar7.dcbench import data_path

# The sources are exact, so a sampled input further than this from the
# requested one means the deck applied another input.
POSITION_TOLERANCE_LSB = 0.01
VCM = "v(xdut.vcm)"
VCM_READ = 9e-9  # after P0 rises, near the P1 compare


def requested_input(argument, environ):
    text = argument if argument is not None else environ.get("SIGNOFF_INPUT_LSB")
    if text is None:
        raise ValueError("no input given (--input or SIGNOFF_INPUT_LSB)")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"input {text!r} is not a number") from None
    if not 0 <= value < 128:
        raise ValueError(f"input {value} LSB is outside the range 0 to 128")
    return value


def vcm_levels(path):
    columns = read_wrdata(path, (TIME, CLOCK, SUPPLY, VCM))
    time = columns[TIME]
    edges = rising_edges(time, columns[CLOCK], columns[SUPPLY])
    return [float(np.interp(edge + VCM_READ, time, columns[VCM])) for edge in edges[:-1]]


def measure(path, x, count, first):
    conversions = [convert(registers) for registers in read_conversions(path)]
    if len(conversions) != count:
        raise RunFileError(f"{path}: {len(conversions)} conversions, expected {count}")
    for number, applied in enumerate(sampled_inputs(path)):
        if abs(applied - x) > POSITION_TOLERANCE_LSB:
            raise RunFileError(f"{path}: conversion {number} sampled x = {applied:.4f} LSB, "
                               f"but the input is held at {x:.4f}")

    ideal = math.floor(x)
    codes = [conversion.code for conversion in conversions]
    results = figures(codes, ideal, first)
    results["nce_count"] = sum(conversion.nce for conversion in conversions[first:])
    vcm = vcm_levels(path)
    results["vcm_first_mv"] = vcm[1] * 1000
    results["vcm_last_mv"] = vcm[-1] * 1000
    return codes, ideal, results


# Conversions before the first scored one are printed but not judged.
def figures(codes, ideal, first):
    return {"max_error_lsb": max(abs(code - ideal) for code in codes[first:])}


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m sar7.heldcodes")
    parser.add_argument("--data", required=True)
    parser.add_argument("--input")
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--score-from", type=int, required=True, dest="first")
    args = parser.parse_args(argv)

    try:
        if not 0 < args.first < args.conversions:
            raise ValueError(f"--score-from {args.first} must lie between 0 and {args.conversions}")
        x = requested_input(args.input, environ)
        codes, ideal, results = measure(data_path(args.data, environ), x, args.conversions, args.first)
    except ValueError as error:
        print(f"heldcodes: {error}", file=sys.stderr)
        return 1

    print("codes: " + " ".join(str(code) for code in codes))
    print(f"ideal: {ideal}, scored from conversion {args.first}")
    print(f"max_error_lsb = {results['max_error_lsb']}")
    print(f"nce_count = {results['nce_count']}")
    print(f"vcm_first_mv = {results['vcm_first_mv']:.2f}")
    print(f"vcm_last_mv = {results['vcm_last_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
