import argparse
import math
import sys
from pathlib import Path

import numpy as np

from sar7.codes import RunFileError, convert, read_conversions

SAMPLES = 128
BIN = 63
CHUNK_SIZE = 8
CHUNKS = SAMPLES // CHUNK_SIZE
AMPLITUDE_LSB = 0.944 * 64  # -0.5 dBFS of the differential full scale of 128 LSB


def record(folders):
    """The 128 codes of a record, chunk by chunk; the first conversion of each run is discarded."""
    if len(folders) != CHUNKS:
        raise RunFileError(f"{len(folders)} chunk folders, expected {CHUNKS}")
    codes = []
    for chunk, folder in enumerate(folders):
        conversions = read_conversions(Path(folder) / "codes.dat")[1:]
        if len(conversions) != CHUNK_SIZE:
            raise RunFileError(f"{folder}: {len(conversions)} conversions after the first, expected {CHUNK_SIZE}")
        codes += [convert(registers).code for registers in conversions]
    return np.array(codes, dtype=float)


def sine_fit(codes, bin_=BIN):
    """Least-squares sine at the known frequency: amplitude, offset and the residuals."""
    count = len(codes)
    phase = 2 * math.pi * bin_ * np.arange(count) / count
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count)])
    coefficients, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residuals = codes - basis @ coefficients
    amplitude = float(np.hypot(coefficients[0], coefficients[1]))
    return amplitude, float(coefficients[2]), residuals


def sndr_db(codes, bin_=BIN):
    amplitude, _, residuals = sine_fit(codes, bin_)
    noise = float(np.mean(residuals ** 2))
    if noise == 0:
        raise RunFileError("the residuals are exactly zero, which no quantised record gives")
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def ideal_record(samples=SAMPLES, bin_=BIN, start_degrees=7.0):
    """Codes of an ideal converter on the bench's sample instants, for reference."""
    phase = 2 * math.pi * bin_ * np.arange(samples) / samples + math.radians(start_degrees)
    x = 64 + AMPLITUDE_LSB * np.sin(phase)
    return np.clip(np.floor(x), 0, 127)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sar7.sine")
    parser.add_argument("folders", nargs="+", help="run folders of chunks 0 to 15, in order")
    args = parser.parse_args(argv)

    try:
        codes = record(args.folders)
        transistors = sndr_db(codes)
    except ValueError as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1

    amplitude, offset, residuals = sine_fit(codes)
    reference = sndr_db(ideal_record())
    print("codes: " + " ".join(str(int(code)) for code in codes))
    print("residuals: " + " ".join(f"{value:+.2f}" for value in residuals))
    print(f"amplitude_lsb = {amplitude:.3f}")
    print(f"offset_lsb = {offset - 63.5:.3f}")
    print(f"residual_rms_lsb = {math.sqrt(float(np.mean(residuals ** 2))):.3f}")
    print(f"residual_max_lsb = {float(np.max(np.abs(residuals))):.3f}")
    print(f"sndr_db = {transistors:.2f}")
    print(f"ideal_sndr_db = {reference:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
