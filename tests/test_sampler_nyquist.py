import math
import os
import subprocess
import sys

import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)

import sampler_nyquist  # noqa: E402

FREQUENCY = 509 / 1024 * 30e6
PERIOD = 100e-9 / 3
TRACK = 7.33e-9
FIRST_RISE = 2.05e-9
STEP = 20e-12


def source(t):
    return 0.6 + 0.57 * math.sin(2 * math.pi * FREQUENCY * t + 2.566)


def clock_level(t):
    """Clock with 100 ps linear edges, so interpolated crossings land exactly on the edges."""
    if t < FIRST_RISE - 50e-12:
        return 0.0
    phase = (t - FIRST_RISE) % PERIOD
    if phase > PERIOD - 50e-12:
        phase -= PERIOD
    if phase < 50e-12:
        return 0.9 + 1.8 * phase / 100e-12
    if phase < TRACK - 50e-12:
        return 1.8
    if phase < TRACK + 50e-12:
        return 0.9 - 1.8 * (phase - TRACK) / 100e-12
    return 0.0


def synthetic(delay, gain=1.0, offset=0.0, errors=None, conversions=17):
    """Ideal track and hold whose held value is offset + gain * source(fall + delay)."""
    errors = errors or {}
    time, vin, vout, clock = [], [], [], []
    end = FIRST_RISE + conversions * PERIOD + 3e-9
    for k in range(int(end / STEP)):
        t = k * STEP
        index = math.floor((t - FIRST_RISE) / PERIOD)
        fall = FIRST_RISE + index * PERIOD + TRACK
        if index >= 0 and t >= fall:
            value = offset + gain * source(fall + delay) + errors.get(index, 0.0)
        else:
            value = offset + gain * source(t + delay)
        time.append(t)
        vin.append(source(t))
        vout.append(value)
        clock.append(clock_level(t))
    return {"time": time, "v(in_src)": vin, "v(vout)": vout, "v(clk)": clock}


def write_table(path, columns):
    names = ["time", "v(in_src)", "v(vout)", "v(clk)"]
    with open(path, "w") as table:
        table.write(" " + "  ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            table.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")


# KNOWN ANSWERS

def test_recovers_positive_delay_gain_and_offset():
    figures = sampler_nyquist.measure(synthetic(0.4e-9, gain=0.98, offset=-0.004))
    assert figures["samples"] == 16
    assert figures["sampling_delay_ps"] == pytest.approx(400, abs=1)
    assert figures["sampling_gain"] == pytest.approx(0.98, abs=1e-4)
    assert figures["sampling_offset_mv"] == pytest.approx(-4 - 0.02 * 600, abs=0.05)
    assert figures["sampling_error_mv"] < 0.02


def test_negative_delay_keeps_its_sign():
    figures = sampler_nyquist.measure(synthetic(-0.35e-9))
    assert figures["sampling_delay_ps"] == pytest.approx(-350, abs=1)


def test_single_outlier_shows_nearly_whole():
    figures = sampler_nyquist.measure(synthetic(0.2e-9, errors={6: 0.002}))
    assert 1.6 < figures["sampling_error_mv"] <= 2.0
    assert figures["sampling_error_signed_mv"] > 0


@pytest.mark.parametrize("errors", [{4: 0.001, 9: -0.003}, {4: -0.003, 9: 0.001}])
def test_worst_is_largest_magnitude_in_either_order(errors):
    figures = sampler_nyquist.measure(synthetic(0.2e-9, errors=errors))
    assert 2.4 < figures["sampling_error_mv"] <= 3.1
    assert figures["sampling_error_signed_mv"] < 0


def test_reads_on_falling_edge_only():
    edges = sampler_nyquist.falling_edges([0, 1, 2, 3, 4, 5], [0, 1.8, 1.8, 0, 0, 1.8])
    assert edges == [pytest.approx(2.5)]


# BAD INPUT

def test_missing_column_fails():
    columns = synthetic(0.2e-9)
    del columns["v(clk)"]
    with pytest.raises(ValueError):
        sampler_nyquist.measure(columns)


def test_too_few_samples_fails():
    with pytest.raises(ValueError):
        sampler_nyquist.measure(synthetic(0.2e-9, conversions=4))


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "sampler_nyquist.txt"
    write_table(path, synthetic(0.2e-9, conversions=3))
    with open(path, "a") as table:
        table.write(" 1.0e-6  0.6\n")
    with pytest.raises(ValueError):
        sampler_nyquist.read_table(path)


def test_script_exits_nonzero_without_data(tmp_path):
    script = os.path.join(BENCHES, "sampler_nyquist.py")
    result = subprocess.run([sys.executable, script], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "sampling_error_mv" not in result.stdout


def test_script_prints_figures(tmp_path):
    write_table(tmp_path / "sampler_nyquist.txt", synthetic(0.3e-9, gain=0.99))
    script = os.path.join(BENCHES, "sampler_nyquist.py")
    result = subprocess.run([sys.executable, script], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["sampling_delay_ps"]) == pytest.approx(300, abs=1)
