import cmath
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from dayring import trimrecord
from dayring.bench import F_LO, TRIM_CODES, TRIM_PHASES
from dayring.measure import MeasureError
from dayring.trim import write_readings
from dayring.waves import read_wrdata

from wavefiles import write_waves

CASES = Path(__file__).resolve().parent / "cases"
GOOD_WORSTS = [-14.00, -17.50, -19.25, -18.10, -16.40, -15.00, -13.20, -12.05]

HEADER = """\
* typ sample {seed}
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.include /kit/models/sg13g2_bondpad.lib
.option seed={seed} reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
"""

CELLS = """\
* The cells of bench {bench}
* dayring_ifnet
.subckt dayring_ifnet RINGP RINGN IFP IFN VSS
XRSP RINGP IFP VSS rppd w=6u l=0.45u
.ends dayring_ifnet

* dayring_core
.subckt dayring_core RFP RFN VSS
X0 RFP RFN VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends dayring_core
"""


def leakage_waves(path, peak, negative=0.0):
    """LO tone on RFP, and on RFN as a share of it (10 mV on RFP alone is -30 dBm)."""
    time = np.arange(2.8e-9, 8e-9 + 1e-12, 1e-12)
    write_waves(path / "leakage.txt", time, {
        "v(rfp)": peak * np.cos(2 * np.pi * F_LO * time),
        "v(rfn)": negative * peak * np.cos(2 * np.pi * F_LO * time),
        "v(ifp)": np.zeros_like(time),
        "v(ifn)": np.zeros_like(time),
    })


def readings_with_terms(image, leakage):
    """Readings with their lowest mean |Gamma| at code 3, and an image and a leakage term."""
    readings = {}
    for code in TRIM_CODES:
        direct = complex(0.05 + 0.01 * abs(code - 3), -0.02)
        readings[code] = {}
        for phase in TRIM_PHASES:
            turn = cmath.exp(1j * math.radians(phase))
            readings[code][phase] = (direct + image * cmath.exp(0.3j) * turn ** 2
                                     + leakage * (1 + 0.1 * code) * cmath.exp(1.1j) / turn)
    return readings


def sample(folder, seed, peak=0.01, band="band_good.txt", readings=None):
    folder.mkdir(parents=True)
    if readings is None:
        shutil.copy(CASES / "trim_good.txt", folder / "readings.txt")
    else:
        write_readings(folder / "readings.txt", readings)
    shutil.copy(CASES / band, folder / trimrecord.BAND_FILE)
    leakage_waves(folder, peak)
    (folder / "header.spice").write_text(HEADER.format(seed=seed))
    (folder / "cells.spice").write_text(CELLS.format(bench="trim_record"))
    return folder


