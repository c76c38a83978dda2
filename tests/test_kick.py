import re
from pathlib import Path

import numpy as np
import pytest

import make_kick_cases
from sar7 import kick
from sar7.codes import RunFileError

CASES = Path(__file__).parent / "cases" / "kick"


def run(name, capsys):
    status = kick.main(["--dir", str(CASES), "--data", name], {})
    out, err = capsys.readouterr()
    return status, out, err


def printed(out):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines() if " = " in line)}


def test_cases_are_current(tmp_path):
    make_kick_cases.main(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert sorted(path.name for path in CASES.iterdir()) == written
    for name in written:
        assert (CASES / name).read_text() == (tmp_path / name).read_text(), name


# EDGES

def test_crossings_interpolate_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert kick.crossings(time, signal, 0.25) == [pytest.approx(0.25)]
    assert kick.crossings(time, signal, 0.25, rising=False) == [pytest.approx(2.75)]


# KNOWN RUNS

@pytest.mark.parametrize("name, figures", [
    ("good.dat", {"decision_1vu_ns": 0.8, "wrong_decisions": 0, "net_kick_mv": 6.0, "vu_mv": 15.625}),
    # decisions are timed at half of v(vdd_pin), not at a fixed level
    ("half_supply.dat", {"decision_1vu_ns": 0.8, "wrong_decisions": 0, "net_kick_mv": 6.0}),
    ("double_kick.dat", {"decision_1vu_ns": 0.8, "net_kick_mv": 12.0}),
    ("negative_kick.dat", {"net_kick_mv": 6.0}),
    ("swapped_output.dat", {"wrong_decisions": 1}),
    # CMP_LOW compares against REFN - REFP: at -2 Vu it is 1 Vu below at P4
    ("low_side.dat", {"decision_1vu_ns": 0.7, "wrong_decisions": 0, "net_kick_mv": 0.0}),
    ("slow_first.dat", {"decision_1vu_ns": 0.9, "net_kick_mv": 7.0}),
    ("slow_last.dat", {"decision_1vu_ns": 0.9, "net_kick_mv": 7.0}),
    # a comparator within half a Vu of its threshold is not judged
    ("undecided_near_zero.dat", {"decision_1vu_ns": 0.8, "wrong_decisions": 0}),
])
def test_known_runs(name, figures, capsys):
    status, out, err = run(name, capsys)
    assert status == 0, err
    values = printed(out)
    for figure, value in figures.items():
        assert values[figure] == pytest.approx(value, abs=1e-3), figure


def test_p1_kick_is_read_at_its_trip(capsys):
    # +48 Vu: CMP_HIGH is 16 Vu beyond P1, where the 11 mV move counts
    columns = kick.read_run(CASES / "p1_kick.dat")
    with pytest.raises(RunFileError, match="about 1 Vu"):
        kick.measure(columns)
    phases = kick.phases(columns["time"], columns["v(clkc)"], columns["v(vdd_pin)"])
    decision = kick.decide(columns, phases[4], "high")
    assert decision.margin == pytest.approx(16 * make_kick_cases.VU)
    assert decision.above
    assert decision.kick == pytest.approx(0.011)


# RUNS THAT MUST FAIL

@pytest.mark.parametrize("name, message", [
    ("undecided.dat", "CMP_MID did not decide"),
    ("no_one_vu.dat", "about 1 Vu"),
    ("three_phases.dat", "7 rising CLKC edges"),
    ("missing_column.dat", r"missing columns v\(refn\)"),
    ("no_clock.dat", "never rises"),
    ("absent.dat", "cannot read"),
])
def test_failing_runs(name, message, capsys):
    status, out, err = run(name, capsys)
    assert status == 1
    assert re.search(message, err)
    assert "decision_1vu_ns" not in out


def test_garbled_value_fails(tmp_path, capsys):
    lines = (CASES / "good.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "kick.dat").write_text("\n".join(lines) + "\n")
    status = kick.main(["--dir", str(tmp_path)], {})
    _, err = capsys.readouterr()
    assert status == 1
    assert "not a number" in err


def test_run_folder_from_environment(capsys):
    status = kick.main(["--data", "good.dat"], {"SIGNOFF_DIR": str(CASES)})
    assert status == 0
    assert kick.main([], {}) == 1
