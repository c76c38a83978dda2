import subprocess
import sys
from pathlib import Path

import pytest

from sar7 import heldcodes

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
ARGS = ["--conversions", "20", "--score-from", "10"]


def run(argv, environ, capsys):
    status = heldcodes.main(argv, environ)
    out, err = capsys.readouterr()
    return status, out, err


def printed(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


# FIGURES

@pytest.mark.parametrize("codes, worst", [
    ([120] * 10 + [122, 119, 120], 2),
    ([120] * 10 + [119, 122, 120], 2),
    ([120] * 10 + [121, 117, 120], 3),
    ([120] * 10 + [117, 121, 120], 3),
    ([120] * 10 + [120, 120, 120], 0),
])
def test_max_error(codes, worst):
    assert heldcodes.figures(codes, 120, 10)["max_error_lsb"] == worst


def test_early_conversions_not_scored():
    codes = [100, 127, 0] + [120] * 7 + [121] * 3
    assert heldcodes.figures(codes, 120, 10)["max_error_lsb"] == 1
    assert heldcodes.figures(codes, 120, 2)["max_error_lsb"] == 120


# RUNS

def test_high_end(capsys):
    environ = {"SIGNOFF_DIR": str(CASES), "SIGNOFF_INPUT_LSB": "120.975"}
    status, out, _ = run(["--data", "held_high.txt"] + ARGS, environ, capsys)
    assert status == 0
    assert "codes: 120 120 120 125 120 120 120 120 120 120 120 120 120 121 122 121 122 122 121 121\n" in out
    assert printed(out) == {
        "max_error_lsb": "2",
        "nce_count": "0",
        "vcm_first_mv": "604.00",
        "vcm_last_mv": "586.00",
    }


def test_low_end(capsys):
    status, out, _ = run(["--data", str(CASES / "held_low.txt"), "--input", "7.025"] + ARGS, {}, capsys)
    assert status == 0
    assert "ideal: 7, scored from conversion 10\n" in out
    assert printed(out)["max_error_lsb"] == "2"


def test_input_argument_overrides_environment(capsys):
    environ = {"SIGNOFF_INPUT_LSB": "120.975"}
    status, _, err = run(["--data", str(CASES / "held_high.txt"), "--input", "7.025"] + ARGS, environ, capsys)
    assert status != 0
    assert "held at 7.0250" in err


@pytest.mark.parametrize("argv, environ, message", [
    (["--data", "held_high.txt"] + ARGS, {"SIGNOFF_DIR": str(CASES)}, "no input"),
    (["--data", "held_high.txt"] + ARGS, {"SIGNOFF_DIR": str(CASES), "SIGNOFF_INPUT_LSB": "x"}, "not a number"),
    (["--data", "held_high.txt"] + ARGS, {"SIGNOFF_DIR": str(CASES), "SIGNOFF_INPUT_LSB": "130"}, "outside"),
    (["--data", "held_high.txt", "--conversions", "20", "--score-from", "20"], {"SIGNOFF_DIR": str(CASES),
     "SIGNOFF_INPUT_LSB": "120.975"}, "--score-from 20"),
    (["--data", "held_moved.txt"] + ARGS, {"SIGNOFF_DIR": str(CASES), "SIGNOFF_INPUT_LSB": "120.975"},
     "conversion 12 sampled x = 121.3000 LSB"),
    (["--data", "held_short.txt"] + ARGS, {"SIGNOFF_DIR": str(CASES), "SIGNOFF_INPUT_LSB": "120.975"},
     "19 conversions, expected 20"),
    (["--data", "held_no_vcm.txt"] + ARGS, {"SIGNOFF_DIR": str(CASES), "SIGNOFF_INPUT_LSB": "120.975"},
     "missing columns v(xdut.vcm)"),
    (["--data", "held_no_inputs.txt"] + ARGS, {"SIGNOFF_DIR": str(CASES), "SIGNOFF_INPUT_LSB": "120.975"},
     "missing columns v(vref_src) v(vinp_s) v(vinn_s)"),
    (["--data", "truncated.txt"] + ARGS, {"SIGNOFF_DIR": str(CASES), "SIGNOFF_INPUT_LSB": "120.975"},
     "truncated.txt"),
    (["--data", "absent.txt"] + ARGS, {"SIGNOFF_DIR": str(CASES), "SIGNOFF_INPUT_LSB": "120.975"}, "absent.txt"),
])
def test_errors(argv, environ, message, capsys):
    status, out, err = run(argv, environ, capsys)
    assert status != 0
    assert message in err
    assert " = " not in out


def test_as_module():
    command = [sys.executable, "-m", "sar7.heldcodes", "--data", "tests/cases/held_high.txt"] + ARGS
    result = subprocess.run(command + ["--input", "120.975"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "max_error_lsb = 2\n" in result.stdout

    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "no input" in result.stderr