def leakage_sample(folder, seed, peak=0.01, cells=None):
    folder.mkdir(parents=True)
    leakage_waves(folder, peak)
    deck = HEADER.format(seed=seed).replace(f"* typ sample {seed}", "* run at tt, 1.2 V, 27 C")
    (folder / "run.sp").write_text(deck + ".include cells.spice\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text(cells or CELLS.format(bench="leakage"))
    return folder


# band file

def test_band_file_known_answer():
    band = trimrecord.read_band(CASES / "band_good.txt")
    assert sorted(band) == list(TRIM_CODES)
    assert all(len(band[code]) == 9 for code in TRIM_CODES)
    worsts = trimrecord.band_worst(band)
    assert [worsts[code] for code in TRIM_CODES] == pytest.approx(GOOD_WORSTS)
    assert trimrecord.best_code(worsts) == 2


def test_band_file_round_trip(tmp_path):
    band = trimrecord.read_band(CASES / "band_good.txt")
    trimrecord.write_band(tmp_path / "band.txt", band, comments=["again"])
    assert trimrecord.read_band(tmp_path / "band.txt") == band


@pytest.mark.parametrize("name, message", [
    ("band_empty.txt", "code 0 has no S11 at 3.168, 3.234"),
    ("band_missing_tone.txt", "code 5 has no S11 at 3.432 GHz"),
    ("band_missing_code.txt", "code 7 has no S11 at 3.168"),
    ("band_repeat.txt", "line 21: code 1 at 3.63e\\+09 Hz repeats line 20"),
    ("band_garbled.txt", "line 30: S11 '-16.2O0000' is not a number"),
    ("band_nan.txt", "line 41: S11 'nan' is not finite"),
    ("band_off_grid.txt", "line 50: 3.4e\\+09 Hz is not one of the nine band tones"),
    ("band_two_fields.txt", "line 12: 2 fields, expected 3"),
    ("band_bad_code.txt", "line 67: code 8 is outside 0 to 7"),
])
def test_bad_band_file_is_refused(name, message):
    with pytest.raises(MeasureError, match=message):
        trimrecord.read_band(CASES / name)


def test_absent_band_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        trimrecord.read_band(tmp_path / "band.txt")


# best code

@pytest.mark.parametrize("worsts, best", [
    ({0: -20.0, 1: -18.0}, 0),
    ({0: -18.0, 1: -20.0}, 1),
    ({2: -15.0, 5: -21.3, 7: -16.0}, 5),
    ({2: -21.3, 5: -15.0, 7: -16.0}, 2),
    ({2: -16.0, 5: -15.0, 7: -21.3}, 7),
])
def test_best_code_is_the_lowest_band_worst(worsts, best):
    assert trimrecord.best_code(worsts) == best


@pytest.mark.parametrize("worsts", [{3: -20.001, 5: -20.004}, {3: -20.004, 5: -20.001}])
def test_best_code_tie_within_a_hundredth_goes_low(worsts):
    assert trimrecord.best_code(worsts) == 3


@pytest.mark.parametrize("worsts, message", [
    ({}, "no codes"),
    ({0: -20.0, 1: float("nan")}, "code 1"),
    ({0: None, 1: -20.0}, "code 0"),
])
def test_best_code_refuses_unusable_values(worsts, message):
    with pytest.raises(MeasureError, match=message):
        trimrecord.best_code(worsts)


# leakage window

def test_leakage_window_of_the_testbench():
    stop, start = trimrecord.leakage_window(trimrecord.LEAKAGE_DECK.read_text())
    assert (stop, start) == pytest.approx((8e-9, 2.8e-9))


def test_leakage_testbench_holds_trim_4():
    text = trimrecord.LEAKAGE_DECK.read_text()
    assert "VT2 ST2 0 {vdd}\nVT1 ST1 0 0\nVT0 ST0 0 0\n" in text


@pytest.mark.parametrize("text, message", [
    ("tran 1p 8n\n", "no start time"),
    ("tran 1p 8n 2.8n\ntran 1p 9n 2n\n", "2 tran lines"),
    ("* no analysis\n", "0 tran lines"),
    ("tran 1p 8x 2.8n\n", "'8x' is not a SPICE number"),
])
def test_leakage_window_refuses_unclear_deck(text, message):
    with pytest.raises(MeasureError, match=message):
        trimrecord.leakage_window(text)


@pytest.mark.parametrize("word, value", [("8n", 8e-9), ("2.8N", 2.8e-9), ("1meg", 1e6),
                                         ("15", 15.0), ("1e-9", 1e-9), ("-3p", -3e-12)])
def test_spice_number(word, value):
    assert trimrecord.spice_number(word) == pytest.approx(value)


# terms in the readings

def test_phase_terms_known_answer():
    readings = readings_with_terms(0.08, 0.01)
    image, leakage = trimrecord.phase_terms(readings[0])
    assert image == pytest.approx(0.08)
    assert leakage == pytest.approx(0.01)
    image, leakage = trimrecord.phase_terms(readings[7])
    assert (image, leakage) == pytest.approx((0.08, 0.017))


def test_phase_terms_leave_a_forward_turn_out_of_the_leakage():
    phases = {phase: 0.05 + 0.02 * cmath.exp(1j * math.radians(phase)) for phase in TRIM_PHASES}
    assert trimrecord.phase_terms(phases) == pytest.approx((0.0, 0.0), abs=1e-12)


@pytest.mark.parametrize("phases", [
    {0: 0.1, 90: 0.1, 180: 0.1},
    {0: 0.1, 90: 0.1, 180: 0.1, 270: float("nan")},
])
def test_phase_terms_refuse_incomplete_readings(phases):
    with pytest.raises(MeasureError):
        trimrecord.phase_terms(phases)


@pytest.mark.parametrize("negative, differential, common", [
    (1.0, -math.inf, -26.99),
    (-1.0, -26.99, -math.inf),
    (0.0, -33.01, -33.01),
])
def test_leakage_modes(tmp_path, negative, differential, common):
    leakage_waves(tmp_path, 0.01, negative)
    found = trimrecord.leakage_modes(read_wrdata(tmp_path / "leakage.txt"))
    assert found == pytest.approx((differential, common), abs=0.01)


# same draw

def test_header_seed():
    assert trimrecord.header_seed(HEADER.format(seed=7), "h") == 7
    with pytest.raises(MeasureError, match="0 seeds"):
        trimrecord.header_seed(".option reltol=1e-4\n", "h")
    with pytest.raises(MeasureError, match="2 seeds"):
        trimrecord.header_seed(".option seed=1\n.option seed=2\n", "h")


def test_same_draw_accepts_cells_in_another_order(tmp_path):
    ours = sample(tmp_path / "record" / "typ_sample_3", 3)
    blocks = CELLS.format(bench="leakage").split("\n\n")
    theirs = leakage_sample(tmp_path / "leakage" / "typ_sample_3", 3,
                            cells="\n\n".join(reversed(blocks)) + "\n")
    trimrecord.same_draw(ours, theirs)


def test_same_draw_refuses_another_seed(tmp_path):
    ours = sample(tmp_path / "record" / "typ_sample_3", 3)
    theirs = leakage_sample(tmp_path / "leakage" / "typ_sample_3", 4)
    with pytest.raises(MeasureError, match="header differs"):
        trimrecord.same_draw(ours, theirs)


def test_same_draw_refuses_other_cells(tmp_path):
    ours = sample(tmp_path / "record" / "typ_sample_3", 3)
    theirs = leakage_sample(tmp_path / "leakage" / "typ_sample_3", 3,
                            cells=CELLS.format(bench="leakage").replace("w=2u", "w=4u"))
    with pytest.raises(MeasureError, match="subcircuits dayring_core differ"):
        trimrecord.same_draw(ours, theirs)


@pytest.mark.parametrize("text, message", [
    (".subckt a x\n.subckt b y\n.ends\n", "starts inside a"),
    (".subckt a x\n.ends\n.subckt a x\n.ends\n", "defined twice"),
    ("R1 a b 1k\n", "outside any subcircuit"),
    (".subckt a x\nR1 x 0 1k\n", "no .ends"),
])
def test_subcircuits_refuses_broken_netlist(text, message):
    with pytest.raises(MeasureError, match=message):
        trimrecord.subcircuits(text)


# summary and table

def test_summary_of_one_sample(tmp_path):
    figures = trimrecord.summary(sample(tmp_path / "typ_sample_1", 1))
    assert figures["code"] == 3
    assert figures["best_code"] == 2
    assert figures["s11_worst_db"] == pytest.approx(-18.10)
    assert figures["s11_best_db"] == pytest.approx(-19.25)
    assert figures["lo_at_rf_dbm"] == pytest.approx(-30.0, abs=0.01)


def test_summary_finds_the_terms_in_the_readings(tmp_path):
    folder = sample(tmp_path / "typ_sample_1", 1, readings=readings_with_terms(0.09, 0.002))
    figures = trimrecord.summary(folder)
    assert figures["code"] == 3
    assert figures["leakage_term"] == pytest.approx(0.002 * 1.7)
    assert figures["image_terms"] == pytest.approx((0.09, 0.09))
    assert figures["differential_dbm"] == pytest.approx(-33.01, abs=0.01)


def test_summary_refuses_a_broken_band_file(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        trimrecord.summary(sample(tmp_path / "typ_sample_1", 1, band="band_garbled.txt"))


def test_table_rows_and_misses(tmp_path):
    sample(tmp_path / "record" / "typ_sample_1", 1, peak=0.001)
    sample(tmp_path / "record" / "typ_sample_2", 2, peak=0.05)
    for seed, peak in ((1, 0.001), (2, 0.05)):
        leakage_sample(tmp_path / "leakage" / f"typ_sample_{seed}", seed, peak)
    text = trimrecord.table(tmp_path / "record", tmp_path / "leakage")
    assert "| 1 | 3 | 2 | -18.10 | -19.25 | -50.00 |" in text
    assert "| 2 | 3 | 2 | -18.10 | -19.25 | -16.02 |" in text
    assert "| 1 | -14.00 | -17.50 | -19.25 | -18.10* |" in text
    assert "| 1 | -50.00 | -53.01 | " in text
    assert "one code off 2 times" in text
    assert "at most 1.15 dB" in text
    assert "largest difference 0.0e+00 dB" in text
    assert "miss: sample 2 LO leakage -16.02 dBm (at most -30)" in text
    assert "miss: sample 1" not in text


def test_table_refuses_leakage_that_disagrees(tmp_path):
    sample(tmp_path / "record" / "typ_sample_1", 1, peak=0.001)
    leakage_sample(tmp_path / "leakage" / "typ_sample_1", 1, peak=0.0012)
    with pytest.raises(MeasureError, match="sample 1: leakage -50.000 dBm here"):
        trimrecord.table(tmp_path / "record", tmp_path / "leakage")


def test_table_refuses_a_missing_leakage_run(tmp_path):
    sample(tmp_path / "record" / "typ_sample_1", 1)
    with pytest.raises(OSError):
        trimrecord.table(tmp_path / "record", tmp_path / "leakage")


def test_table_refuses_a_folder_with_the_wrong_seed(tmp_path):
    folder = sample(tmp_path / "record" / "typ_sample_1", 1)
    (folder / "header.spice").write_text(HEADER.format(seed=2))
    with pytest.raises(MeasureError, match="header seed 2 against folder sample 1"):
        trimrecord.table(tmp_path / "record")


def test_command_line_refuses_an_empty_record(tmp_path, capsys):
    assert trimrecord.main(["--table", str(tmp_path)]) == 1
    assert "no sample folders" in capsys.readouterr().err
    assert trimrecord.main(["--leakage", str(tmp_path)]) == 1


def test_record_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trimrecord.main([]) == 1
    assert "environment incomplete" in capsys.readouterr().err
