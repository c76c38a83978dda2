import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sar7.codes import RunFileError, read_wrdata

GROUNDS = ("0", "gnd")
RESISTANCE_POINTS = ("ron_01_ohm", "ron_06_ohm", "ron_11_ohm")
PEDESTAL_POINTS = ("pedestal_01_mv", "pedestal_06_mv", "pedestal_11_mv")
DROOP_CASES = ("droop_low_mv", "droop_high_mv")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "fet" or "cap"
    nodes: tuple  # drain, gate, source for a fet; the two plates for a capacitor


@dataclass(frozen=True)
class Stress:
    value: float  # volts
    instance: str
    device: str
    pair: str
    time: float


# NETLISTS

def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunFileError(f"{path}: cannot read the cell ({error.strerror})") from None

    name, ports, devices = None, None, []
    for line in spice_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise RunFileError(f"{path}: more than one subcircuit")
            # parameters with their defaults follow the ports
            name, ports = fields[1].lower(), [port.lower() for port in fields[2:] if "=" not in port]
        elif keyword == ".ends" or name is None:
            continue
        elif keyword.startswith("x"):
            lowered = [field.lower() for field in fields]
            position = next((index for index, field in enumerate(lowered) if field.startswith("sky130_fd_pr__")), None)
            if position is None:
                raise RunFileError(f"{path}: {fields[0]} is not a kit device")
            model, terminals = lowered[position], lowered[1:position]
            if "fet" in model:
                if len(terminals) != 4:
                    raise RunFileError(f"{path}: {fields[0]} has {len(terminals)} terminals, a MOSFET has 4")
                devices.append(Device(fields[0].lower(), "fet", tuple(terminals[:3])))
            elif "cap" in model:
                if len(terminals) != 2:
                    raise RunFileError(f"{path}: {fields[0]} has {len(terminals)} terminals, a capacitor has 2")
                devices.append(Device(fields[0].lower(), "cap", tuple(terminals)))
            else:
                raise RunFileError(f"{path}: {fields[0]} is a {model}, which this script does not judge")
        else:
            raise RunFileError(f"{path}: {fields[0]} is not a subcircuit call of the kit")

    if name is None:
        raise RunFileError(f"{path}: no .subckt")
    if not devices:
        raise RunFileError(f"{path}: no devices in {name}")
    return name, ports, devices


def read_instances(path, cell_name, ports):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunFileError(f"{path}: cannot read the deck ({error.strerror})") from None

    instances = {}
    for line in spice_lines(text):
        fields = [field.lower() for field in line.split()]
        if fields[0].startswith("x") and cell_name in fields[1:]:
            nodes = fields[1:fields.index(cell_name)]
            if len(nodes) != len(ports):
                raise RunFileError(f"{path}: {fields[0]} has {len(nodes)} nodes, {cell_name} has {len(ports)} ports")
            instances[fields[0]] = dict(zip(ports, nodes))
    if not instances:
        raise RunFileError(f"{path}: no instance of {cell_name}")
    return instances


# STRESS

def node_voltage(columns, instance, port_map, node, length):
    if node in port_map:
        outer = port_map[node]
        if outer in GROUNDS:
            return np.zeros(length)
        name = f"v({outer})"
    elif node in GROUNDS:
        return np.zeros(length)
    else:
        name = f"v({instance}.{node})"
    if name not in columns:
        raise RunFileError(f"the data has no column {name}")
    return columns[name]


def device_pairs(device):
    if device.kind == "cap":
        return {"v": (0, 1)}
    # drain, gate, source; the bulk is left out on purpose
    return {"vgs": (1, 2), "vgd": (1, 0), "vds": (0, 2)}


def worst_stress(columns, instances, devices):
    if "time" not in columns:
        raise RunFileError("the data has no time column")
    time = columns["time"]
    if np.any(np.diff(time) <= 0):
        raise RunFileError("the time column does not increase")

    worst = None
    for instance, port_map in instances.items():
        for device in devices:
            voltages = [node_voltage(columns, instance, port_map, node, len(time)) for node in device.nodes]
            for pair, (first, second) in device_pairs(device).items():
                difference = np.abs(voltages[first] - voltages[second])
                index = int(np.argmax(difference))
                if worst is None or difference[index] > worst.value:
                    worst = Stress(float(difference[index]), instance, device.name, pair, float(time[index]))
    return worst


# BENCH FIGURES

def read_figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunFileError(f"{path}: cannot read the figures ({error.strerror})") from None

    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunFileError(f"{path}: {match.group(1)} is not a number") from None
        if not np.isfinite(value):
            raise RunFileError(f"{path}: {match.group(1)} is not finite")
        figures[match.group(1).lower()] = value
    return figures


def bench_figures(figures):
    missing = [name for name in RESISTANCE_POINTS + PEDESTAL_POINTS + DROOP_CASES if name not in figures]
    if missing:
        raise RunFileError(f"missing figures {' '.join(missing)}")
    resistances = [figures[name] for name in RESISTANCE_POINTS]
    if min(resistances) <= 0:
        raise RunFileError("an on-resistance is not positive, so the current or the voltage has the wrong sign")
    pedestals = [figures[name] for name in PEDESTAL_POINTS]
    return {
        "ron_max_ohm": max(resistances),
        "pedestal_spread_mv": max(pedestals) - min(pedestals),
        "droop_mv": max(abs(figures[name]) for name in DROOP_CASES),
    }


# MAIN

def supply_voltage(argument, environ):
    text = argument if argument is not None else environ.get("SIGNOFF_VDD")
    if text is None:
        raise RunFileError("no supply given (--vdd or SIGNOFF_VDD)")
    try:
        value = float(text)
    except ValueError:
        raise RunFileError(f"supply {text!r} is not a number") from None
    if not value > 0:
        raise RunFileError(f"supply {text!r} is not positive")
    return value


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m sar7.switch_stress")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--deck", required=True)
    parser.add_argument("--data", required=True)
    parser.add_argument("--figures")
    parser.add_argument("--vdd")
    args = parser.parse_args(argv)
    folder = Path(environ.get("SIGNOFF_DIR", ""))

    try:
        vdd = supply_voltage(args.vdd, environ)
        cell_name, ports, devices = read_cell(args.cell)
        instances = read_instances(args.deck, cell_name, ports)
        worst = worst_stress(read_wrdata(folder / args.data), instances, devices)
        results = bench_figures(read_figures(folder / args.figures)) if args.figures else {}
    except RunFileError as error:
        print(f"switch_stress: {error}", file=sys.stderr)
        return 1

    print(f"worst stress: {worst.instance} {worst.device} {worst.pair} {worst.value:.4f} V "
          f"at {worst.time * 1e9:.3f} ns against VDD {vdd:.3f} V")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"stress_over_vdd = {worst.value / vdd:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
