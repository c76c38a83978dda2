import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from sar7.codes import RunFileError, convert, read_conversions, sampled_inputs

CASE_COUNT = 4


# Case k is conversion k, with CMP_MID forced undecided in cycle k.
def check_case(cycle, registers, position):
    conversion = convert(registers)
    ideal = math.floor(position)
    clear = registers[4 * (cycle - 1) + 1] == 0 and registers[4 * (cycle - 1) + 2] == 0
    return {
        "error_lsb": conversion.code - ideal,
        "cycle": conversion.nce_cycle or 0,
        "clear": clear,
        "code": conversion.code,
        "ideal": ideal,
        "hit": clear and conversion.nce_cycle == cycle,
    }


def measure(path):
    conversions = read_conversions(path)
    positions = sampled_inputs(path)
    if len(conversions) != CASE_COUNT + 1 or len(positions) != len(conversions):
        raise RunFileError(f"{path}: {len(conversions)} conversions, expected {CASE_COUNT + 1}")

    # The first conversion after start is discarded.
    return [check_case(cycle, conversions[cycle], positions[cycle]) for cycle in range(1, CASE_COUNT + 1)]


def summary(cases):
    return {
        "max_error_lsb": max(abs(case["error_lsb"]) for case in cases),
        "misses": sum(not case["hit"] for case in cases),
    }


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m sar7.forced_nce")
    parser.add_argument("--data", required=True)
    args = parser.parse_args(argv)

    try:
        cases = measure(Path(environ.get("SIGNOFF_DIR", "")) / args.data)
    except ValueError as error:
        print(f"forced_nce: {error}", file=sys.stderr)
        return 1

    for cycle, case in enumerate(cases, start=1):
        registers = "clear" if case["clear"] else "not clear"
        print(f"cycle {cycle} forced: code {case['code']}, ideal {case['ideal']}, DREG1 and DREG2 {registers}")
    for cycle, case in enumerate(cases, start=1):
        print(f"nce{cycle}_error_lsb = {case['error_lsb']}")
        print(f"nce{cycle}_cycle = {case['cycle']}")
    results = summary(cases)
    print(f"max_error_lsb = {results['max_error_lsb']}")
    print(f"misses = {results['misses']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
