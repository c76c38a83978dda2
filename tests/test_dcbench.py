import subprocess
import sys
from pathlib import Path

import pytest

from sar7 import dcbench, inputs

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def least_squares(xs, ys):
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return slope, mean_y - slope * mean_x


def run(argv, environ, capsys):
    status = dcbench.main(argv, environ)
    out, err = capsys.readouterr()
    return status, out, err


def printed(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


# FIGURES

@pytest.mark.parametrize("errors, worst", [
    ([2, -3, 0, 0, 0, 0, 0, 0], 3),
    ([-3, 2, 0, 0, 0, 0, 0, 0], 3),
    ([0, 0, 0, 1, -1, 0, 0, 0], 1),
    ([0, 0, 0, -1, 1, 0, 0, 0], 1),
    ([0, 0, 0, 0, 0, 0, 0, 4], 4),
])
def test_max_error(errors, worst):
    positions = inputs.chunk_positions(64, 2)
    ideal = inputs.chunk_ideal_codes(64, 2)
    codes = [code + error for code, error in zip(ideal, errors)]
    assert dcbench.figures(codes, ideal, positions, 0)["max_error_lsb"] == worst


def test_line_fit():
    positions = inputs.chunk_positions(32, 1)
    ideal = inputs.chunk_ideal_codes(32, 1)
    codes = [code + 0.02 * (x - 64) + 0.3 for code, x in zip(ideal, positions)]
    results = dcbench.figures(codes, ideal, positions, 2)
    assert results["gain_error_pct"] == pytest.approx(2.0)
    assert results["offset_lsb"] == pytest.approx(0.3)
    assert results["nce_count"] == 2

    codes = [code - 0.01 * (x - 64) - 0.7 for code, x in zip(ideal, positions)]
    results = dcbench.figures(codes, ideal, positions, 0)
    assert results["gain_error_pct"] == pytest.approx(-1.0)
    assert results["offset_lsb"] == pytest.approx(-0.7)


@pytest.mark.parametrize("set_size", inputs.SET_SIZES)
def test_ideal_converter_reads_zero(set_size):
    for chunk in range(inputs.chunk_count(set_size)):
        positions = inputs.chunk_positions(set_size, chunk)
        ideal = inputs.chunk_ideal_codes(set_size, chunk)
        results = dcbench.figures(ideal, ideal, positions, 0)
        assert results["max_error_lsb"] == 0
        assert results["gain_error_pct"] == pytest.approx(0, abs=1e-9)
        assert results["offset_lsb"] == pytest.approx(0, abs=1e-9)


# RUNS

def test_chunk64_3(capsys):
    status, out, _ = run(["--set", "64", "--data", str(CASES / "chunk64_3.txt"), "--chunk", "3"], {}, capsys)
    assert status == 0
    assert "codes: 48 51 52 52 56 58 60 62\n" in out
    assert "ideal: 48 50 52 54 56 58 60 62\n" in out

    slope, intercept = least_squares(inputs.chunk_positions(64, 3), [0, 1, 0, -2, 0, 0, 0, 0])
    assert printed(out) == {
        "max_error_lsb": "2",
        "gain_error_pct": f"{slope * 100:.3f}",
        "offset_lsb": f"{slope * 64 + intercept:.3f}",
        "nce_count": "1",
    }


def test_chunk32_3_from_environment(capsys):
    environ = {"SIGNOFF_DIR": str(CASES), "SIGNOFF_CHUNK": "3"}
    status, out, _ = run(["--set", "32", "--data", "chunk32_3.txt"], environ, capsys)
    assert status == 0
    assert "codes: 97 101 105 109 113 117 121 127\n" in out
    assert printed(out)["max_error_lsb"] == "2"
    assert printed(out)["nce_count"] == "0"


def test_chunk_argument_overrides_environment(capsys):
    status, out, _ = run(["--set", "64", "--data", str(CASES / "chunk64_3.txt"), "--chunk", "3"],
                         {"SIGNOFF_CHUNK": "5"}, capsys)
    assert status == 0
    assert "ideal: 48 50 52 54 56 58 60 62\n" in out


@pytest.mark.parametrize("argv, environ, message", [
    (["--set", "64", "--data", "chunk64_3.txt"], {"SIGNOFF_DIR": str(CASES)}, "no chunk"),
    (["--set", "64", "--data", "chunk64_3.txt", "--chunk", "8"], {"SIGNOFF_DIR": str(CASES)}, "outside 0..7"),
    (["--set", "32", "--data", "chunk32_3.txt"], {"SIGNOFF_DIR": str(CASES), "SIGNOFF_CHUNK": "4"}, "outside 0..3"),
    (["--set", "32", "--data", "chunk32_3.txt"], {"SIGNOFF_DIR": str(CASES), "SIGNOFF_CHUNK": "x"}, "not a number"),
    (["--set", "64", "--data", "three_conversions.txt", "--chunk", "0"], {"SIGNOFF_DIR": str(CASES)},
     "2 conversions after the first, expected 8"),
    (["--set", "64", "--data", "absent.txt", "--chunk", "0"], {"SIGNOFF_DIR": str(CASES)}, "absent.txt"),
    (["--set", "64", "--data", "truncated.txt", "--chunk", "0"], {"SIGNOFF_DIR": str(CASES)}, "truncated.txt"),
    (["--set", "64", "--data", "undecided.txt", "--chunk", "0"], {"SIGNOFF_DIR": str(CASES)}, "undecided"),
    (["--set", "32", "--data", "chunk32_3_centres.txt", "--chunk", "3"], {"SIGNOFF_DIR": str(CASES)},
     "sampled x = 97.5000 LSB, but input 1 of chunk 3 is at 97.2619"),
    (["--set", "32", "--data", "chunk32_3_no_inputs.txt", "--chunk", "3"], {"SIGNOFF_DIR": str(CASES)},
     "missing columns v(vref_src) v(vinp_s) v(vinn_s)"),
    (["--set", "32", "--data", "chunk32_3.txt", "--chunk", "2"], {"SIGNOFF_DIR": str(CASES)},
     "input 1 of chunk 2 is at"),
])
def test_errors(argv, environ, message, capsys):
    status, out, err = run(argv, environ, capsys)
    assert status != 0
    assert message in err
    assert " = " not in out


def test_bad_set_size():
    with pytest.raises(SystemExit) as error:
        dcbench.main(["--set", "16", "--data", "x.txt", "--chunk", "0"], {})
    assert error.value.code != 0


def test_as_module():
    command = [sys.executable, "-m", "sar7.dcbench", "--set", "64", "--data", "tests/cases/chunk64_3.txt"]
    result = subprocess.run(command + ["--chunk", "3"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "max_error_lsb = 2\n" in result.stdout

    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "no chunk" in result.stderr
