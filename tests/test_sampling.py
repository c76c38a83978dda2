import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sar7 import sampling
from sar7.codes import RunFileError

ROOT = Path(__file__).parent.parent

PERIOD = 100e-9 / 3
STEP = 20e-12
EDGE = 100e-12
VDD = 1.8
VREF = 1.2
LSB = 2 * VREF / 128
AMPLITUDE = 0.944 * VREF
FREQUENCY = 480 / 1024 / PERIOD
P0_FALL = 7.33e-9
P1_RISE = 9.33e-9
P1_FALL = 12.33e-9
CLKC_RISE = P1_RISE + 0.2e-9
READ = CLKC_RISE - 0.4 * EDGE  # CLKC at 10 % of VDD
SMP_DELAY = 0.3e-9


def pulse(time, rise, fall):
    """Clock high between rise and fall in every conversion, with linear edges centred on each."""
    phase = np.mod(time, PERIOD)
    up = np.clip((phase - rise) / EDGE + 0.5, 0, 1)
    down = np.clip((phase - fall) / EDGE + 0.5, 0, 1)
    return VDD * (up - down)


def source(time, frequency=FREQUENCY):
    return AMPLITUDE * np.sin(2 * np.pi * frequency * time + 0.3)


def record(delay=0.2e-9, gain=0.86, offset=0.0, errors=None, conversions=17, top_lag=0.5e-9, plate_lag=0.1e-9,
           window=(P0_FALL + 0.5e-9, P1_RISE + 0.5e-9), frequency=FREQUENCY, drift=0.0):
    """Converter record whose residue at the P1 compare is offset + gain * input(P0 fall + delay) + errors.

    With drift (V/s), the residue still moves at that rate through the window.
    """
    errors = errors or {}
    time = np.arange(0, conversions * PERIOD + 1e-9, STEP)
    p0 = pulse(time, -1e-9, P0_FALL)
    vin = source(time, frequency)

    # residue held through the window, and a fixed level outside it
    index = np.floor(time / PERIOD).astype(int)
    held = offset + gain * source(index * PERIOD + P0_FALL + delay, frequency)
    held += np.array([errors.get(k, 0.0) for k in index])
    phase = np.mod(time, PERIOD)
    held += drift * (phase - READ)
    bus = np.where((phase > window[0]) & (phase < window[1]), held, 0.3)

    top = source(time - top_lag, frequency)
    bottom = source(time - top_lag - plate_lag, frequency)
    half = VREF / 2
    return {
        "time": time,
        "v(p0)": p0,
        "v(xdut.clkc)": pulse(time, CLKC_RISE, P1_FALL),
        "v(vdd_pin)": np.full_like(time, VDD),
        "v(vref_src)": np.full_like(time, VREF),
        "v(xdut.smp)": pulse(time, -1e-9 + SMP_DELAY, P0_FALL + SMP_DELAY),
        "v(vinp_s)": half + vin / 2,
        "v(vinn_s)": half - vin / 2,
        "v(xdut.cmpp)": half + bus / 2,
        "v(xdut.cmpn)": half - bus / 2,
        "v(xdut.topp)": half + top / 2,
        "v(xdut.topn)": half - top / 2,
        "v(xdut.xdac.bp_b2u)": half + bottom / 2,
        "v(xdut.xdac.bp_a3u)": half + bottom / 2,
        "v(xdut.xdac.bn_b2u)": half - bottom / 2,
        "v(xdut.xdac.bn_a3u)": half - bottom / 2,
    }


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as table:
        table.write(" " + " ".join(names) + "\n")
        for row in rows:
            table.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def measure(columns, conversions=17):
    return sampling.measure(columns, conversions)[0]


# FIT

@pytest.mark.parametrize("delay", [0.35e-9, -0.42e-9])
def test_recovers_delay_gain_and_offset(delay):
    figures = measure(record(delay=delay, gain=0.86, offset=2 * LSB))
    assert figures["samples"] == 16
    assert figures["sampling_delay_ps"] == pytest.approx(delay * 1e12, abs=0.5)
    assert figures["sampling_gain"] == pytest.approx(0.86, abs=1e-4)
    assert figures["sampling_offset_lsb"] == pytest.approx(2 / 0.86, abs=1e-3)
    assert figures["sampling_error_lsb"] < 0.005


def test_error_in_input_lsb():
    # one LSB of the input is 0.86 LSB at the buses; a lone outlier keeps most of its size after the fit
    figures = measure(record(gain=0.86, errors={7: 0.86 * LSB}))
    assert 0.75 < figures["sampling_error_lsb"] <= 1.0
    figures = measure(record(gain=0.43, errors={7: 0.86 * LSB}))
    assert 1.5 < figures["sampling_error_lsb"] <= 2.0


@pytest.mark.parametrize("errors", [{4: 0.5 * LSB, 11: -1.5 * LSB}, {4: -1.5 * LSB, 11: 0.5 * LSB}])
def test_worst_is_largest_in_either_order(errors):
    figures = measure(record(gain=1.0, errors=errors))
    assert 1.2 < figures["sampling_error_lsb"] <= 1.6


