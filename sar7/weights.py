"""Group weights of the SIG-DAC from the top-plate steps that benches/sigdac_weights.sp prints."""

import argparse
import math
import os
import sys
from pathlib import Path

from sar7.arrays import SIG_GROUPS

DIRECTIONS = ("down", "up")
MARK = "topplate"


class StepLogError(ValueError):
    pass


def read_steps(path):
    """Top-plate samples of every move: {(group, direction): (p0, p1, p2, n0, n1, n2)}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StepLogError(f"{path}: {error.strerror}") from error

    samples = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != MARK:
            continue
        if len(words) != 9:
            raise StepLogError(f"{path}: expected a group, a direction and six samples in '{line}'")
        key = (words[1], words[2])
        try:
            values = tuple(float(word) for word in words[3:])
        except ValueError as error:
            raise StepLogError(f"{path}: unreadable sample in '{line}'") from error
        if not all(math.isfinite(value) for value in values):
            raise StepLogError(f"{path}: sample that is not finite in '{line}'")
        if key in samples:
            raise StepLogError(f"{path}: {key[0]} {key[1]} appears twice")
        samples[key] = values

    expected = {(group.name, direction) for group in SIG_GROUPS for direction in DIRECTIONS}
    missing = sorted(expected - samples.keys())
    extra = sorted(samples.keys() - expected)
    if missing:
        raise StepLogError(f"{path}: no samples for " + ", ".join(" ".join(key) for key in missing))
    if extra:
        raise StepLogError(f"{path}: unknown moves " + ", ".join(" ".join(key) for key in extra))
    return samples


def settled_step(before, moved, after):
    """Step of one top plate, with a drift that is linear over the move and its undo taken out."""
    return ((moved - before) - (after - moved)) / 2


def weights(samples):
    """Weight of every move in units, against the mean unit of all moves."""
    moves = {}
    for (group, direction), (p0, p1, p2, n0, n1, n2) in samples.items():
        differential = settled_step(p0, p1, p2) - settled_step(n0, n1, n2)
        # a down move lowers TOPP and raises TOPN
        moves[(group, direction)] = -differential if direction == "down" else differential

    units = {group.name: group.units for group in SIG_GROUPS}
    unit = sum(moves.values()) / sum(units[group] for group, _ in moves)
    if unit <= 0:
        raise StepLogError(f"the moves sum to {unit:g} V a unit, so the array moves the wrong way")
    return unit, {key: step / unit for key, step in moves.items()}


def summary(samples):
    units = {group.name: group.units for group in SIG_GROUPS}
    unit, measured = weights(samples)
    errors = {key: weight - units[key[0]] for key, weight in measured.items()}
    worst = max(errors, key=lambda key: abs(errors[key]))
    return {
        "unit_step_mv": 1000 * unit,
        "errors": errors,
        "worst": worst,
        "weight_error_lsb": abs(errors[worst]),
    }


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m sar7.weights")
    parser.add_argument("--log", default="run.log", help="the deck's output, in the run folder")
    args = parser.parse_args(argv)

    try:
        result = summary(read_steps(Path(environ.get("SIGNOFF_DIR", "")) / args.log))
    except StepLogError as error:
        print(f"weights: {error}", file=sys.stderr)
        return 1

    for (group, direction), error in sorted(result["errors"].items()):
        print(f"{group} {direction}: {error:+.4f} LSB")
    print(f"largest error on {' '.join(result['worst'])}")
    print(f"unit_step_mv = {result['unit_step_mv']:.4f}")
    print(f"weight_error_lsb = {result['weight_error_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
