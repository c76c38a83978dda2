import argparse
import os
import sys
from pathlib import Path

import numpy as np

from sar7.codes import RunFileError, read_wrdata, rising_edges

CLOCK = "v(xdut.clkc)"
SUPPLY = "v(vdd_pin)"
PHASE0 = "v(p0)"
BUSES = ("v(xdut.cmpp)", "v(xdut.cmpn)", "v(xdut.refp)", "v(xdut.refn)", "v(xdut.mid)")
COMPARES_PER_CONVERSION = 4
READ_BEFORE_EDGE = 20e-12  # the comparators sample their inputs as CLKC rises


def compare_levels(path):
    """SIG, REF and CMP_MID reference common modes at each CLKC rising edge after the first conversion."""
    columns = read_wrdata(path, (PHASE0, CLOCK, SUPPLY) + BUSES)

    time = columns["time"]
    conversions = rising_edges(time, columns[PHASE0], columns[SUPPLY])
    if len(conversions) < 3:
        raise RunFileError(f"{path}: {len(conversions)} P0 rising edges, at least 3 are needed")
    first, last = conversions[1], conversions[-1]
    edges = [edge for edge in rising_edges(time, columns[CLOCK], columns[SUPPLY]) if first < edge < last]
    expected = COMPARES_PER_CONVERSION * (len(conversions) - 2)
    if len(edges) != expected:
        raise RunFileError(f"{path}: {len(edges)} CLKC edges after the first conversion, expected {expected}")

    levels = []
    for edge in edges:
        at = {name: np.interp(edge - READ_BEFORE_EDGE, time, columns[name]) for name in BUSES}
        signal = (at["v(xdut.cmpp)"] + at["v(xdut.cmpn)"]) / 2
        reference = (at["v(xdut.refp)"] + at["v(xdut.refn)"]) / 2
        levels.append({"time": edge, "ref_mv": 1e3 * (signal - reference), "mid_mv": 1e3 * (signal - at["v(xdut.mid)"])})
    return levels


def worst(levels, key):
    """The signed difference of largest size."""
    return max((level[key] for level in levels), key=abs)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m sar7.cm_check")
    parser.add_argument("--data", required=True)
    args = parser.parse_args(argv)

    try:
        levels = compare_levels(Path(environ.get("SIGNOFF_DIR", "")) / args.data)
    except ValueError as error:
        print(f"cm_check: {error}", file=sys.stderr)
        return 1

    for level in levels:
        print(f"at {level['time'] * 1e9:8.3f} ns: SIG less REF {level['ref_mv']:+7.2f} mV, "
              f"SIG less MID {level['mid_mv']:+7.2f} mV")
    ref = worst(levels, "ref_mv")
    mid = worst(levels, "mid_mv")
    # CMP_MID's two REF gates share one node, so its threshold stays at zero
    # whatever their common mode; only the outer comparators' steps scale with it.
    print(f"sig_ref_cm_mv = {ref:.3f}")
    print(f"sig_mid_cm_mv = {mid:.3f}")
    print(f"cm_difference_mv = {abs(ref):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
