"""Writes the SIG-DAC weight bench cases: deck output with known group weights."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sar7.arrays import SIG_GROUPS  # noqa: E402

CASES = Path(__file__).parent / "cases"

VREF = 1.2
UNIT_FF = 19.845
TOP_FF = 150 * UNIT_FF
COMMON = 0.6
DRIFT = (-0.2e-3, 0.15e-3)         # V a sample interval on TOPP and TOPN, as in a leaking hold


def samples(weight, direction, index, vref=VREF):
    """Six top-plate samples of one move of `weight` units."""
    step = vref * weight * UNIT_FF / TOP_FF
    p_step, n_step = (-step, step) if direction == "down" else (step, -step)
    start = 3 * index
    values = []
    for step_side, drift in ((p_step, DRIFT[0]), (n_step, DRIFT[1])):
        values += [COMMON + drift * start, COMMON + step_side + drift * (start + 1), COMMON + drift * (start + 2)]
    return values


def log_text(errors=None, swapped=(), drop=(), garble=(), vref=VREF):
    errors = errors or {}
    lines = ["Circuit: * SIG-DAC group weights", ""]
    index = 0
    for group in SIG_GROUPS:
        for direction in ("down", "up"):
            key = (group.name, direction)
            values = samples(group.units + errors.get(key, 0.0), direction, index, vref)
            if key in swapped:
                values = values[3:] + values[:3]
            words = [f"{value:.9f}" for value in values]
            if key in garble:
                words[1] = f"$&{group.name}_{direction}_p1"
            if key not in drop:
                lines.append(f"topplate {group.name} {direction} " + " ".join(words))
            index += 1
    return "\n".join(lines + ["", "Total analysis time (seconds) = 1.0", ""])


CASE_FILES = {
    "weights_ideal.txt": {},
    "weights_vref_double.txt": {"vref": 2 * VREF},
    "weights_b3_double.txt": {"errors": {("b3", "down"): 2.0}},
    "weights_a2_swapped.txt": {"swapped": [("a2", "up")]},
    "weights_a1_then_b3.txt": {"errors": {("a1", "down"): 0.15, ("b3", "up"): -0.25}},
    "weights_b3_then_a1.txt": {"errors": {("a1", "down"): -0.25, ("b3", "up"): 0.15}},
    "weights_missing.txt": {"drop": [("b3", "up")]},
    "weights_garbled.txt": {"garble": [("a3", "down")]},
}


def main(folder=CASES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, options in CASE_FILES.items():
        (folder / name).write_text(log_text(**options))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else CASES)
