import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

from dayring import trim
from dayring.bench import TRIM_CODES, TRIM_PHASES
from dayring.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def phase_readings(direct, image=0j, leakage=0j):
    """Four readings of one code: direct term, image term turning with twice the RF phase,
    leakage turning against it."""
    found = {}
    for phase in TRIM_PHASES:
        turn = cmath.exp(-1j * math.radians(phase))
        found[phase] = direct + image * turn**2 + leakage * turn
    return found


def readings_for(directs, image=0j, leakage=0j):
    return {code: phase_readings(directs[code], image, leakage) for code in directs}


def write(path, readings, codes=None):
    rows = ["# code phase re im"]
    for code in codes if codes is not None else sorted(readings):
        for phase in TRIM_PHASES:
            value = readings[code][phase]
            rows.append(f"{code} {phase} {value.real:.12g} {value.imag:.12g}")
    path.write_text("\n".join(rows) + "\n")
    return path


def magnitude(db):
    return 10 ** (db / 20)


def run_main(path, capsys, *options):
    status = trim.main([*options, str(path)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# known answers

def test_picks_code_with_lowest_mean(tmp_path, capsys):
    directs = {code: complex(0.02 * (code - 3) + 0.004, 0.01) for code in TRIM_CODES}
    readings = readings_for(directs, image=0.09 + 0.03j, leakage=0.2 * cmath.exp(0.7j))
    status, out, _ = run_main(write(tmp_path / "r.txt", readings), capsys)
    assert status == 0
    assert out == "code = 3\n"

    picked, averaged = trim.select(readings)
    assert picked == 3
    for code in TRIM_CODES:
        assert averaged[code] == pytest.approx(directs[code], abs=1e-12)


def test_example_file_from_the_typ_bench(capsys):
    status, out, _ = run_main(CASES / "trim_good.txt", capsys, "--table")
    assert status == 0
    rows = out.splitlines()
    assert rows[-1] == "code = 3"
    assert len(rows) == 1 + 8 + 1
    assert rows[4].lstrip().startswith("3*")


def test_four_phase_mean_not_single_phase():
    directs = dict(zip(TRIM_CODES, [0.09, 0.07, 0.05, 0.03, 0.05, 0.07, 0.09, 0.11]))
    readings = readings_for(directs, image=-0.105)
    single = {code: readings[code][0] for code in TRIM_CODES}
    assert trim.pick(single) == 7
    assert trim.select(readings)[0] == 3


# ties and order

@pytest.mark.parametrize("first, second", [(0.03, -0.03j), (-0.03j, 0.03)])
@pytest.mark.parametrize("descending", [False, True])
def test_tie_goes_to_lower_code(tmp_path, first, second, descending):
    directs = {code: 0.05 + 0.01 * code for code in TRIM_CODES}
    directs[2] = first
    directs[5] = second
    readings = readings_for(directs, image=0.08j)
    codes = sorted(TRIM_CODES, reverse=descending)
    assert trim.select(trim.read_readings(write(tmp_path / "r.txt", readings, codes)))[0] == 2


@pytest.mark.parametrize("best", [0, 4, 7])
@pytest.mark.parametrize("descending", [False, True])
def test_lowest_found_anywhere(tmp_path, best, descending):
    directs = {code: complex(0.05 + 0.004 * abs(code - best), -0.01) for code in TRIM_CODES}
    directs[best] = 0.03j
    readings = readings_for(directs, leakage=0.1)
    codes = sorted(TRIM_CODES, reverse=descending)
    assert trim.select(trim.read_readings(write(tmp_path / "r.txt", readings, codes)))[0] == best


@pytest.mark.parametrize("code2_db, code5_db, picked", [
    (-30.001, -30.004, 2),
    (-30.004, -30.001, 2),
    (-30.004, -30.006, 5),
    (-30.006, -30.004, 2),
])
@pytest.mark.parametrize("descending", [False, True])
def test_rounding_to_a_hundredth_of_a_db(code2_db, code5_db, picked, descending):
    means = {code: magnitude(-20.0) for code in sorted(TRIM_CODES, reverse=descending)}
    means[2] = magnitude(code2_db)
    means[5] = magnitude(code5_db) * cmath.exp(1j)
    assert trim.pick(means) == picked


def test_perfect_match_is_picked():
    means = {code: 0.01 for code in TRIM_CODES}
    means[6] = 0j
    assert trim.pick(means) == 6


# readings file

def test_comments_blank_lines_and_decimal_phase(tmp_path):
    readings = readings_for({code: 0.05 + 0.01 * code for code in TRIM_CODES})
    rows = ["# tester X, lot 1", ""]
    for code in TRIM_CODES:
        for phase in TRIM_PHASES:
            value = readings[code][phase]
            rows.append(f"  {code}\t{phase}.0  {value.real!r} {value.imag!r}   # ok")
    parsed = trim.parse_readings("\n".join(rows))
    assert parsed == readings


def test_written_readings_read_back(tmp_path):
    readings = readings_for({code: complex(0.01 * code, -0.02) for code in TRIM_CODES},
                            image=0.07)
    path = tmp_path / "readings.txt"
    trim.write_readings(path, readings, comments=["written here"])
    parsed = trim.read_readings(path)
    for code in TRIM_CODES:
        for phase in TRIM_PHASES:
            assert parsed[code][phase] == pytest.approx(readings[code][phase], abs=1e-12)


@pytest.mark.parametrize("name, message", [
    ("trim_empty.txt", "no readings"),
    ("trim_comments_only.txt", "no readings"),
    ("trim_missing_code.txt", "code 5 has no readings"),
    ("trim_missing_phase.txt", "code 3 has 3 of the four phases \\(none at 180 degrees\\)"),
    ("trim_one_phase.txt", "code 0 has 1 of the four phases \\(none at 90, 180, 270 degrees\\)"),
    ("trim_repeat.txt", "line 14: code 2 at 90 degrees repeats line 13"),
    ("trim_nan.txt", "line 20: imaginary part 'nan' is not finite"),
    ("trim_inf.txt", "line 9: real part 'inf' is not finite"),
    ("trim_garbled.txt", "line 16: real part '-6.077071242e-O2' is not a number"),
    ("trim_complex_field.txt", "line 4: 3 fields, expected 4"),
    ("trim_bad_phase.txt", "line 24: phase 45 is not one of"),
    ("trim_bad_code.txt", "line 35: code 8 is outside 0 to 7"),
    ("trim_code_not_integer.txt", "line 5: code '0.5' is not an integer"),
])
def test_bad_file_is_refused(capsys, name, message):
    path = CASES / name
    with pytest.raises(MeasureError, match=message):
        trim.read_readings(path)
    status, out, err = run_main(path, capsys)
    assert status != 0
    assert out == ""
    assert name in err


def test_missing_file_is_refused(tmp_path, capsys):
    status, out, err = run_main(tmp_path / "absent.txt", capsys)
    assert status != 0 and out == ""
    assert "cannot read" in err


def test_command_line_exit_status():
    good = subprocess.run([sys.executable, "-m", "dayring.trim", str(CASES / "trim_good.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and good.stdout == "code = 3\n"
    bad = subprocess.run([sys.executable, "-m", "dayring.trim", str(CASES / "trim_repeat.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == ""
    assert "repeats" in bad.stderr
