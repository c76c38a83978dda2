import sys
from pathlib import Path

import numpy as np

from make_cases import NAMES, run_columns, wrdata_text
from reference import ideal_registers

CASES = Path(__file__).parent / "cases"

VDD = 1.8
VREF = 1.2
LSB_MV = 2 * VREF / 128 * 1000
THRESHOLD_MV = 0.1234
BISECTION_NAMES = ["search_number", "row", "offset_lsb", "input_mv", "q1_v", "q2_v", "vdd_v"]
INPUT_NAMES = ["v(vref_src)", "v(vinp_s)", "v(vinn_s)"]


# METASTABLE RUN FOLDERS

def bisection_columns(threshold_mv, band_mv=0.0003, first_steps=11, steps=19, disorder=None):
    """Both searches of the deck against a converter whose undecided band is centred on threshold_mv."""
    upper_edge, lower_edge = threshold_mv + band_mv / 2, threshold_mv - band_mv / 2
    low, high = -LSB_MV / 2, LSB_MV / 2
    rows = []
    for step in range(steps):
        if step == first_steps:
            upper = (low + high) / 2
            low, high = upper - 0.06 * LSB_MV, upper
        middle = (low + high) / 2
        above, below = middle > upper_edge, middle < lower_edge
        if step == disorder:
            above, below = not above, not below
        search = 1 if step < first_steps else 2
        rows.append((search, step, middle / LSB_MV, middle, VDD * above, VDD * below, VDD))
        if search == 1:
            high, low = (middle, low) if above else (high, middle)
        else:
            low, high = (middle, high) if below else (low, middle)
    return {name: np.array(values, dtype=float) for name, values in zip(BISECTION_NAMES, zip(*rows))}


def with_inputs(columns, input_mv):
    count = len(columns["time"])
    vin = np.interp(columns["time"], [time for time, _ in input_mv], [value / 1000 for _, value in input_mv])
    columns["v(vref_src)"] = np.full(count, VREF)
    columns["v(vinp_s)"] = VREF / 2 + vin / 2
    columns["v(vinn_s)"] = VREF / 2 - vin / 2
    return columns


# Codes are given as the x whose ideal registers the converter returns.
def codes_text(input_mv, register_positions):
    conversions = [[bit * VDD for bit in ideal_registers(x)] for x in register_positions]
    columns = with_inputs(run_columns(conversions, VDD, p0_high_at_start=True), [(0, input_mv)])
    return wrdata_text(columns, NAMES + INPUT_NAMES)


def metastable_folder(plus_code, minus_code, bisection=None, plus_shift_mv=0.2, minus_conversions=2):
    bisection = bisection_columns(THRESHOLD_MV) if bisection is None else bisection
    return {
        "bisection.dat": wrdata_text(bisection, BISECTION_NAMES),
        "codes_plus.dat": codes_text(THRESHOLD_MV + plus_shift_mv, [64.5, plus_code + 0.5]),
        "codes_minus.dat": codes_text(THRESHOLD_MV - 0.2, [64.5] * (minus_conversions - 1) + [minus_code + 0.5]),
    }


def metastable_cases():
    # +0.2 mV is x = 64.017 (ideal 64), -0.2 mV is x = 63.996 (ideal 63)
    disordered = bisection_columns(THRESHOLD_MV)
    disordered["q1_v"][3] = VDD - disordered["q1_v"][3]
    no_flip = bisection_columns(-30.0)
    low_disordered = bisection_columns(THRESHOLD_MV)
    low_disordered["q2_v"][14] = VDD - low_disordered["q2_v"][14]

    folders = {
        "metastable_minus_worst": metastable_folder(64, 61),
        "metastable_plus_worst": metastable_folder(65, 63),
        "metastable_no_flip": metastable_folder(64, 63, no_flip),
        "metastable_disordered": metastable_folder(64, 63, disordered),
        "metastable_wide": metastable_folder(64, 63, bisection_columns(THRESHOLD_MV, first_steps=8, steps=16)),
        "metastable_band": metastable_folder(64, 63, bisection_columns(THRESHOLD_MV, band_mv=0.8)),
        "metastable_band_over": metastable_folder(64, 63, bisection_columns(THRESHOLD_MV, band_mv=1.04)),
        "metastable_band_beyond": metastable_folder(64, 63, bisection_columns(THRESHOLD_MV, band_mv=1.6)),
        "metastable_low_disordered": metastable_folder(64, 63, low_disordered),
        "metastable_off_threshold": metastable_folder(64, 63, plus_shift_mv=0.4),
        "metastable_one_conversion": metastable_folder(64, 63, minus_conversions=1),
    }
    truncated = dict(folders["metastable_minus_worst"])
    lines = truncated["codes_minus.dat"].splitlines(keepends=True)
    truncated["codes_minus.dat"] = "".join(lines[:-1]) + lines[-1][:80]
    folders["metastable_truncated"] = truncated
    missing = dict(folders["metastable_minus_worst"])
    del missing["codes_minus.dat"]
    folders["metastable_no_minus"] = missing
    return folders


# FORCED NCE RUNS

