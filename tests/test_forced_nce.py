import subprocess
import sys
from pathlib import Path

import pytest

import make_bench_cases
from reference import ideal_registers
from sar7 import forced_nce

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def run(argv, environ, capsys):
    status = forced_nce.main(argv, environ)
    out, err = capsys.readouterr()
    return status, out, err


def printed(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_cases_are_current(tmp_path):
    make_bench_cases.main(tmp_path)
    for path in sorted(tmp_path.glob("forced_nce*.txt")):
        assert (CASES / path.name).read_text() == path.read_text(), path.name


# CASES

@pytest.mark.parametrize("cycle, x, code", [(1, 64.5, 64), (2, 80.5, 80), (3, 86.5, 86), (4, 76.5, 76)])
def test_forced_cycle_gives_exact_code(cycle, x, code):
    case = forced_nce.check_case(cycle, make_bench_cases.forced_registers(x, cycle), x)
    assert (case["code"], case["ideal"], case["error_lsb"]) == (code, code, 0)
    assert (case["cycle"], case["clear"], case["hit"]) == (cycle, True, True)


def test_earlier_nce_is_a_miss():
    registers = make_bench_cases.forced_registers(80.5, 2)
    registers[1] = registers[2] = 1
    case = forced_nce.check_case(3, registers, 80.5)
    assert case["cycle"] == 1
    assert not case["clear"]
    assert not case["hit"]


def test_unforced_cycle_is_a_miss():
    case = forced_nce.check_case(2, ideal_registers(80.5), 80.5)
    assert (case["cycle"], case["clear"], case["hit"]) == (0, False, False)
    assert case["error_lsb"] == 0


@pytest.mark.parametrize("errors, worst", [([0, 1, -2, 0], 2), ([0, -2, 1, 0], 2), ([3, 0, 0, -1], 3),
                                           ([-1, 0, 0, 3], 3)])
def test_worst_error(errors, worst):
    cases = [{"error_lsb": error, "hit": True} for error in errors]
    assert forced_nce.summary(cases) == {"max_error_lsb": worst, "misses": 0}


def test_misses_counted():
    cases = [{"error_lsb": 0, "hit": hit} for hit in (True, False, True, False)]
    assert forced_nce.summary(cases)["misses"] == 2


# RUNS

def test_known_run(capsys):
    status, out, _ = run(["--data", "forced_nce.txt"], {"SIGNOFF_DIR": str(CASES)}, capsys)
    assert status == 0
    assert "cycle 3 forced: code 86, ideal 88, DREG1 and DREG2 clear\n" in out
    assert printed(out) == {
        "nce1_error_lsb": "0", "nce1_cycle": "1",
        "nce2_error_lsb": "1", "nce2_cycle": "2",
        "nce3_error_lsb": "-2", "nce3_cycle": "3",
        "nce4_error_lsb": "0", "nce4_cycle": "4",
        "max_error_lsb": "2", "misses": "0",
    }


def test_missed_run(capsys):
    status, out, _ = run(["--data", str(CASES / "forced_nce_missed.txt")], {}, capsys)
    assert status == 0
    assert "cycle 3 forced: code 86, ideal 86, DREG1 and DREG2 not clear\n" in out
    figures = printed(out)
    assert (figures["nce3_cycle"], figures["misses"], figures["max_error_lsb"]) == ("0", "1", "0")


@pytest.mark.parametrize("name, message", [
    ("forced_nce_short.txt", "4 conversions, expected 5"),
    ("forced_nce_no_input.txt", "missing columns v(vinp_s) v(vinn_s)"),
    ("truncated.txt", "values, the header names"),
    ("absent.txt", "cannot read"),
])
def test_bad_runs(name, message, capsys):
    status, out, err = run(["--data", name], {"SIGNOFF_DIR": str(CASES)}, capsys)
    assert status != 0
    assert message in err
    assert " = " not in out


def test_as_module():
    command = [sys.executable, "-m", "sar7.forced_nce", "--data", "tests/cases/forced_nce.txt"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "misses = 0\n" in result.stdout

    command[-1] = "tests/cases/forced_nce_short.txt"
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "expected 5" in result.stderr
