import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

from dayring import bandtrim, trim
from dayring.bench import BAND_LOS, HIGH_TONES, LOW_TONES, TRIM_CODES, TRIM_PHASES, band_tones
from dayring.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
BANDS = (1, 2, 3)


def magnitude(db):
    return 10 ** (db / 20)


def phase_readings(direct, image=0.06 - 0.02j, leakage=0.15j):
    """Four readings of one code: direct term, image term turning with twice the RF phase,
    leakage turning against it."""
    found = {}
    for phase in TRIM_PHASES:
        turn = cmath.exp(-1j * math.radians(phase))
        found[phase] = direct + image * turn**2 + leakage * turn
    return found


def band_readings(levels):
    """Readings of every band and code from {band: [dB of the mean, code 0 to 7]}."""
    return {band: {code: phase_readings(magnitude(db) * cmath.exp(1j * (band + 0.3 * code)))
                   for code, db in zip(TRIM_CODES, dbs)}
            for band, dbs in levels.items()}


def write(path, readings, descending=False):
    rows = ["# band code phase re im"]
    for band in sorted(readings, reverse=descending):
        for code in sorted(readings[band], reverse=descending):
            for phase in TRIM_PHASES:
                value = readings[band][code][phase]
                rows.append(f"{band} {code} {phase} {value.real:.12g} {value.imag:.12g}")
    path.write_text("\n".join(rows) + "\n")
    return path


