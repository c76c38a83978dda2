from pathlib import Path

import pytest

import make_weight_cases
from make_weight_cases import TOP_FF, UNIT_FF, VREF
from sar7 import weights
from sar7.arrays import SIG_GROUPS

CASES = Path(__file__).parent / "cases"
TOTAL_UNITS = 2 * sum(group.units for group in SIG_GROUPS)
UNITS = {group.name: group.units for group in SIG_GROUPS}


def figures(name, capsys):
    assert weights.main(["--log", str(CASES / name)], environ={}) == 0
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if " = " in line)


def expected_errors(errors):
    """Errors after the weights are scaled to the mean unit of all moves."""
    mean = 1 + sum(errors.values()) / TOTAL_UNITS
    return {key: (UNITS[key[0]] + errors.get(key, 0.0)) / mean - UNITS[key[0]]
            for key in [(group.name, direction) for group in SIG_GROUPS for direction in ("down", "up")]}


def test_cases_are_current(tmp_path):
    make_weight_cases.main(tmp_path)
    for path in sorted(tmp_path.iterdir()):
        assert (CASES / path.name).read_text() == path.read_text(), path.name


def test_ideal_array_has_no_error(capsys):
    result = figures("weights_ideal.txt", capsys)
    assert float(result["weight_error_lsb"]) == pytest.approx(0, abs=1e-4)
    assert float(result["unit_step_mv"]) == pytest.approx(2000 * VREF * UNIT_FF / TOP_FF, rel=1e-5)


def test_twice_the_reference_twice_the_unit_same_weights(capsys):
    result = figures("weights_vref_double.txt", capsys)
    assert float(result["unit_step_mv"]) == pytest.approx(4000 * VREF * UNIT_FF / TOP_FF, rel=1e-5)
    assert float(result["weight_error_lsb"]) == pytest.approx(0, abs=1e-4)


def test_group_of_twice_its_weight(capsys):
    errors = {("b3", "down"): 2.0}
    result = weights.summary(weights.read_steps(CASES / "weights_b3_double.txt"))
    assert result["worst"] == ("b3", "down")
    assert result["weight_error_lsb"] == pytest.approx(expected_errors(errors)[("b3", "down")], abs=1e-4)
    assert result["weight_error_lsb"] == pytest.approx(1.9452, abs=1e-3)
    assert figures("weights_b3_double.txt", capsys)["weight_error_lsb"] == "1.9452"


def test_move_of_the_wrong_sign(capsys):
    result = weights.summary(weights.read_steps(CASES / "weights_a2_swapped.txt"))
    assert result["worst"] == ("a2", "up")
    mean = (TOTAL_UNITS - 24) / TOTAL_UNITS
    assert result["errors"][("a2", "up")] == pytest.approx(-12 / mean - 12, abs=1e-3)
    assert float(figures("weights_a2_swapped.txt", capsys)["weight_error_lsb"]) > 20


@pytest.mark.parametrize("name, errors, worst", [
    ("weights_a1_then_b3.txt", {("a1", "down"): 0.15, ("b3", "up"): -0.25}, ("b3", "up")),
    ("weights_b3_then_a1.txt", {("a1", "down"): -0.25, ("b3", "up"): 0.15}, ("a1", "down")),
])
def test_largest_error_in_either_order(name, errors, worst):
    result = weights.summary(weights.read_steps(CASES / name))
    assert result["worst"] == worst
    expected = expected_errors(errors)
    for key, value in expected.items():
        assert result["errors"][key] == pytest.approx(value, abs=1e-4)
    assert result["weight_error_lsb"] == pytest.approx(abs(expected[worst]), abs=1e-4)


def test_drift_is_taken_out():
    assert weights.settled_step(0.600, 0.700, 0.602) == pytest.approx(0.099)
    assert weights.settled_step(0.600, 0.500, 0.600) == pytest.approx(-0.1)


@pytest.mark.parametrize("name", ["weights_missing.txt", "weights_garbled.txt", "no_such_file.txt"])
def test_incomplete_output_fails(name, capsys):
    assert weights.main(["--log", str(CASES / name)], environ={}) == 1
    assert "weights:" in capsys.readouterr().err


def test_empty_output_fails(capsys):
    assert weights.main(["--log", str(CASES / "empty.txt")], environ={}) == 1
