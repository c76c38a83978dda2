import shutil

import pytest

import make_offset_cases
from sar7 import offset

CASES = make_offset_cases.CASES


def run(name, tmp_path, capsys):
    shutil.copy(CASES / name, tmp_path / offset.TRIALS_FILE)
    status = offset.main(["--dir", str(tmp_path)], {})
    out, err = capsys.readouterr()
    return status, out, err


def printed(out):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines() if " = " in line)}


def test_cases_are_current(tmp_path):
    make_offset_cases.main(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert sorted(path.name for path in CASES.iterdir()) == written
    for name in written:
        assert (CASES / name).read_text() == (tmp_path / name).read_text(), name


# KNOWN ANSWERS

GOOD = {
    "offset_high_p1_mv": 29.6255,
    "offset_low_p1_mv": -29.6255,
    "offset_high_mv": 0.534,
    "offset_low_mv": -0.534,
    "offset_mid_mv": 0.0575,
    "bracket_edge": 0,
}


@pytest.mark.parametrize("name", ["good.dat", "reversed.dat"])
def test_offsets_are_bracket_middles_in_either_order(name, tmp_path, capsys):
    status, out, err = run(name, tmp_path, capsys)
    assert status == 0, err
    figures = printed(out)
    assert figures.keys() == GOOD.keys()
    for figure, value in GOOD.items():
        assert figures[figure] == pytest.approx(value, abs=1e-4), figure


def test_offset_is_the_middle_not_the_sum_and_keeps_its_sign():
    searches = [0, 0, 1, 1, 2, 2, 3, 3, 4, 4]
    nets = [2.0, 2.1, -4.1, -4.0, 0.3, 0.4, -0.4, -0.3, -1.0, -0.9]
    aboves = [0, 1, 0, 1, 0, 1, 0, 1, 0, 1]
    results, unclosed = offset.offsets(searches, nets, aboves)
    assert unclosed == 0
    assert list(results.values()) == pytest.approx([2.05, -4.05, 0.35, -0.35, -0.95])


def test_bracket_takes_the_closest_trial_on_each_side():
    assert offset.bracket([1.0, 3.0, 2.0, 5.0, 4.0], [0, 1, 0, 1, 1]) == (2.0, 3.0)
    assert offset.bracket([4.0, 5.0, 2.0, 3.0, 1.0], [1, 1, 0, 1, 0]) == (2.0, 3.0)
    assert offset.bracket([1.0, 2.0], [1, 1]) == (None, 1.0)


def test_overlap_within_memory_is_accepted(tmp_path, capsys):
    status, out, err = run("low_overlap.dat", tmp_path, capsys)
    assert status == 0, err
    assert printed(out)["offset_low_mv"] == pytest.approx(-0.525)


# SEARCHES THAT DID NOT CLOSE

def test_unbracketed_search_counts_and_prints_no_offset(tmp_path, capsys):
    status, out, err = run("high_p1_unbracketed.dat", tmp_path, capsys)
    figures = printed(out)
    assert status == 0
    assert figures["bracket_edge"] == 1
    assert "offset_high_p1_mv" not in figures
    assert figures["offset_low_p1_mv"] == pytest.approx(-29.6255)


def test_wide_bracket_counts_and_prints_no_offset(tmp_path, capsys):
    status, out, err = run("mid_wide.dat", tmp_path, capsys)
    figures = printed(out)
    assert status == 0
    assert figures["bracket_edge"] == 1
    assert "offset_mid_mv" not in figures


# GARBLED OR MISSING INPUT

@pytest.mark.parametrize("name, message", [
    ("low_disordered.dat", "do not order"),
    ("no_mid.dat", "no trial of offset_mid_mv"),
    ("half_decision.dat", "neither 0 nor 1"),
    ("unknown_search.dat", "not one of 0 to 4"),
    ("no_above.dat", "missing columns above"),
])
def test_bad_trials_fail(name, message, tmp_path, capsys):
    status, out, err = run(name, tmp_path, capsys)
    assert status == 1
    assert message in err
    assert " = " not in out


def test_missing_file_fails(tmp_path, capsys):
    status = offset.main(["--dir", str(tmp_path)], {})
    assert status == 1
    assert "cannot read" in capsys.readouterr().err


def test_no_run_folder_fails(capsys):
    assert offset.main([], {}) == 1
