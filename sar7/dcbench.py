import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from sar7 import inputs
from sar7.codes import MID_SCALE, RunFileError, convert, read_conversions, sampled_inputs

# The PWL sources are exact, so an applied input further than this from its
# place in the set means the deck applied another set.
POSITION_TOLERANCE_LSB = 0.01


def chunk_number(argument, environ):
    text = argument if argument is not None else environ.get("SIGNOFF_CHUNK")
    if text is None:
        raise ValueError("no chunk given (--chunk or SIGNOFF_CHUNK)")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"chunk {text!r} is not a number") from None
    if not value.is_integer():
        raise ValueError(f"chunk {text!r} is not a whole number")
    return int(value)


def data_path(argument, environ):
    return Path(environ.get("SIGNOFF_DIR", "")) / argument


# The line is fitted to the code errors, not to the codes. The fractional
# positions of the inputs climb steadily across a chunk, so a line through the
# ideal codes alone has a slope of 1 - 1/127 and sits half an LSB off.
def figures(codes, ideal, positions, nce_count):
    errors = [code - target for code, target in zip(codes, ideal)]
    slope, intercept = np.polyfit(positions, errors, 1)
    return {
        "max_error_lsb": max(abs(error) for error in errors),
        "gain_error_pct": slope * 100,
        "offset_lsb": slope * MID_SCALE + intercept,
        "nce_count": nce_count,
    }


def applied_positions(set_size, chunk, path):
    """Inputs the deck applied, checked against the set; the first conversion is discarded."""
    wanted = inputs.chunk_positions(set_size, chunk)
    applied = sampled_inputs(path)[1:]
    if len(applied) != len(wanted):
        raise RunFileError(f"{path}: {len(applied)} applied inputs after the first, expected {len(wanted)}")
    for number, (x, target) in enumerate(zip(applied, wanted), start=1):
        if abs(x - target) > POSITION_TOLERANCE_LSB:
            raise RunFileError(f"{path}: conversion {number} sampled x = {x:.4f} LSB, "
                               f"but input {number} of chunk {chunk} is at {target:.4f}")
    return applied


def measure(set_size, chunk, path):
    # The first conversion after start is discarded.
    conversions = [convert(registers) for registers in read_conversions(path)][1:]
    expected = len(inputs.chunk_positions(set_size, chunk))
    if len(conversions) != expected:
        raise RunFileError(f"{path}: {len(conversions)} conversions after the first, expected {expected}")

    positions = applied_positions(set_size, chunk, path)
    ideal = [math.floor(x) for x in positions]

    codes = [conversion.code for conversion in conversions]
    nce_count = sum(conversion.nce for conversion in conversions)
    return codes, ideal, figures(codes, ideal, positions, nce_count)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m sar7.dcbench")
    parser.add_argument("--set", type=int, choices=inputs.SET_SIZES, required=True, dest="set_size")
    parser.add_argument("--data", required=True)
    parser.add_argument("--chunk")
    args = parser.parse_args(argv)

    try:
        chunk = chunk_number(args.chunk, environ)
        codes, ideal, results = measure(args.set_size, chunk, data_path(args.data, environ))
    except ValueError as error:
        print(f"dcbench: {error}", file=sys.stderr)
        return 1

    print("codes: " + " ".join(str(code) for code in codes))
    print("ideal: " + " ".join(str(code) for code in ideal))
    print(f"max_error_lsb = {results['max_error_lsb']}")
    print(f"gain_error_pct = {results['gain_error_pct']:.3f}")
    print(f"offset_lsb = {results['offset_lsb']:.3f}")
    print(f"nce_count = {results['nce_count']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
