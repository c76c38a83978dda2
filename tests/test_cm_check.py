import filecmp
from pathlib import Path

import pytest

import make_bench_cases
from sar7 import cm_check

CASES = Path(__file__).parent / "cases"


def run(name, capsys):
    status = cm_check.main(["--data", name], {"SIGNOFF_DIR": str(CASES)})
    out, err = capsys.readouterr()
    return status, dict(line.split(" = ") for line in out.splitlines() if " = " in line), err


def test_cases_match_generator(tmp_path):
    make_bench_cases.main(tmp_path)
    for name in make_bench_cases.cm_check_cases():
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name


@pytest.mark.parametrize("name", ["cm_check.txt", "cm_check_reversed.txt"])
def test_worst_signed_difference(name, capsys):
    status, figures, _ = run(name, capsys)
    assert status == 0
    assert float(figures["sig_ref_cm_mv"]) == pytest.approx(-3.5, abs=0.01)
    assert float(figures["sig_mid_cm_mv"]) == pytest.approx(4.25, abs=0.01)
    assert float(figures["cm_difference_mv"]) == pytest.approx(3.5, abs=0.01)


def test_every_compare_read():
    levels = cm_check.compare_levels(CASES / "cm_check.txt")
    assert [round(level["ref_mv"], 2) for level in levels] == make_bench_cases.CM_REF_MV
    assert [round(level["mid_mv"], 2) for level in levels] == make_bench_cases.CM_MID_MV


@pytest.mark.parametrize("name, message", [
    ("cm_check_missing_edge.txt", "7 CLKC edges after the first conversion, expected 8"),
    ("cm_check_no_mid.txt", "missing columns v(xdut.mid)"),
    ("absent.txt", "absent.txt"),
    ("truncated.txt", "truncated.txt"),
])
def test_errors(name, message, capsys):
    status, figures, err = run(name, capsys)
    assert status != 0
    assert message in err
    assert figures == {}