def test_first_conversion_is_discarded():
    figures = measure(record(errors={0: 20 * LSB}))
    assert figures["sampling_error_lsb"] < 0.005


def test_reads_as_clkc_rises():
    figures = measure(record(gain=0.86, window=(READ - 0.3e-9, READ + 0.02e-9)))
    assert figures["sampling_gain"] == pytest.approx(0.86, abs=1e-4)
    with pytest.raises(RunFileError):
        measure(record(gain=0.86, window=(READ - 0.3e-9, READ - 0.05e-9)))
    with pytest.raises(RunFileError):
        measure(record(gain=0.86, window=(READ + 0.05e-9, READ + 0.3e-9)))


def test_input_slope():
    figures = measure(record())
    peak = 2 * np.pi * FREQUENCY * AMPLITUDE / LSB * 1e-9
    assert 0.95 * peak < figures["input_slope_lsb_per_ns"] <= peak


def test_residue_drift():
    figures = measure(record(gain=0.86))
    assert figures["residue_drift_lsb_per_ns"] < 1e-6
    # 0.86 LSB/ns at the buses is 1 LSB/ns of the input, in either direction
    for sign in (1, -1):
        figures = measure(record(gain=0.86, drift=sign * 0.86 * LSB / 1e-9))
        assert figures["residue_drift_lsb_per_ns"] == pytest.approx(1.0, rel=1e-3)
        assert figures["sampling_error_lsb"] < 0.005


# LAGS

@pytest.mark.parametrize("top_lag, plate_lag", [(0.5e-9, 0.2e-9), (0.3e-9, -0.1e-9)])
def test_lags(top_lag, plate_lag):
    figures = measure(record(top_lag=top_lag, plate_lag=plate_lag))
    assert figures["top_lag_ps_min"] == pytest.approx(top_lag * 1e12, abs=3)
    assert figures["top_lag_ps_max"] == pytest.approx(top_lag * 1e12, abs=3)
    assert figures["plate_lag_ps_min"] == pytest.approx(plate_lag * 1e12, abs=3)
    assert figures["plate_lag_ps_max"] == pytest.approx(plate_lag * 1e12, abs=3)


def test_no_lags_for_a_slow_input():
    slow = measure(record(frequency=32 / 1024 / PERIOD))
    assert slow["input_slope_lsb_per_ns"] < 1.0
    assert "top_lag_ps_min" not in slow and "plate_lag_ps_max" not in slow
    assert slow["sampling_error_lsb"] < 0.005


def test_plate_lag_weights_units():
    # B2 has 6 units a half and A3 has 4, so these shifts cancel in the held charge
    columns = record(plate_lag=0.1e-9)
    columns["v(xdut.xdac.bp_b2u)"] = columns["v(xdut.xdac.bp_b2u)"] + 0.002
    columns["v(xdut.xdac.bp_a3u)"] = columns["v(xdut.xdac.bp_a3u)"] - 0.003
    figures = measure(columns)
    assert figures["plate_lag_ps_min"] == pytest.approx(100, abs=3)
    assert figures["plate_lag_ps_max"] == pytest.approx(100, abs=3)


# BAD INPUT

def test_missing_column_fails():
    columns = record()
    del columns["v(xdut.topn)"]
    with pytest.raises(RunFileError, match="missing columns v\\(xdut.topn\\)"):
        measure(columns)


def test_short_run_fails():
    with pytest.raises(RunFileError, match="12 P0 falling edges, expected 17"):
        measure(record(conversions=12))


def test_missing_clkc_fails():
    columns = record()
    columns["v(xdut.clkc)"] = np.where(columns["time"] > 10 * PERIOD, 0.0, columns["v(xdut.clkc)"])
    with pytest.raises(RunFileError, match="conversion 10: no CLKC rising edge"):
        measure(columns)


def test_crossed_buses_fail():
    columns = record()
    columns["v(xdut.cmpp)"], columns["v(xdut.cmpn)"] = columns["v(xdut.cmpn)"], columns["v(xdut.cmpp)"]
    with pytest.raises(RunFileError, match="crossed"):
        measure(columns)


# SCRIPT

def run(folder):
    return subprocess.run([sys.executable, "-m", "sar7.sampling", "--data", "sampling.dat"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write(tmp_path / "sampling.dat", record(delay=0.25e-9, errors={9: LSB}, gain=1.0))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["sampling_delay_ps"]) == pytest.approx(250, abs=20)
    assert 0.75 < float(figures["sampling_error_lsb"]) <= 1.0
    assert len([line for line in result.stdout.splitlines() if " = " not in line]) == 17


def test_script_fails_without_data(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "sampling_error_lsb" not in result.stdout


def test_script_fails_on_garbled_row(tmp_path):
    path = tmp_path / "sampling.dat"
    write(path, record())
    with open(path, "a") as table:
        table.write(" 6.0e-7 0.6\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "sampling_error_lsb" not in result.stdout
