import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STEPS = (32, 12, 4, 1)
ZERO_RESIDUE_LEVELS = (2, 0, 2, 2)
CODE_OFFSET = 10
CODE_MAX = 127
REGISTER_COUNT = 16

TIME = "time"
CLOCK = "v(p0)"
SUPPLY = "v(vdd_pin)"
REGISTERS = tuple(f"v(q{index})" for index in range(REGISTER_COUNT))

INPUT_COLUMNS = ("v(vref_src)", "v(vinp_s)", "v(vinn_s)")
MID_SCALE = 64

READ_BEFORE_EDGE = 0.2e-9
TRACK_READ = 5e-9  # input read this long after P0 rises, while the converter tracks
EDGE_LEVEL = 0.5
REARM_LEVEL = 0.3  # p0 must fall this low before another rising edge counts
LOW_LEVEL = 0.3
HIGH_LEVEL = 0.7


class RunFileError(ValueError):
    pass


class UndecidedRegisterError(RunFileError):
    pass


@dataclass(frozen=True)
class Conversion:
    levels: tuple  # q of each cycle, after any NCE replacement
    raw: int
    code: int
    nce_cycle: int | None

    @property
    def nce(self):
        return self.nce_cycle is not None


# CONVERSION ARITHMETIC

def convert(registers):
    registers = [int(bit) for bit in registers]
    if len(registers) != REGISTER_COUNT or any(bit not in (0, 1) for bit in registers):
        raise ValueError(f"expected {REGISTER_COUNT} register bits of 0 or 1, got {registers}")

    levels = []
    nce_cycle = None
    for cycle in range(len(STEPS)):
        high, mid_above, mid_below, low = registers[4 * cycle:4 * cycle + 4]
        if mid_above == mid_below:
            # CMP_MID never decided, so the residue sat at zero. The rest of
            # the conversion takes the code of a zero residue.
            nce_cycle = cycle + 1
            levels.extend(ZERO_RESIDUE_LEVELS[:len(STEPS) - cycle])
            break
        levels.append(high + mid_above + (1 - low))

    raw = sum(step * level for step, level in zip(STEPS, levels))
    code = min(max(raw - CODE_OFFSET, 0), CODE_MAX)
    return Conversion(tuple(levels), raw, code, nce_cycle)


# WRDATA FILES

def read_wrdata(path, required=()):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RunFileError(f"{path}: cannot read the run's data ({error.strerror})") from None

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise RunFileError(f"{path}: file is empty")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise RunFileError(f"{path}: repeated column names in the header (was wr_singlescale set?)")
    if len(lines) < 3:
        raise RunFileError(f"{path}: {len(lines) - 1} data rows, at least 2 are needed")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise RunFileError(f"{path}: line {number} has {len(fields)} values, the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RunFileError(f"{path}: line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RunFileError(f"{path}: line {number} holds a NaN or infinite value")
        rows.append(values)

    table = np.array(rows)
    missing = [name for name in required if name not in names]
    if missing:
        raise RunFileError(f"{path}: missing columns {' '.join(missing)}")
    return {name: table[:, index] for index, name in enumerate(names)}


def rising_edges(time, clock, supply):
    level = clock / supply
    edges = []
    armed = level[0] < EDGE_LEVEL
    if not armed:
        edges.append(time[0])  # p0 already high at the start
    for index in range(1, len(time)):
        if armed and level[index] >= EDGE_LEVEL:
            fraction = (EDGE_LEVEL - level[index - 1]) / (level[index] - level[index - 1])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
        elif not armed and level[index] < REARM_LEVEL:
            armed = True
    return edges


def read_conversions(path):
    columns = read_wrdata(path, (TIME, CLOCK, SUPPLY) + REGISTERS)

    time = columns[TIME]
    if np.any(np.diff(time) < 0):
        raise RunFileError(f"{path}: time runs backwards")
    supply = columns[SUPPLY]
    if np.any(supply <= 0):
        raise RunFileError(f"{path}: v(vdd_pin) is not positive")

    edges = rising_edges(time, columns[CLOCK], supply)
    conversions = []
    for number, edge in enumerate(edges[1:], start=1):
        instant = edge - READ_BEFORE_EDGE
        vdd = np.interp(instant, time, supply)
        bits = []
        for name in REGISTERS:
            voltage = np.interp(instant, time, columns[name])
            if voltage < LOW_LEVEL * vdd:
                bits.append(0)
            elif voltage > HIGH_LEVEL * vdd:
                bits.append(1)
            else:
                raise UndecidedRegisterError(
                    f"{path}: conversion {number}: {name} = {voltage:.3f} V at {instant * 1e9:.3f} ns "
                    f"is undecided (between {LOW_LEVEL:.0%} and {HIGH_LEVEL:.0%} of v(vdd_pin) = {vdd:.3f} V)")
        conversions.append(bits)

    if not conversions:
        raise RunFileError(f"{path}: {len(edges)} p0 rising edges, so no conversion ended in the run")
    return conversions


def sampled_inputs(path):
    """Input of each conversion in LSB from the bottom of the range, read from the bench's own sources."""
    columns = read_wrdata(path, INPUT_COLUMNS)

    time = columns[TIME]
    edges = rising_edges(time, columns[CLOCK], columns[SUPPLY])
    positions = []
    for edge in edges[:-1]:
        instant = edge + TRACK_READ
        vref = np.interp(instant, time, columns["v(vref_src)"])
        vin = np.interp(instant, time, columns["v(vinp_s)"]) - np.interp(instant, time, columns["v(vinn_s)"])
        positions.append(vin / (2 * vref / 128) + MID_SCALE)
    return positions
