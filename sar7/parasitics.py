"""Top-plate parasitic of the extracted SIG-DAC array, the part that holds sampled charge."""

import argparse
import os
import re
import sys
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum])?f?$", re.IGNORECASE)
SIDES = (("p", "TOPP", "bp_"), ("n", "TOPN", "bn_"))


class NetlistError(ValueError):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"unreadable capacitance '{text}'")
    number, suffix = match.groups()
    suffix = (suffix or "").lower()
    return float(number) * (1e6 if suffix == "meg" else SUFFIXES[suffix])


def capacitors(path, cell):
    """Two-terminal capacitors inside the subcircuit `cell`: [(node, node, farads)]."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error

    found, inside, result = False, False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"{path}: capacitor without a value in '{line}'")
            result.append((words[1], words[2], farads(words[3])))
    if not found:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    return result


def top_parasitic(caps, top, moving_prefix):
    """Capacitance from the top plate to every net that does not move with a group.

    Wiring between the top plate and a group's bottom plate moves with that group, so it
    belongs to the group's weight and is left out.
    """
    fixed = [value for a, b, value in caps if top in (a, b)
             and not (b if a == top else a).startswith(moving_prefix) and a != b]
    # the top plate always sees VSS through the dummy ring, so none at all means a broken extraction
    if not fixed:
        raise NetlistError(f"no wiring capacitance from {top} to a fixed net, so the netlist is not extracted")
    return sum(fixed)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m sar7.parasitics")
    parser.add_argument("--netlist", default=environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="sigdac_array")
    args = parser.parse_args(argv)

    try:
        if not args.netlist:
            raise NetlistError("no netlist given (--netlist or SIGNOFF_NETLIST)")
        caps = capacitors(args.netlist, args.cell)
        figures = {side: top_parasitic(caps, top, prefix) for side, top, prefix in SIDES}
    except NetlistError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1

    for side, value in figures.items():
        print(f"cp_top_{side}_ff = {value * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
