import sys
from pathlib import Path

import numpy as np

from reference import bits, ideal_registers, registers_for_levels

CASES = Path(__file__).parent / "cases"

PERIOD = 33.33e-9
P0_WIDTH = 7.33e-9
EDGE = 0.1e-9
SET_AT = 10e-9
RESET_DELAY = 0.15e-9
TAIL = 2e-9
REGISTERS = [f"v(q{index})" for index in range(16)]
NAMES = ["time", "v(p0)", "v(vdd_pin)"] + REGISTERS
INPUT_NAMES = ["v(vref_src)", "v(vinp_s)", "v(vinn_s)"]

NCE_AT_60 = registers_for_levels([2, 0, 1])[:12] + bits("0110")  # levels 2, 0, 1 and an NCE in cycle 4


# WAVEFORMS

# Each conversion is given as its 16 register voltages.
def run_columns(conversions, vdd=1.8, p0_high_at_start=False):
    count = len(conversions)
    end = count * PERIOD + TAIL

    clock = [(0, vdd)] if p0_high_at_start else [(0, 0), (EDGE, vdd)]
    clock += [(P0_WIDTH, vdd), (P0_WIDTH + EDGE, 0)]
    for number in range(1, count + 1):
        start = number * PERIOD
        clock += [(start, 0), (start + EDGE, vdd), (start + P0_WIDTH, vdd), (start + P0_WIDTH + EDGE, 0)]

    registers = [[(0, 0)] for _ in REGISTERS]
    for number, voltages in enumerate(conversions):
        set_at = number * PERIOD + SET_AT
        reset_at = (number + 1) * PERIOD + RESET_DELAY
        for points, voltage in zip(registers, voltages):
            points += [(set_at, 0), (set_at + EDGE, voltage), (reset_at, voltage), (reset_at + EDGE, 0)]

    waves = [clock] + registers
    times = sorted({time for points in waves for time, _ in points if time <= end} | {end})

    def sample(points):
        return np.interp(times, [time for time, _ in points], [value for _, value in points])

    columns = {"time": np.array(times), "v(p0)": sample(clock), "v(vdd_pin)": np.full(len(times), vdd)}
    for name, points in zip(REGISTERS, registers):
        columns[name] = sample(points)
    return columns


def wrdata_text(columns, names=NAMES):
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def logic_run(register_sets, vdd=1.8, **options):
    return run_columns([[bit * vdd for bit in registers] for registers in register_sets], vdd, **options)


# Conversion n's input is held from 12.5 ns into conversion n - 1, as the DC decks do.
def with_positions(columns, positions, vref=1.2):
    points = []
    for number, x in enumerate(positions):
        start = 0 if number == 0 else (number - 1) * PERIOD + 12.5e-9
        volts = (x - 64) * 2 * vref / 128
        points += [(start, volts), (number * PERIOD + 12e-9, volts)]
    vin = np.interp(columns["time"], [time for time, _ in points], [value for _, value in points])
    columns["v(vref_src)"] = np.full(len(columns["time"]), vref)
    columns["v(vinp_s)"] = vref / 2 + vin / 2
    columns["v(vinn_s)"] = vref / 2 - vin / 2
    return columns


def chunk_positions(set_size, chunk):
    step = 1 if set_size == 64 else 2
    return [0.5 + 127 * k / 63 for k in range(step * 8 * chunk, step * 8 * (chunk + 1), step)]


# CASES

def good_cases():
    three = [ideal_registers(12.3), ideal_registers(100.7), NCE_AT_60]
    shuffled = list(reversed(REGISTERS)) + ["v(vdd_pin)", "v(p0)", "time"]
    high_start = [ideal_registers(40.5), ideal_registers(87.2)]

    # first conversion all clear, then the chunk's codes with known errors
    chunk64_3 = [[0] * 16] + [ideal_registers(code + 0.5) for code in (48, 51, 52, 52, 56, 58)]
    chunk64_3 += [NCE_AT_60, ideal_registers(62.5)]
    chunk32_3 = [[0] * 16] + [ideal_registers(code + 0.5) for code in (97, 101, 105, 109, 113, 117, 121)]
    chunk32_3 += [ideal_registers(140)]  # raw 147, clips to 127

    return {
        "three_conversions.txt": wrdata_text(logic_run(three), shuffled),
        "p0_high_at_start.txt": wrdata_text(logic_run(high_start, p0_high_at_start=True)),
        "chunk64_3.txt": wrdata_text(with_positions(logic_run(chunk64_3), [64.5] + chunk_positions(64, 3)),
                                     NAMES + INPUT_NAMES),
        "chunk32_3.txt": wrdata_text(with_positions(logic_run(chunk32_3, vdd=1.62), [64.5] + chunk_positions(32, 3)),
                                     NAMES + INPUT_NAMES),
    }