FORCED_POSITIONS = [64.5, 80.5, 86.5, 76.5]


def forced_registers(x, cycle):
    registers = ideal_registers(x)
    registers[4 * (cycle - 1) + 1] = 0
    registers[4 * (cycle - 1) + 2] = 0
    return registers


# Each input is held from 12.5 ns into the conversion before, as the bench does.
def forced_text(positions, register_sets, names=NAMES + INPUT_NAMES):
    conversions = [[bit * VDD for bit in registers] for registers in register_sets]
    columns = run_columns(conversions, VDD, p0_high_at_start=True)
    points = []
    for number, x in enumerate(positions):
        start = 0 if number == 0 else (number - 1) * 33.33e-9 + 12.5e-9
        points += [(start, (x - 64) * LSB_MV), (number * 33.33e-9 + 12e-9, (x - 64) * LSB_MV)]
    return wrdata_text(with_inputs(columns, points), names)


def forced_cases():
    registers = [ideal_registers(64.5)] + [forced_registers(x, cycle) for cycle, x in enumerate(FORCED_POSITIONS, 1)]
    # codes 64, 80, 86, 76 against inputs whose ideal codes are 64, 79, 88, 76
    positions = [64.5, 64.5, 79.7, 88.2, 76.5]
    missed = list(registers)
    missed[3] = ideal_registers(86.5)
    return {
        "forced_nce.txt": forced_text(positions, registers),
        "forced_nce_missed.txt": forced_text([64.5] + FORCED_POSITIONS, missed),
        "forced_nce_short.txt": forced_text([64.5] + FORCED_POSITIONS[:3], registers[:4]),
        "forced_nce_no_input.txt": forced_text([64.5] + FORCED_POSITIONS, registers, NAMES + ["v(vref_src)"]),
    }


# COMMON-MODE RUNS

CM_NAMES = ["time", "v(p0)", "v(xdut.clkc)", "v(vdd_pin)", "v(xdut.cmpp)", "v(xdut.cmpn)",
            "v(xdut.refp)", "v(xdut.refn)", "v(xdut.mid)"]
# SIG less REF and SIG less MID at the eight compares after the first conversion, in mV
CM_REF_MV = [0.5, -1.0, 2.5, 0.0, -0.5, -3.5, 1.0, 0.25]
CM_MID_MV = [-0.2, 4.25, 0.0, -1.5, 0.5, -4.0, 0.0, 0.0]


def cm_columns(ref_mv, mid_mv, conversions=4, skip_edge=None):
    period, step = 33.33e-9, 50e-12
    time = np.arange(0, (conversions - 1) * period + 2e-9, step)
    p0 = np.where((time % period) < 7.33e-9, VDD, 0.0)
    clock = np.zeros_like(time)
    edges = []
    for number in range(conversions):
        for cycle in range(4):
            start = number * period + 9.33e-9 + 6e-9 * cycle
            if (number, cycle) == skip_edge:
                continue
            clock[(time >= start) & (time < start + 3e-9)] = VDD
            edges.append(start)
    columns = {"time": time, "v(p0)": p0, "v(xdut.clkc)": clock, "v(vdd_pin)": np.full(len(time), VDD)}
    signal = 0.6 + 0.0004 * np.sin(time * 1e9)  # the SIG common mode moves; only differences count
    residue = 0.3 * np.cos(time * 3e8)
    reference = signal.copy()
    middle = signal.copy()
    # the levels of compare k hold from 1 ns before its edge to 1 ns after
    compares = [edge for edge in edges if period < edge < (conversions - 1) * period]
    for edge, ref, mid in zip(compares, ref_mv, mid_mv):
        window = (time > edge - 1e-9) & (time < edge + 1e-9)
        reference[window] -= ref / 1000
        middle[window] -= mid / 1000
    columns["v(xdut.cmpp)"] = signal + residue / 2
    columns["v(xdut.cmpn)"] = signal - residue / 2
    columns["v(xdut.refp)"] = reference + 0.1
    columns["v(xdut.refn)"] = reference - 0.1
    columns["v(xdut.mid)"] = middle
    return columns


def cm_check_cases():
    return {
        "cm_check.txt": wrdata_text(cm_columns(CM_REF_MV, CM_MID_MV), CM_NAMES),
        "cm_check_reversed.txt": wrdata_text(cm_columns(CM_REF_MV[::-1], CM_MID_MV[::-1]), CM_NAMES),
        "cm_check_missing_edge.txt": wrdata_text(cm_columns(CM_REF_MV, CM_MID_MV, skip_edge=(2, 1)), CM_NAMES),
        "cm_check_no_mid.txt": wrdata_text(cm_columns(CM_REF_MV, CM_MID_MV), CM_NAMES[:-1]),
    }


def main(directory=CASES):
    directory = Path(directory)
    for folder, files in metastable_cases().items():
        (directory / folder).mkdir(parents=True, exist_ok=True)
        for name, text in files.items():
            (directory / folder / name).write_text(text)
    for name, text in {**forced_cases(), **cm_check_cases()}.items():
        (directory / name).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
