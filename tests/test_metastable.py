import subprocess
import sys
from pathlib import Path

import pytest

import make_bench_cases
from sar7 import metastable
from sar7.codes import RunFileError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def run(argv, environ, capsys):
    status = metastable.main(argv, environ)
    out, err = capsys.readouterr()
    return status, out, err


def printed(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_cases_are_current(tmp_path):
    make_bench_cases.main(tmp_path)
    for folder in sorted(path for path in tmp_path.iterdir() if path.is_dir()):
        written = sorted(path.name for path in folder.iterdir())
        assert sorted(path.name for path in (CASES / folder.name).iterdir()) == written, folder.name
        for name in written:
            assert (CASES / folder.name / name).read_text() == (folder / name).read_text(), f"{folder.name}/{name}"


# THRESHOLD

def test_threshold_between_last_steps():
    inputs = [0.0, 1.0, 0.5, 0.25, 0.375, 0.3125]
    q1 = [0.0, 1.8, 1.8, 0.0, 1.8, 0.0]
    vdd = [1.8] * 6
    with pytest.raises(RunFileError, match="62.50 uV wide"):
        metastable.threshold(inputs, q1, vdd)

    finer = [0.3125 + 0.001 * step for step in range(1, 8)]
    middle, width = metastable.threshold(inputs + finer, q1 + [0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 1.8], vdd + [1.8] * 7)
    assert middle == pytest.approx(0.315)
    assert width == pytest.approx(0.001)


def test_threshold_reads_at_half_supply():
    inputs = [-0.004, 0.004]
    middle, _ = metastable.threshold(inputs, [0.85, 0.85], [1.8, 1.62])
    assert middle == pytest.approx(0.0)
    with pytest.raises(RunFileError, match="every bisection step read DREG1 below"):
        metastable.threshold(inputs, [0.85, 0.85], [1.8, 1.8])


def test_ideal_code():
    assert metastable.ideal_code(0.3234, 1.2) == 64
    assert metastable.ideal_code(-0.0766, 1.2) == 63
    assert metastable.ideal_code(18.76, 1.2) == 65
    assert metastable.ideal_code(18.76, 2.4) == 64


# RUN FOLDERS

# +0.2 mV is x = 64.017 and -0.2 mV is x = 63.996, so the ideal codes are 64 and 63.
@pytest.mark.parametrize("folder, codes, worst", [
    ("metastable_minus_worst", "codes: 64 at +0.2 mV (ideal 64), 61 at -0.2 mV (ideal 63)", "2"),
    ("metastable_plus_worst", "codes: 65 at +0.2 mV (ideal 64), 63 at -0.2 mV (ideal 63)", "1"),
])
def test_known_runs(folder, codes, worst, capsys):
    status, out, _ = run([], {"SIGNOFF_DIR": str(CASES / folder)}, capsys)
    assert status == 0
    assert codes + "\n" in out
    figures = printed(out)
    assert figures["max_error_lsb"] == worst
    assert float(figures["threshold_mv"]) == pytest.approx(make_bench_cases.THRESHOLD_MV, abs=0.0015)


@pytest.mark.parametrize("folder, message", [
    ("metastable_no_flip", "every bisection step read DREG1 above"),
    ("metastable_disordered", "do not order into one threshold"),
    ("metastable_wide", "146.48 uV wide"),
    ("metastable_off_threshold", "+0.4009 mV from the threshold"),
    ("metastable_one_conversion", "1 conversions, expected 2"),
    ("metastable_truncated", "has 5 values"),
    ("metastable_no_minus", "codes_minus.dat: cannot read"),
    ("absent", "bisection.dat: cannot read"),
])
def test_bad_runs(folder, message, capsys):
    status, out, err = run(["--dir", str(CASES / folder)], {}, capsys)
    assert status != 0
    assert message in err
    assert " = " not in out


def test_no_folder(capsys):
    status, _, err = run([], {}, capsys)
    assert status != 0
    assert "no run folder" in err


def test_as_module():
    command = [sys.executable, "-m", "sar7.metastable", "--dir", "tests/cases/metastable_plus_worst"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "max_error_lsb = 1\n" in result.stdout

    command[-1] = "tests/cases/metastable_no_flip"
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no flip was bracketed" in result.stderr
