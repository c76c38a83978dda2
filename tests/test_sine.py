import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sar7 import sine
from sar7.codes import RunFileError

CASES = Path(__file__).parent / "cases"


def chunk_folders(tmp_path, names):
    folders = []
    for number, name in enumerate(names):
        folder = tmp_path / f"chunk_{number}"
        folder.mkdir()
        shutil.copy(CASES / name, folder / "codes.dat")
        folders.append(folder)
    return folders


def test_ideal_record():
    codes = sine.ideal_record()
    amplitude, offset, residuals = sine.sine_fit(codes)
    assert amplitude == pytest.approx(sine.AMPLITUDE_LSB, abs=0.2)
    assert offset == pytest.approx(63.5, abs=0.1)
    assert np.sqrt(np.mean(residuals ** 2)) == pytest.approx(1 / math.sqrt(12), rel=0.1)
    assert 43.5 < sine.sndr_db(codes) < 45.0


def test_factor_of_two():
    codes = sine.ideal_record()
    doubled = 2 * (codes - 63.5) + 63.5
    assert sine.sine_fit(doubled)[0] == pytest.approx(2 * sine.sine_fit(codes)[0])
    assert sine.sndr_db(doubled) == pytest.approx(sine.sndr_db(codes))


def test_errors_lower_sndr_by_their_power():
    codes = sine.ideal_record()
    noise = np.mean(sine.sine_fit(codes)[2] ** 2)
    signs = np.where(np.arange(len(codes)) % 2 == 0, 1.0, -1.0)
    worse = codes + signs  # alternating +-1 LSB sits at Nyquist, away from the fitted sine
    expected = 10 * math.log10(sine.sine_fit(codes)[0] ** 2 / 2 / (noise + 1.0))
    assert sine.sndr_db(worse) == pytest.approx(expected, abs=0.3)
    assert sine.sndr_db(worse) < sine.sndr_db(codes) - 10


def test_wrong_bin_reads_low():
    codes = sine.ideal_record()
    assert sine.sndr_db(codes, bin_=61) < 5


def test_record_order(tmp_path):
    folders = chunk_folders(tmp_path, ["chunk64_3.txt"] * sine.CHUNKS)
    codes = sine.record(folders)
    assert len(codes) == sine.SAMPLES
    assert list(codes[:8]) == [48, 51, 52, 52, 56, 58, 60, 62]


@pytest.mark.parametrize("names, message", [
    (["chunk64_3.txt"] * 15, "15 chunk folders, expected 16"),
    (["chunk64_3.txt"] * 15 + ["truncated.txt"], "chunk_15/codes.dat: line 20 has 7 values"),
    (["chunk64_3.txt"] * 15 + ["three_conversions.txt"], "2 conversions after the first, expected 8"),
])
def test_bad_records(tmp_path, names, message):
    folders = chunk_folders(tmp_path, names)
    with pytest.raises(RunFileError, match=message):
        sine.record(folders)


def test_main_fails_without_figures(tmp_path, capsys):
    folders = chunk_folders(tmp_path, ["chunk64_3.txt"] * 15)
    assert sine.main([str(folder) for folder in folders]) != 0
    out, err = capsys.readouterr()
    assert " = " not in out
    assert "expected 16" in err
