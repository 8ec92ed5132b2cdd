import os

import pytest

from dayring.runtimes import folder_suffix, row_table, run_folders

LIMITS = """
kind = "analog"
[[corner]]
name = "typ"
[[corner]]
name = "slow_hot"
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 1
"""

CONFIG = """
include = "{limits}"
[[spec]]
name = "gain_b3"
figure = "ac.gain_db"
min = 1
at = {{flo = 4.488e9}}
[[spec]]
name = "gain_spread"
figure = "ac.gain_db"
min = 1
samples = 2
[[spec]]
name = "typ_only"
figure = "ac.gain_db"
min = 1
corners = ["typ"]
[[fault]]
patch = "tests/faults/slip.patch"
fails = "spec:typ_only"
"""


def run(folder, start, stop):
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\\n")
    (folder / "run.log").write_text("done\\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (stop, stop))


@pytest.fixture
def tree(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "cell.toml").write_text(CONFIG.format(limits="limits.toml"))
    spec = tmp_path / "build" / "cell" / "spec" / "ac"
    run(spec / "typ", 0, 60)
    run(spec / "slow_hot", 0, 120)
    run(spec / "typ_flo_4488000000.0", 0, 30)
    run(spec / "slow_hot_flo_4488000000.0", 0, 90)
    run(spec / "typ_sample_1", 0, 600)
    run(spec / "typ_sample_2", 0, 300)
    run(tmp_path / "build" / "cell" / "faults" / "slip" / "run" / "spec" / "ac" / "typ", 10, 40)
    os.utime(tmp_path / "build" / "cell" / "faults" / "slip" / "run" / "spec" / "ac" / "typ" / "run.log.cmd", (10, 10))
    return tmp_path


def test_rows_add_their_own_runs(tree):
    table, faults = row_table(tree / "cell.toml", tree / "build")
    found = {name: (runs, minutes) for name, runs, minutes in table}
    assert found["gain"] == (2, pytest.approx(3.0))
    assert found["gain_b3"] == (2, pytest.approx(2.0))
    assert found["gain_spread"] == (2, pytest.approx(15.0))
    assert found["typ_only"] == (1, pytest.approx(1.0))
    assert faults == [("slip", 1, pytest.approx(0.5))]


def test_missing_run_folder_fails(tree):
    for path in (tree / "build" / "cell" / "spec" / "ac" / "typ_sample_2").iterdir():
        path.unlink()
    (tree / "build" / "cell" / "spec" / "ac" / "typ_sample_2").rmdir()
    with pytest.raises(ValueError, match="typ_sample_2"):
        row_table(tree / "cell.toml", tree / "build")


def test_fault_that_did_not_run_fails(tree):
    import shutil
    shutil.rmtree(tree / "build" / "cell" / "faults")
    with pytest.raises(ValueError, match="did not run"):
        row_table(tree / "cell.toml", tree / "build")


def test_folder_names():
    assert folder_suffix({"flo": 4.488e9}) == "_flo_4488000000.0"
    assert run_folders({"figure": "iqrx.irr_db", "samples": 3, "at": {"flo": 4.488e9}},
                       ["typ", "slow_hot"]) == (
        "iqrx", ["typ_flo_4488000000.0_sample_1", "typ_flo_4488000000.0_sample_2",
                 "typ_flo_4488000000.0_sample_3"])
