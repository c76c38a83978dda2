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

def test_edges_between_last_steps():
    searches = [1] * 6 + [2] * 3
    inputs = [0.0, 1.0, 0.5, 0.25, 0.375, 0.3125] + [0.3075, 0.3100, 0.3088]
    q1 = [0.0, 1.8, 1.8, 0.0, 1.8, 0.0] + [0.0, 0.0, 0.0]
    q2 = [1.8, 0.0, 0.0, 1.8, 0.0, 0.0] + [1.8, 0.0, 0.0]
    with pytest.raises(RunFileError, match="upper bracket is 62.50 uV wide"):
        metastable.threshold(searches, inputs, q1, q2, [1.8] * 9)

    finer = [0.3125 + 0.001 * step for step in range(1, 8)]
    searches = [1] * 13 + [2] * 3
    inputs = inputs[:6] + finer + inputs[6:]
    q1 = q1[:6] + [0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 1.8] + q1[6:]
    q2 = q2[:6] + [0.0] * 7 + q2[6:]
    middle, band, width = metastable.threshold(searches, inputs, q1, q2, [1.8] * 16)
    assert band == pytest.approx(0.315 - 0.30815)
    assert middle == pytest.approx((0.315 + 0.30815) / 2)
    assert width == pytest.approx(0.0013)


def test_band_in_both_orders():
    # DREG2 still sets above the DREG1 edge: both registers set, a band of the other sign
    searches = [1, 1, 1, 2, 2]
    inputs = [0.0, 0.004, 0.002, 0.010, 0.011]
    q1 = [0, 1.8, 1.8, 1.8, 1.8]
    q2 = [1.8, 1.8, 1.8, 1.8, 0]
    middle, band, _ = metastable.threshold(searches, inputs, q1, q2, [1.8] * 5)
    assert band == pytest.approx(0.001 - 0.0105)
    assert middle == pytest.approx((0.001 + 0.0105) / 2)


def test_threshold_reads_at_half_supply():
    searches = [1, 1, 2, 2]
    inputs = [-0.004, 0.004, -0.006, -0.002]
    q1 = [0.85, 0.85, 0, 0]
    q2 = [1.8, 0, 0.85, 0.7]
    middle, band, _ = metastable.threshold(searches, inputs, q1, q2, [1.8, 1.62, 1.62, 1.8])
    assert middle == pytest.approx(-0.0015)
    assert band == pytest.approx(0.003)
    with pytest.raises(RunFileError, match="every step read DREG1 clear"):
        metastable.threshold(searches, inputs, q1, q2, [1.8] * 4)


def test_first_search_alone():
    # search 1 read DREG2 set close below the DREG1 edge, so no search 2 ran
    searches = [1] * 5
    inputs = [0.0, -0.004, -0.002, -0.001, -0.0015]
    q1 = [1.8, 0, 0, 1.8, 0]
    q2 = [0, 1.8, 1.8, 0, 0]
    middle, band, width = metastable.threshold(searches, inputs, q1, q2, [1.8] * 5)
    assert band == pytest.approx(0.00025)
    assert middle == pytest.approx(-0.001375)
    assert width == pytest.approx(0.001)
    with pytest.raises(RunFileError, match="lower bracket"):
        metastable.threshold(searches, [0.0, -0.04, -0.02, -0.001, -0.0015], q1, q2, [1.8] * 5)


def test_search_numbers_required():
    with pytest.raises(RunFileError, match="search 1"):
        metastable.threshold([1, 1, 3], [0.0, 1.0, 0.5], [0, 1.8, 1.8], [1.8, 0, 0], [1.8] * 3)
    with pytest.raises(RunFileError, match="search 1"):
        metastable.threshold([1, 2, 1], [0.0, 1.0, 0.5], [0, 1.8, 1.8], [1.8, 0, 0], [1.8] * 3)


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
    ("metastable_no_flip", "every step read DREG1 set, so no flip of the upper edge"),
    ("metastable_disordered", "DREG1 read clear at 1.171875 mV but not at 0.128174 mV"),
    ("metastable_wide", "the upper bracket is 73.24 uV wide"),
    ("metastable_band_over", "the undecided band is 1.044 mV wide, more than 1 mV"),
    ("metastable_band_beyond", "DREG2 never set down to 1.121 mV below the DREG1 edge"),
    ("metastable_low_disordered", "DREG2 read set at"),
    ("metastable_off_threshold", "+0.3998 mV from the threshold"),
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
    assert "no flip of the upper edge was bracketed" in result.stderr


def test_band_printed(capsys):
    status, out, _ = run(["--dir", str(CASES / "metastable_band")], {}, capsys)
    assert status == 0
    figures = printed(out)
    assert float(figures["undecided_band_uv"]) == pytest.approx(800, abs=10)
    assert float(figures["threshold_mv"]) == pytest.approx(make_bench_cases.THRESHOLD_MV, abs=0.01)
