import shutil
import subprocess
from pathlib import Path

import pytest

import make_cases
from reference import ideal_registers
from sar7.codes import RunFileError, UndecidedRegisterError, convert, read_conversions

CASES = Path(__file__).parent / "cases"


def test_cases_are_current(tmp_path):
    make_cases.main(tmp_path)
    for path in sorted(tmp_path.iterdir()):
        assert (CASES / path.name).read_text() == path.read_text(), path.name


def test_columns_by_name():
    conversions = read_conversions(CASES / "three_conversions.txt")
    assert conversions == [ideal_registers(12.3), ideal_registers(100.7), make_cases.NCE_AT_60]
    assert [convert(registers).code for registers in conversions] == [12, 100, 60]


def test_p0_high_at_start():
    conversions = read_conversions(CASES / "p0_high_at_start.txt")
    assert conversions == [ideal_registers(40.5), ideal_registers(87.2)]


def test_read_at_supply_of_run():
    conversions = read_conversions(CASES / "chunk32_3.txt")
    assert len(conversions) == 9
    assert conversions[1] == ideal_registers(97.5)


@pytest.mark.parametrize("name, reason", [
    ("empty.txt", "empty"),
    ("header_only.txt", "0 data rows"),
    ("one_row.txt", "1 data rows"),
    ("missing_column.txt", "v\\(q7\\)"),
    ("non_numeric.txt", "not a number"),
    ("nan.txt", "NaN"),
    ("truncated.txt", "values, the header names 19"),
    ("no_singlescale.txt", "repeated column"),
    ("no_edge.txt", "no conversion"),
])
def test_bad_file(name, reason):
    with pytest.raises(RunFileError, match=reason) as error:
        read_conversions(CASES / name)
    assert name in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(RunFileError, match="cannot read") as error:
        read_conversions(tmp_path / "absent.txt")
    assert "absent.txt" in str(error.value)


@pytest.mark.parametrize("name", ["undecided.txt", "undecided_low_supply.txt"])
def test_undecided_register(name):
    with pytest.raises(UndecidedRegisterError, match="conversion 2: v\\(q5\\)") as error:
        read_conversions(CASES / name)
    assert name in str(error.value)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_wrdata(tmp_path):
    first = ideal_registers(21.5)
    second = ideal_registers(77.5)
    lines = ["wrdata reader check",
             "vp p0 0 pulse(0 1.8 0 100p 100p 7.33n 33.33n)",
             "vd vdd_pin 0 1.8"]
    for index in range(16):
        a, b = 1.8 * first[index], 1.8 * second[index]
        lines.append(f"vq{index} q{index} 0 pwl(0 0 10n 0 10.1n {a} 33.5n {a} 33.6n 0 43.33n 0 43.43n {b}"
                     f" 66.83n {b} 66.93n 0)")
    lines += [".control", "set num_threads=1", "tran 50p 68n",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata run.txt v(p0) v(vdd_pin) " + " ".join(f"v(q{index})" for index in range(16)),
              ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    assert read_conversions(tmp_path / "run.txt") == [first, second]