def run_main(path, capsys, *options):
    status = trim.main([*options, str(path)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# each band alone picks 1, 5 and 7, the group 4, where band #1 is worst at -20 dB
SPLIT = {
    1: [-26, -30, -26, -23, -20, -18, -16, -14],
    2: [-25, -26, -27, -28, -29, -30, -29, -28],
    3: [-14, -15, -17, -19, -21, -24, -27, -31],
}


# known answers

def test_known_answer(tmp_path, capsys):
    readings = band_readings(SPLIT)
    status, out, _ = run_main(write(tmp_path / "r.txt", readings), capsys, "--bands", "1,2,3")
    assert status == 0
    assert out == "code = 4\n"

    picked, averaged = trim.band_select(readings)
    assert picked == 4
    for band, dbs in SPLIT.items():
        for code, db in zip(TRIM_CODES, dbs):
            assert abs(averaged[band][code]) == pytest.approx(magnitude(db), rel=1e-9)
    worst = trim.band_worst(averaged)
    assert [worst[code] / 100 for code in TRIM_CODES] == [-14, -15, -17, -19, -20, -18, -16, -14]


def test_each_band_alone_picks_another_code():
    readings = band_readings(SPLIT)
    alone = [trim.select(readings[band])[0] for band in BANDS]
    assert alone == [1, 5, 7]
    assert trim.band_select(readings)[0] == 4
    assert trim.band_select({band: readings[band] for band in (1, 3)})[0] == 4
    # codes 1 and 2 tie at -26 dB
    assert trim.band_select({band: readings[band] for band in (1, 2)})[0] == 1
    assert trim.band_select({3: readings[3]})[0] == 7


def test_table_gives_every_band_and_the_worst(tmp_path, capsys):
    path = write(tmp_path / "r.txt", band_readings(SPLIT))
    status, out, _ = run_main(path, capsys, "--bands", "3,1,2", "--table")
    assert status == 0
    rows = out.splitlines()
    assert len(rows) == 1 + 8 + 1
    assert rows[0].split() == ["code", "band", "1", "mean", "band", "1", "dB", "band", "2", "mean",
                               "band", "2", "dB", "band", "3", "mean", "band", "3", "dB",
                               "worst", "dB"]
    picked = rows[5].split()
    assert picked[0] == "4*"
    assert picked[2::2] == ["-20.00", "-29.00", "-21.00"]
    assert picked[-1] == "-20.00"
    assert rows[-1] == "code = 4"


def test_band_one_alone_matches_the_band_one_trim(tmp_path):
    readings = band_readings(SPLIT)
    bands_file = tmp_path / "bands.txt"
    trim.write_band_readings(bands_file, {1: readings[1]})
    single = tmp_path / "single.txt"
    trim.write_readings(single, readings[1])
    picked, averaged = trim.band_select(trim.read_band_readings(bands_file, (1,)))
    assert (picked, averaged[1]) == trim.select(trim.read_readings(single))


def test_example_file_from_the_typ_bench(capsys):
    status, out, _ = run_main(CASES / "bandtrim_good.txt", capsys, "--bands", "1,2,3", "--table")
    assert status == 0
    rows = out.splitlines()
    assert len(rows) == 1 + 8 + 1
    assert rows[-1] == "code = 4"
    assert rows[5].lstrip().startswith("4*")


# ties and order

@pytest.mark.parametrize("low_db, high_db, picked", [
    (-25.001, -25.004, 2),
    (-25.004, -25.001, 2),
    (-25.004, -25.006, 6),
    (-25.006, -25.004, 2),
])
@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("descending", [False, True])
def test_tie_goes_to_lower_code(tmp_path, low_db, high_db, picked, swapped, descending):
    levels = {band: [-18.0] * 8 for band in BANDS}
    for band in BANDS:
        levels[band][2] = levels[band][6] = -35.0
    first, second = (3, 1) if swapped else (1, 3)
    levels[first][2] = low_db
    levels[second][6] = high_db
    path = write(tmp_path / "r.txt", band_readings(levels), descending)
    assert trim.band_select(trim.read_band_readings(path, BANDS))[0] == picked


@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("descending", [False, True])
def test_worst_band_decides(swapped, descending):
    levels = {band: [-10.0] * 8 for band in BANDS}
    first, second = (5, 3) if swapped else (3, 5)
    levels[1][first], levels[2][first], levels[3][first] = -30.0, -12.0, -30.0
    levels[1][second], levels[2][second], levels[3][second] = -12.5, -30.0, -30.0
    readings = band_readings(levels)
    if descending:
        readings = {band: dict(sorted(readings[band].items(), reverse=True))
                    for band in sorted(readings, reverse=True)}
    assert trim.band_select(readings)[0] == second


def test_perfect_match_in_one_band():
    averaged = {1: {code: 0.1 for code in TRIM_CODES}, 2: {code: 0.05 for code in TRIM_CODES}}
    averaged[1][5] = 0j
    averaged[2][5] = magnitude(-26.0)
    worst = trim.band_worst(averaged)
    assert worst[5] == -2600
    assert min(worst, key=worst.__getitem__) == 5


# bands and files

@pytest.mark.parametrize("text, bands", [("1,2,3", (1, 2, 3)), ("3, 1", (1, 3)), ("2", (2,))])
def test_band_list(text, bands):
    assert trim.parse_bands(text) == bands


@pytest.mark.parametrize("text, message", [
    ("1,2,4", "band 4 is not one of 1, 2, 3"),
    ("1,1", "band 1 is given twice"),
    ("1,x", "band 'x' is not an integer"),
    ("", "band '' is not an integer"),
])
def test_bad_band_list(text, message):
    with pytest.raises(MeasureError, match=message):
        trim.parse_bands(text)


def test_written_band_readings_read_back(tmp_path):
    readings = band_readings(SPLIT)
    path = tmp_path / "readings.txt"
    trim.write_band_readings(path, readings, comments=["written here"])
    assert path.read_text().startswith("# written here\n# band  code  phase")
    parsed = trim.read_band_readings(path, BANDS)
    for band in BANDS:
        for code in TRIM_CODES:
            for phase in TRIM_PHASES:
                assert parsed[band][code][phase] == pytest.approx(readings[band][code][phase],
                                                                  abs=1e-9)


@pytest.mark.parametrize("name, bands, message", [
    ("bandtrim_missing_band.txt", "1,2,3", "band 2 has no readings"),
    ("bandtrim_missing_code.txt", "1,2,3", "band 3, code 6 has no readings"),
    ("bandtrim_missing_phase.txt", "1,2,3",
     "band 1, code 2 has 3 of the four phases \\(none at 270 degrees\\)"),
    ("bandtrim_repeat.txt", "1,2,3", "line 54: band 2, code 4 at 90 degrees repeats line 53"),
    ("bandtrim_garbled.txt", "1,2,3", "line 81: imaginary part '-9.O44429023e-02' is not a number"),
    ("bandtrim_nan.txt", "1,2,3", "line 40: real part 'nan' is not finite"),
    ("bandtrim_other_band.txt", "1,2,3", "line 100: band 4 is not one of the bands read \\(1, 2, 3\\)"),
    ("bandtrim_good.txt", "1,2", "line 68: band 3 is not one of the bands read \\(1, 2\\)"),
    ("bandtrim_band_not_integer.txt", "1,2,3", "line 20: band '1.5' is not an integer"),
    ("bandtrim_four_fields.txt", "1,2,3", "line 4: 4 fields, expected 5"),
    ("trim_good.txt", "1", "line 4: 4 fields, expected 5"),
    ("trim_empty.txt", "1,2,3", "no readings"),
])
def test_bad_file_is_refused(capsys, name, bands, message):
    path = CASES / name
    with pytest.raises(MeasureError, match=message):
        trim.read_band_readings(path, trim.parse_bands(bands))
    status, out, err = run_main(path, capsys, "--bands", bands)
    assert status != 0
    assert out == ""
    assert name in err


def test_bad_band_list_on_the_command_line(capsys):
    status, out, err = run_main(CASES / "bandtrim_good.txt", capsys, "--bands", "1,2,5")
    assert status != 0 and out == ""
    assert "band 5" in err


def test_command_line_exit_status():
    good = subprocess.run([sys.executable, "-m", "dayring.trim", "--bands", "1,2,3",
                           str(CASES / "bandtrim_good.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and good.stdout == "code = 4\n"
    bad = subprocess.run([sys.executable, "-m", "dayring.trim", "--bands", "1,2,3",
                          str(CASES / "bandtrim_missing_band.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == ""
    assert "band 2 has no readings" in bad.stderr


# make target and band-group testbench

def test_make_target_with_a_readings_file():
    good = subprocess.run(["make", "--no-print-directory", "trim", "BANDS=1,2,3",
                           f"READINGS={CASES / 'bandtrim_good.txt'}"],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.splitlines()[-1] == "code = 4"
    bad = subprocess.run(["make", "--no-print-directory", "trim", "BANDS=1,2,3",
                          f"READINGS={CASES / 'bandtrim_repeat.txt'}"],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
    assert "repeats" in bad.stderr



def test_band_tones_are_band_one_shifted():
    for band, lo in BAND_LOS.items():
        shift = lo - BAND_LOS[1]
        assert shift % 132e6 == 0
        low, high = band_tones(band)
        assert low == pytest.approx([tone + shift for tone in LOW_TONES], abs=1e-3)
        assert high == pytest.approx([tone + shift for tone in HIGH_TONES], abs=1e-3)
        assert min(low) == lo - 264e6 and max(high) == lo + 264e6
        for half in (low, high):
            offsets = {round(tone - lo) for tone in half}
            assert not offsets & {-offset for offset in offsets}


def test_band_group_pick_reads_each_lo_and_picks_from_the_file(tmp_path, monkeypatch):
    readings = band_readings(SPLIT)
    band_at = {lo: band for band, lo in BAND_LOS.items()}
    calls = []

    def fake_run(runner, name, conditions, codes, f_lo):
        calls.append((name, codes, f_lo))
        return readings[band_at[f_lo]], 1e-3 * band_at[f_lo]

    monkeypatch.setattr(bandtrim, "reading_run", fake_run)
    code, found, drift = bandtrim.band_group_pick(None, tmp_path, None, "a test")
    assert code == 4
    assert found == readings
    assert drift == pytest.approx(3e-3)
    assert [f_lo for _, _, f_lo in calls] == [3.432e9, 3.960e9, 4.488e9]
    assert all(codes == list(TRIM_CODES) for _, codes, _ in calls)
    text = (tmp_path / "readings.txt").read_text()
    assert text.startswith("# Dayring band-group trim readings at 3.432, 3.96, 4.488 GHz")
    assert trim.main(["--bands", "1,2,3", str(tmp_path / "readings.txt")]) == 0


def test_band_group_pick_refuses_a_bad_reading(tmp_path, monkeypatch):
    readings = band_readings(SPLIT)
    readings[2][3][180] = complex(math.nan, 0.0)
    monkeypatch.setattr(bandtrim, "reading_run",
                        lambda runner, name, conditions, codes, f_lo:
                        (readings[{3.432e9: 1, 3.960e9: 2, 4.488e9: 3}[f_lo]], 0.0))
    with pytest.raises(MeasureError, match="not finite"):
        bandtrim.band_group_pick(None, tmp_path, None, "a test")


def test_band_group_bench_reads_once_and_judges_each_band(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 85\n.param vdd=1.08\n")
    readings = band_readings(SPLIT)
    band_at = {lo: band for band, lo in BAND_LOS.items()}
    reading_runs = []
    band_runs = []

    def fake_reading(runner, name, conditions, codes, f_lo):
        reading_runs.append(name)
        return readings[band_at[f_lo]], 1e-3

    def fake_band(runner, corner, tester, band_readings, codes, f_lo, tones, prefix):
        band_runs.append(prefix)
        band = band_at[f_lo]
        return {codes[0]: {tone: -20.0 - band - 0.1 * index for index, tone in
                           enumerate([*tones[0], *tones[1], f_lo])}}, 2e-3 * band

    def fake_loss(runner, corner, code, rf, f_lo, name):
        band_runs.append(name)
        return 9.0 + band_at[f_lo] + (rf - f_lo) / 1e9

    monkeypatch.setattr(bandtrim, "reading_run", fake_reading)
    monkeypatch.setattr(bandtrim, "band_with_lo", fake_band)
    monkeypatch.setattr(bandtrim, "loss_at", fake_loss)
    bandtrim.band_group_bench(tmp_path, str(header), None, 85.0, 1.08, "a test")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert reading_runs == ["reading_band1", "reading_band2", "reading_band3"]
    assert band_runs == ["band1_", "band1_loss", "band2_", "band2_loss", "band3_", "band3_loss"]
    assert printed["code"] == "4"
    for band in BANDS:
        assert float(printed[f"band{band}_s11_worst_db"]) == pytest.approx(-20.0 - band)
        assert float(printed[f"band{band}_s11_lo_db"]) == pytest.approx(-20.8 - band)
        assert float(printed[f"band{band}_conversion_loss_db"]) == pytest.approx(9.132 + band)
    assert float(printed["reading_drift"]) == pytest.approx(6e-3)


@pytest.mark.parametrize("arguments", [["1"], ["4"], ["1", "2"]])
def test_band_group_bench_refuses_arguments(arguments, capsys):
    assert bandtrim.main(arguments) == 1
    assert "takes no arguments" in capsys.readouterr().err


def test_band_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bandtrim.main([]) == 1
    assert "environment incomplete" in capsys.readouterr().err