def bad_cases():
    good = wrdata_text(logic_run([ideal_registers(30.5), ideal_registers(90.5)]))
    lines = good.splitlines(keepends=True)

    undecided = [[bit * 1.8 for bit in ideal_registers(30.5)], [bit * 1.8 for bit in ideal_registers(90.5)]]
    undecided[1][5] = 0.9
    low_supply = [[bit * 1.62 for bit in ideal_registers(30.5)], [bit * 1.62 for bit in ideal_registers(90.5)]]
    low_supply[1][5] = 0.5  # 31 % of 1.62 V, though under 30 % of 1.8 V

    no_edge = logic_run([ideal_registers(30.5)])
    no_edge["v(p0)"] = np.zeros(len(no_edge["time"]))

    missing = [name for name in NAMES if name != "v(q7)"]
    singlescale_off = "".join(f" {name:<15}" for name in ["time", "v(p0)", "time", "v(vdd_pin)"]) + "\n"
    singlescale_off += " 0.00000000e+00  0.00000000e+00  0.00000000e+00  1.80000000e+00 \n" * 3

    # the same codes, but the deck applied code centres, which hide errors under half an LSB
    centres = [64.5] + [int(x) + 0.5 for x in chunk_positions(32, 3)]
    chunk32_3 = [[0] * 16] + [ideal_registers(code + 0.5) for code in (97, 101, 105, 109, 113, 117, 121, 125)]
    no_inputs = [[0] * 16] + [ideal_registers(code + 0.5) for code in (97, 101, 105, 109, 113, 117, 121, 125)]

    return {
        "chunk32_3_centres.txt": wrdata_text(with_positions(logic_run(chunk32_3, vdd=1.62), centres),
                                             NAMES + INPUT_NAMES),
        "chunk32_3_no_inputs.txt": wrdata_text(logic_run(no_inputs, vdd=1.62)),
        "empty.txt": "",
        "header_only.txt": lines[0],
        "one_row.txt": "".join(lines[:2]),
        "missing_column.txt": wrdata_text(logic_run([ideal_registers(30.5)]), missing),
        "non_numeric.txt": "".join(lines[:6]) + lines[6].replace("e+00", "e+0x", 1) + "".join(lines[7:]),
        "nan.txt": "".join(lines[:6]) + lines[6].replace(" 1.80000000e+00", " nan", 1) + "".join(lines[7:]),
        "truncated.txt": "".join(lines[:-1]) + lines[-1][:100],
        "no_singlescale.txt": singlescale_off,
        "no_edge.txt": wrdata_text(no_edge),
        "undecided.txt": wrdata_text(run_columns(undecided, 1.8)),
        "undecided_low_supply.txt": wrdata_text(run_columns(low_supply, 1.62)),
    }


# HELD-INPUT RUNS

HELD_COUNT = 20
HELD_NAMES = NAMES + INPUT_NAMES + ["v(xdut.vcm)"]


# VCM falls by 1 mV a conversion from 605 mV, read 9 ns after each P0 rise.
def held_run(x, codes, vdd=1.62, positions=None):
    columns = with_positions(logic_run([ideal_registers(code + 0.5) for code in codes], vdd=vdd, p0_high_at_start=True),
                             positions or [x] * len(codes))
    columns["v(xdut.vcm)"] = 0.605 - 0.001 * (columns["time"] - 9e-9) / PERIOD
    return columns


def held_cases():
    # ideal code 120; an early 125 is not scored, the later 122s are
    high = [120] * 3 + [125] + [120] * 9 + [121, 122, 121, 122, 122, 121, 121]
    # ideal code 7; the scored codes read 6 and 5
    low = [7] * 11 + [6, 6, 5, 6, 6, 6, 6, 6, 6]
    moved = [120.975] * 12 + [121.3] + [120.975] * 7
    return {
        "held_high.txt": wrdata_text(held_run(120.975, high), HELD_NAMES),
        "held_low.txt": wrdata_text(held_run(7.025, low, vdd=1.8), HELD_NAMES),
        "held_moved.txt": wrdata_text(held_run(120.975, high, positions=moved), HELD_NAMES),
        "held_short.txt": wrdata_text(held_run(120.975, high[:19]), HELD_NAMES),
        "held_no_vcm.txt": wrdata_text(held_run(120.975, high), NAMES + INPUT_NAMES),
        "held_no_inputs.txt": wrdata_text(held_run(120.975, high), NAMES + ["v(xdut.vcm)"]),
    }


def all_cases():
    return {**good_cases(), **bad_cases(), **held_cases()}


def main(directory=CASES):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for name, text in all_cases().items():
        (directory / name).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
