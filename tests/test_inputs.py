import math

import pytest

from sar7 import inputs


def fractions(set_size):
    return [inputs.position(k) % 1 for k in inputs.set_indices(set_size)]


def test_end_points():
    assert inputs.position(0) == pytest.approx(0.5)
    assert inputs.position(63) == pytest.approx(127.5)
    assert inputs.ideal_code(0) == 0
    assert inputs.ideal_code(63) == 127


def test_ideal_code_is_floor_of_position():
    for k in range(64):
        assert inputs.ideal_code(k) == math.floor(inputs.position(k))


def test_sets():
    assert inputs.set_indices(64) == list(range(64))
    assert inputs.set_indices(32) == list(range(0, 64, 2))
    with pytest.raises(ValueError):
        inputs.set_indices(16)


def test_chunks():
    assert inputs.chunk_indices(64, 3) == list(range(24, 32))
    assert inputs.chunk_indices(32, 1) == [16, 18, 20, 22, 24, 26, 28, 30]
    assert inputs.chunk_ideal_codes(32, 3) == [97, 101, 105, 109, 113, 117, 121, 125]
    for set_size in inputs.SET_SIZES:
        joined = [k for chunk in range(inputs.chunk_count(set_size)) for k in inputs.chunk_indices(set_size, chunk)]
        assert joined == inputs.set_indices(set_size)


@pytest.mark.parametrize("set_size, chunk", [(64, 8), (64, -1), (32, 4)])
def test_chunk_out_of_range(set_size, chunk):
    with pytest.raises(ValueError, match="chunk"):
        inputs.chunk_indices(set_size, chunk)


@pytest.mark.parametrize("set_size", inputs.SET_SIZES)
def test_positions_sweep_a_whole_lsb(set_size):
    spread = fractions(set_size)
    assert min(spread) < 0.05
    assert max(spread) > 0.95
    assert {int(fraction * 10) for fraction in spread} == set(range(10))


@pytest.mark.parametrize("set_size", inputs.SET_SIZES)
def test_both_parities(set_size):
    codes = [inputs.ideal_code(k) for k in inputs.set_indices(set_size)]
    assert any(code % 2 == 0 for code in codes)
    assert any(code % 2 == 1 for code in codes)


def test_voltages():
    assert inputs.lsb() == pytest.approx(18.75e-3)
    assert inputs.input_voltages(64) == pytest.approx((0.6, 0.6))

    vinp, vinn = inputs.input_voltages(65)
    assert vinp - vinn == pytest.approx(18.75e-3)
    assert vinp > vinn

    vinp, vinn = inputs.input_voltages(inputs.position(0))
    assert vinp - vinn == pytest.approx(-63.5 * 18.75e-3)
    assert vinp + vinn == pytest.approx(1.2)


def test_chunk_voltages():
    voltages = inputs.chunk_voltages(32, 2)
    assert len(voltages) == 8
    assert voltages[0] == pytest.approx(inputs.input_voltages(inputs.position(32)))
