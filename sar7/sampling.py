import argparse
import os
import sys
from pathlib import Path

import numpy as np

from sar7.codes import RunFileError, read_wrdata

CODE_STEPS = 128
EDGE_LEVEL = 0.5
READ_LEVEL = 0.1  # the residue is read as CLKC starts to rise, before the tails draw their kick
DRIFT_SPAN = 0.2e-9
LAG_LEAD = 0.3e-9  # lags are read this long before SMP falls, while every switch is still fully on
LAG_MIN_SLOPE = 1.0  # LSB/ns, below which a lag is a small offset divided by a small slope
SLOPE_STEP = 10e-12
DELAY_SEARCH = (-3e-9, 3e-9)
COARSE_STEP = 1e-12
FINE_STEP = 0.01e-12
STEEP_SHARE = 0.5  # lags are taken only where the slope is at least this share of its peak

TIME = "time"
P0 = "v(p0)"
CLOCK = "v(xdut.clkc)"
SUPPLY = "v(vdd_pin)"
REFERENCE = "v(vref_src)"
SOURCES = {"p": "v(vinp_s)", "n": "v(vinn_s)"}
BUSES = {"p": "v(xdut.cmpp)", "n": "v(xdut.cmpn)"}
SAMPLE_CONTROL = "v(xdut.smp)"
TOPS = {"p": "v(xdut.topp)", "n": "v(xdut.topn)"}

# Bottom plates of the groups held on the input in track, with their units a half
HELD_PLATES = {
    "p": {"v(xdut.xdac.bp_b2u)": 6, "v(xdut.xdac.bp_a3u)": 4},
    "n": {"v(xdut.xdac.bn_b2u)": 6, "v(xdut.xdac.bn_a3u)": 4},
}

COLUMNS = ((TIME, P0, CLOCK, SUPPLY, REFERENCE, SAMPLE_CONTROL) + tuple(SOURCES.values()) + tuple(BUSES.values())
           + tuple(TOPS.values()) + tuple(name for side in HELD_PLATES.values() for name in side))


# EDGES

def crossings(time, signal, level, rising):
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pair_edges(falls, edges, conversions, name):
    """The first of `edges` after each P0 fall and before the next one."""
    if len(falls) != conversions:
        raise RunFileError(f"{len(falls)} P0 falling edges, expected {conversions}")
    bounds = list(falls[1:]) + [np.inf]
    paired = []
    for number, (fall, bound) in enumerate(zip(falls, bounds)):
        later = edges[(edges > fall) & (edges < bound)]
        if len(later) == 0:
            raise RunFileError(f"conversion {number}: no {name} edge after P0 falls at {fall * 1e9:.3f} ns")
        paired.append(later[0])
    return np.array(paired)


# FIT

def line_fits(inputs, residue):
    """Least-squares gain and offset of residue against each row of inputs."""
    centred = inputs - inputs.mean(axis=-1, keepdims=True)
    target = residue - residue.mean()
    gain = (centred @ target) / np.sum(centred * centred, axis=-1)
    offset = residue.mean() - gain * inputs.mean(axis=-1)
    squared = np.sum((target - gain[..., None] * centred) ** 2, axis=-1)
    return gain, offset, squared


def fit_delay(instants, residue, time, source):
    def squared_errors(delays):
        inputs = np.interp(instants[None, :] + delays[:, None], time, source)
        return line_fits(inputs, residue)[2]

    low, high = DELAY_SEARCH
    coarse = np.arange(low, high + COARSE_STEP / 2, COARSE_STEP)
    best = coarse[np.argmin(squared_errors(coarse))]
    if best <= low or best >= high:
        raise RunFileError(f"the fitted delay sits on the edge of the search, at {best * 1e12:.0f} ps")

    fine = np.arange(best - COARSE_STEP, best + COARSE_STEP + FINE_STEP / 2, FINE_STEP)
    best = fine[np.argmin(squared_errors(fine))]
    inputs = np.interp(instants + best, time, source)
    gain, offset, _ = line_fits(inputs, residue)
    return best, float(gain), float(offset), residue - offset - gain * inputs


def slope(time, signal, instants):
    later = np.interp(instants + SLOPE_STEP, time, signal)
    earlier = np.interp(instants - SLOPE_STEP, time, signal)
    return (later - earlier) / (2 * SLOPE_STEP)


# TRACKING LAGS

def trailing_time(time, source, instants, values, iterations=4):
    """Time by which each value trails the source, found by Newton steps along the source."""
    trail = np.zeros_like(instants)
    for _ in range(iterations):
        earlier = instants - trail
        trail += (np.interp(earlier, time, source) - values) / slope(time, source, earlier)
    return trail


