import argparse
import math
import os
import sys
from pathlib import Path

from sar7.codes import RunFileError, read_wrdata

TRIALS_FILE = "trials.dat"
COLUMNS = ("search", "net_mv", "above")

# figure of each search, in the deck's search order
FIGURES = ("offset_high_p1_mv", "offset_low_p1_mv", "offset_high_mv", "offset_low_mv", "offset_mid_mv")

BRACKET_LIMIT_MV = 0.4
# Earlier decisions leave the comparator a memory of about 0.1 mV, so two
# trials may overlap by that much without the search being wrong.
OVERLAP_LIMIT_MV = 0.1


def bracket(nets_mv, decisions):
    """Highest net read below the trip and lowest read above it, or None for a side never seen."""
    below = [net for net, above in zip(nets_mv, decisions) if not above]
    over = [net for net, above in zip(nets_mv, decisions) if above]
    return (max(below) if below else None), (min(over) if over else None)


def offsets(searches, nets_mv, decisions):
    """Offset of each search (None where it does not close) and the count of searches that did not close."""
    by_search = {index: ([], []) for index in range(len(FIGURES))}
    for search, net, above in zip(searches, nets_mv, decisions):
        if search != int(search) or int(search) not in by_search:
            raise RunFileError(f"search number {search:g} is not one of 0 to {len(FIGURES) - 1}")
        if above not in (0, 1):
            raise RunFileError(f"decision {above:g} is neither 0 nor 1")
        by_search[int(search)][0].append(net)
        by_search[int(search)][1].append(bool(above))

    results = {}
    unclosed = 0
    for index, figure in enumerate(FIGURES):
        nets, aboves = by_search[index]
        if not nets:
            raise RunFileError(f"no trial of {figure}")
        low, high = bracket(nets, aboves)
        if low is None or high is None:
            side = "above" if low is None else "below"
            print(f"{figure}: every trial read {side} the trip, from {min(nets):.3f} to {max(nets):.3f} mV")
            unclosed += 1
            results[figure] = None
            continue
        if low - high > OVERLAP_LIMIT_MV:
            raise RunFileError(f"{figure}: a trial at {low:.3f} mV read below the trip and one at {high:.3f} mV "
                               f"read above, so the decisions do not order into one trip")
        if abs(high - low) > BRACKET_LIMIT_MV:
            print(f"{figure}: bracket {low:.3f} to {high:.3f} mV is wider than {BRACKET_LIMIT_MV:g} mV")
            unclosed += 1
            results[figure] = None
            continue
        results[figure] = (low + high) / 2
    return results, unclosed


def measure(directory):
    path = Path(directory) / TRIALS_FILE
    columns = read_wrdata(path, COLUMNS)
    return offsets(*(list(columns[name]) for name in COLUMNS))


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m sar7.offset")
    parser.add_argument("--dir", help="run folder, by default $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    directory = args.dir if args.dir is not None else environ.get("SIGNOFF_DIR")
    if directory is None:
        print("offset: no run folder given (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 1

    try:
        results, unclosed = measure(directory)
    except ValueError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    # A search that did not close prints no offset, so its row reads the sample
    # as unmeasured, and bracket_edge counts it for its own row. The searches
    # that closed in the same runs are still printed.
    print(f"bracket_edge = {unclosed}")
    for figure, value in results.items():
        if value is not None and math.isfinite(value):
            print(f"{figure} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
