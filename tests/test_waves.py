from pathlib import Path

import numpy as np
import pytest

from dayring.waves import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"


# ngspice-45 output of an RC step, cut to 60 rows
def test_good_file():
    waves = read_wrdata(CASES / "wrdata_good.txt")
    assert waves.names == ["time", "v(a)", "v(b)"]
    assert len(waves) == 60
    assert waves.time[0] == 0.0
    assert waves.time[-1] == pytest.approx(2.325e-9, rel=1e-12)
    assert np.all(np.diff(waves.time) > 0)

    row = np.flatnonzero(waves.time == 1.06530037e-09)[0]
    assert waves["v(a)"][row] == 6.53003750e-01
    assert waves["v(b)"][row] == 2.09520534e-02
    assert waves["v(a)"][-1] == 1.0


def test_names_ignore_case():
    waves = read_wrdata(CASES / "wrdata_good.txt", names=["V(A)", "v(B)"])
    assert waves["V(A)"] is waves["v(a)"]
    assert waves["TIME"] is waves.time
    assert "v(b)" in waves and "v(c)" not in waves


def test_missing_name():
    with pytest.raises(MeasureError, match=r"wrdata_good.txt: no column 'v\(ifp\)'"):
        read_wrdata(CASES / "wrdata_good.txt", names=["v(a)", "v(ifp)"])
    waves = read_wrdata(CASES / "wrdata_good.txt")
    with pytest.raises(MeasureError, match=r"no column 'i\(vdd\)' \(columns: time, v\(a\), v\(b\)\)"):
        waves["i(vdd)"]


def test_repeated_time_dropped():
    waves = read_wrdata(CASES / "wrdata_repeat.txt")
    assert len(waves) == 7
    assert np.all(np.diff(waves.time) > 0)


def test_repeated_time_keeps_first(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 0\n 1e-9 1\n 2e-9 1\n")
    waves = read_wrdata(path)
    assert waves.time.tolist() == [0.0, 1e-9, 2e-9]
    assert waves["v(a)"].tolist() == [0.0, 0.0, 1.0]


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_missing.txt", r"wrdata_missing.txt: cannot read"),
        ("wrdata_empty.txt", r"wrdata_empty.txt: file is empty"),
        ("wrdata_short.txt", r"wrdata_short.txt: 0 data rows"),
        ("wrdata_garbled.txt", r"wrdata_garbled.txt: line 5 column v\(a\): '0.0000000Oe\+00'"),
        ("wrdata_ragged.txt", r"wrdata_ragged.txt: line 6 has 2 fields, header has 3"),
        ("wrdata_backwards.txt", r"wrdata_backwards.txt: time goes back at line 7"),
        ("wrdata_nan.txt", r"wrdata_nan.txt: line 4 column v\(b\): 'nan'"),
        ("wrdata_nosinglescale.txt", r"column 'time' appears twice \(set wr_singlescale\)"),
        ("wrdata_noheader.txt", r"wrdata_noheader.txt: line 1 has no names \(set wr_vecnames\)"),
    ],
)
def test_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


def test_one_row(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" time v(a)\n 0 1\n")
    with pytest.raises(MeasureError, match="one.txt: 1 data rows"):
        read_wrdata(path)


def test_not_a_transient(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a)\n 1 0\n 2 0\n")
    with pytest.raises(MeasureError, match="ac.txt: first column is 'frequency', not time"):
        read_wrdata(path)