def lags(columns, instants):
    """Lag of the top plate behind the source, and of the held bottom plates behind the top plate, per side."""
    time = columns[TIME]
    steepness = {side: np.abs(slope(time, columns[name], instants)) for side, name in SOURCES.items()}
    peak = max(values.max() for values in steepness.values())

    top_lags, plate_lags = [], []
    for side, source_name in SOURCES.items():
        steep = instants[steepness[side] >= STEEP_SHARE * peak]
        source = columns[source_name]
        top = np.interp(steep, time, columns[TOPS[side]])
        weights = HELD_PLATES[side]
        bottom = sum(units * np.interp(steep, time, columns[name]) for name, units in weights.items())
        bottom = bottom / sum(weights.values())
        top_trail = trailing_time(time, source, steep, top)
        top_lags.append(top_trail)
        plate_lags.append(trailing_time(time, source, steep, bottom) - top_trail)
    return np.concatenate(top_lags), np.concatenate(plate_lags)


# RUN

def measure(columns, conversions):
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise RunFileError(f"missing columns {' '.join(missing)}")
    time = columns[TIME]
    if np.any(np.diff(time) <= 0):
        raise RunFileError("time does not increase")
    vdd = float(np.median(columns[SUPPLY]))
    vref = float(np.median(columns[REFERENCE]))
    if vdd <= 0 or vref <= 0:
        raise RunFileError(f"v(vdd_pin) = {vdd:.3f} V and v(vref_src) = {vref:.3f} V must be positive")
    lsb = 2 * vref / CODE_STEPS

    # Instants
    level = EDGE_LEVEL * vdd
    falls = crossings(time, columns[P0], level, rising=False)
    clock_rises = crossings(time, columns[CLOCK], READ_LEVEL * vdd, rising=True)
    smp_falls = crossings(time, columns[SAMPLE_CONTROL], level, rising=False)
    reads = pair_edges(falls, clock_rises, conversions, "CLKC rising")
    switch_offs = pair_edges(falls, smp_falls, conversions, "SMP falling")

    # The first conversion after start is discarded.
    falls, reads, switch_offs = falls[1:], reads[1:], switch_offs[1:]

    source = columns[SOURCES["p"]] - columns[SOURCES["n"]]
    bus = columns[BUSES["p"]] - columns[BUSES["n"]]
    residue = np.interp(reads, time, bus)
    delay, gain, offset, residuals = fit_delay(falls, residue, time, source)
    if gain <= 0:
        raise RunFileError(f"the residue falls as the input rises (gain {gain:.4f}), so the buses are crossed")

    instants = falls + delay
    errors = residuals / gain / lsb
    drift = (residue - np.interp(reads - DRIFT_SPAN, time, bus)) / DRIFT_SPAN / gain / lsb * 1e-9
    table = {
        "input_lsb": np.interp(instants, time, source) / lsb,
        "slope_lsb_per_ns": slope(time, source, instants) / lsb * 1e-9,
        "error_lsb": errors,
        "drift_lsb_per_ns": drift,
    }
    figures = {
        "samples": len(errors),
        "sampling_error_lsb": float(np.max(np.abs(errors))),
        "sampling_error_rms_lsb": float(np.sqrt(np.mean(errors ** 2))),
        "sampling_delay_ps": float(delay * 1e12),
        "sampling_gain": gain,
        "sampling_offset_lsb": offset / gain / lsb,
        "input_slope_lsb_per_ns": float(np.max(np.abs(table["slope_lsb_per_ns"]))),
        "residue_drift_lsb_per_ns": float(np.max(np.abs(drift))),
    }
    if figures["input_slope_lsb_per_ns"] >= LAG_MIN_SLOPE:
        top_lags, plate_lags = lags(columns, switch_offs - LAG_LEAD)
        figures.update({
            "top_lag_ps_min": float(top_lags.min() * 1e12),
            "top_lag_ps_max": float(top_lags.max() * 1e12),
            "plate_lag_ps_min": float(plate_lags.min() * 1e12),
            "plate_lag_ps_max": float(plate_lags.max() * 1e12),
        })
    return figures, table


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m sar7.sampling")
    parser.add_argument("--data", required=True)
    parser.add_argument("--conversions", type=int, default=17)
    args = parser.parse_args(argv)

    path = Path(environ.get("SIGNOFF_DIR", "")) / args.data
    try:
        figures, table = measure(read_wrdata(path), args.conversions)
    except ValueError as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1

    print("conversion  input_lsb  slope_lsb_per_ns  error_lsb  drift_lsb_per_ns")
    for number, row in enumerate(zip(*table.values()), start=1):
        print(f"{number:10d}  {row[0]:9.3f}  {row[1]:16.3f}  {row[2]:9.4f}  {row[3]:16.3f}")
    if "top_lag_ps_min" not in figures:
        print(f"lags not taken: the input slope is under {LAG_MIN_SLOPE:g} LSB/ns")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
