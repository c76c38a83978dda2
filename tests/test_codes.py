import math

import pytest

from reference import bits, ideal_registers, registers_for_levels
from sar7.codes import convert


# Registers Q0..Q15 are written in order, one group of DREG0..DREG3 a cycle.
@pytest.mark.parametrize("pattern, levels, raw, code", [
    ("0100 0011 0100 0100", (2, 0, 2, 2), 74, 64),
    ("1100 1100 1100 1100", (3, 3, 3, 3), 147, 127),
    ("0011 0011 0011 0011", (0, 0, 0, 0), 0, 0),
    ("0010 0010 0010 0010", (1, 1, 1, 1), 49, 39),
    ("1100 0011 0011 0011", (3, 0, 0, 0), 96, 86),
    ("0011 1100 1100 1100", (0, 3, 3, 3), 51, 41),
    ("0011 0011 0100 0100", (0, 0, 2, 2), 10, 0),
    ("0011 0011 0100 1100", (0, 0, 2, 3), 11, 1),
    ("1100 1100 0010 0010", (3, 3, 1, 1), 137, 127),
    ("1100 1100 0010 0011", (3, 3, 1, 0), 136, 126),
])
def test_hand_worked(pattern, levels, raw, code):
    conversion = convert(bits(pattern))
    assert conversion.levels == levels
    assert (conversion.raw, conversion.code) == (raw, code)
    assert not conversion.nce
    assert conversion.nce_cycle is None


def test_each_comparator_counts_alone():
    # Out-of-order patterns still count one level for each comparator above
    # its threshold, which tells DREG0 from DREG3.
    assert convert(bits("1010 0100 0100 0100")).levels == (2, 2, 2, 2)
    assert convert(bits("0101 0100 0100 0100")).levels == (1, 2, 2, 2)


def test_ideal_converter_sweep():
    for number in range(1480):
        x = -9.95 + 0.1 * number
        conversion = convert(ideal_registers(x))
        assert abs(conversion.raw - 9.5 - x) <= 0.5
        assert conversion.code == min(max(math.floor(x), 0), 127), x
        assert not conversion.nce


def test_raw_sum_is_bit_weighted():
    weights = (64, 32, 24, 12, 8, 4, 2, 1)
    for number in range(256):
        levels = [(number >> (2 * cycle)) & 3 for cycle in range(4)]
        bit_values = [bit for level in levels for bit in (level >> 1, level & 1)]
        expected = sum(weight * bit for weight, bit in zip(weights, bit_values))
        assert convert(registers_for_levels(levels)).raw == expected


# Later cycles hold valid q = 3 patterns, which must be replaced.
@pytest.mark.parametrize("mid", ["00", "11"], ids=["both_clear", "both_set"])
@pytest.mark.parametrize("before, cycle, levels, raw, code", [
    ("", 1, (2, 0, 2, 2), 74, 64),
    ("1100", 2, (3, 2, 0, 2), 122, 112),
    ("0010 1100", 3, (1, 3, 2, 0), 76, 66),
    ("0011 1100 0010", 4, (0, 3, 1, 2), 42, 32),
])
def test_nce(mid, before, cycle, levels, raw, code):
    pattern = before + f"1{mid}0" + "1100" * (4 - cycle)
    conversion = convert(bits(pattern))
    assert conversion.nce
    assert conversion.nce_cycle == cycle
    assert conversion.levels == levels
    assert (conversion.raw, conversion.code) == (raw, code)


def test_first_nce_wins():
    conversion = convert(bits("0100 0000 0100 1111"))
    assert conversion.nce_cycle == 2
    assert conversion.raw == 64 + 26


@pytest.mark.parametrize("registers", [[0] * 15, [0] * 17, [2] + [0] * 15])
def test_rejects_bad_registers(registers):
    with pytest.raises(ValueError):
        convert(registers)
