from pathlib import Path

import pytest

from dayring import records
from dayring.bench import TRIM_CODES
from dayring.measure import MeasureError
from dayring.trimrecord import BAND_TONES

CASES = Path(__file__).parent / "cases"
HEADER = "corner,code,picked,frequency_ghz,s11_db"


def band_rows(corner, picked, worst_by_code, worst_tone=-1):
    """Rows of one corner: S11 of -25 dB everywhere but the band-worst at one tone of each code."""
    rows = []
    for code in TRIM_CODES:
        for index, tone in enumerate(BAND_TONES):
            value = worst_by_code[code] if index == worst_tone % len(BAND_TONES) else -25.0
            rows.append(f"{corner},{code},{int(code == picked)},{tone / 1e9:.3f},{value}")
    return rows


def s11_text(rows):
    return "\n".join(["# made up for the tests", HEADER, *rows]) + "\n"


WORST = {0: -14.0, 1: -15.5, 2: -17.0, 3: -18.5, 4: -19.0, 5: -20.5, 6: -21.0, 7: -16.0}


# band S11

def test_trim_summary_before_and_after():
    text = s11_text(band_rows("typ", 4, WORST) + band_rows("slow_hot", 6, WORST, worst_tone=0))
    record = records.parse_s11_band(text)
    assert sorted(record) == ["slow_hot", "typ"]
    summary = records.trim_summary(record)
    assert summary["typ"] == (4, -19.0, -19.0)
    assert summary["slow_hot"] == (6, -19.0, -21.0)
    picked, band = record["slow_hot"]
    assert band[6][BAND_TONES[0]] == -21.0
    assert band[6][BAND_TONES[-1]] == -25.0


@pytest.mark.parametrize("worst_tone", [0, -1])
def test_band_worst_is_the_highest_in_either_order(worst_tone):
    rows = band_rows("typ", 2, WORST, worst_tone=worst_tone)
    summary = records.trim_summary(records.parse_s11_band(s11_text(rows)))
    assert summary["typ"] == (2, -19.0, -17.0)


def test_rows_in_any_order():
    rows = band_rows("fast_cold", 2, WORST)
    forward = records.parse_s11_band(s11_text(rows))
    backward = records.parse_s11_band(s11_text(rows[::-1]))
    assert forward == backward


def test_missing_code_fails():
    rows = [row for row in band_rows("typ", 4, WORST) if not row.startswith("typ,5,")]
    with pytest.raises(MeasureError, match="typ: code 5 has no S11 at 3.168, 3.234"):
        records.parse_s11_band(s11_text(rows))


def test_missing_tone_fails():
    rows = [row for row in band_rows("typ", 4, WORST) if not row.startswith("typ,3,0,3.696")]
    with pytest.raises(MeasureError, match="code 3 has no S11 at 3.696 GHz"):
        records.parse_s11_band(s11_text(rows))


def test_repeated_row_fails():
    rows = band_rows("typ", 4, WORST)
    rows.append(rows[10])
    with pytest.raises(MeasureError, match="typ code 1 at 3.234 GHz repeats line 13"):
        records.parse_s11_band(s11_text(rows))


def test_two_picked_codes_fail():
    rows = [row.replace("typ,6,0,", "typ,6,1,") for row in band_rows("typ", 4, WORST)]
    with pytest.raises(MeasureError, match="typ has 2 picked codes \\(4, 6\\)"):
        records.parse_s11_band(s11_text(rows))


def test_no_picked_code_fails():
    rows = [row.replace("typ,4,1,", "typ,4,0,") for row in band_rows("typ", 4, WORST)]
    with pytest.raises(MeasureError, match="typ has 0 picked codes \\(none\\)"):
        records.parse_s11_band(s11_text(rows))


def test_code_picked_on_some_tones_only_fails():
    rows = band_rows("typ", 4, WORST)
    rows[4 * 9 + 2] = rows[4 * 9 + 2].replace("typ,4,1,", "typ,4,0,")
    with pytest.raises(MeasureError, match="typ code 4 is picked on line .* and not on line 41"):
        records.parse_s11_band(s11_text(rows))


@pytest.mark.parametrize("case, message", [
    ("records_s11_header.csv", "columns are corner,code,picked,s11_db,frequency_ghz"),
    ("records_s11_garbled.csv", "line 3: s11_db '-1 4.2' is not a number"),
    ("records_s11_nan.csv", "line 2: s11_db 'nan' is not finite"),
    ("records_s11_bad_corner.csv", "corner 'typical' is not one of"),
    ("records_s11_off_grid.csv", "3.2 GHz is not one of the nine band tones"),
    ("records_s11_picked.csv", "picked 'yes' is neither 0 nor 1"),
    ("records_s11_short_row.csv", "line 2: 4 fields, expected 5"),
    ("records_s11_late_comment.csv", "line 4: comment after the header"),
    ("records_empty.csv", "no header"),
    ("records_comments_only.csv", "no header"),
    ("records_header_only.csv", "no data rows"),
])
def test_garbled_s11_record_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        records.read_s11_band(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        records.read_s11_band(tmp_path / "s11_band.csv")


def test_other_record_is_refused():
    with pytest.raises(MeasureError, match="expected corner,code,picked,frequency_ghz,s11_db"):
        records.read_s11_band(CASES / "records_compression_good.csv")


# band loss

def test_band_loss_curves():
    curves = records.read_band_loss(CASES / "records_band_loss_good.csv")
    assert sorted(curves) == [("slow_hot", 6), ("typ", 4)]
    typ = curves["typ", 4]
    assert [point[0] for point in typ] == [3.168, 3.300, 3.564, 3.696]
    assert typ[0] == (3.168, 264.0, "lower", 12.5)
    assert max(point[3] for point in curves["slow_hot", 6]) == 11.0


@pytest.mark.parametrize("case, message", [
    ("records_band_loss_sideband.csv", "RF 3.3 GHz lies in the lower sideband, not the upper"),
    ("records_band_loss_if.csv", "IF 9.8 MHz does not match RF 3.564 GHz"),
    ("records_band_loss_one_point.csv", "typ code 4 has 1 point"),
    ("records_s11_nan.csv", "expected corner,code,sideband,rf_ghz,if_mhz,conversion_loss_db"),
    ("records_empty.csv", "no header"),
])
def test_garbled_band_loss_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        records.read_band_loss(CASES / case)


def test_repeated_band_loss_point_fails(tmp_path):
    text = (CASES / "records_band_loss_good.csv").read_text() + "typ,4,upper,3.5640,132,9.9\n"
    with pytest.raises(MeasureError, match="typ code 4 at 3.564 GHz repeats line 4"):
        records.parse_band_loss(text)


# band-group loss

def test_band_group_loss_curves():
    curves = records.read_band_group_loss(CASES / "records_band_group_loss_good.csv")
    assert sorted(curves) == [("slow_hot", 6), ("typ", 4)]
    typ = curves["typ", 4]
    assert sorted(typ) == [1, 2, 3]
    assert [point[0] for point in typ[2]] == [3.696, 3.762, 3.828, 3.894,
                                               4.026, 4.092, 4.158, 4.224]
    assert typ[2][0] == (3.696, 264.0, "lower", 10.36)
    assert typ[1][-1] == (3.696, 264.0, "upper", 10.26)
    assert max(point[3] for point in typ[3]) == 12.5


@pytest.mark.parametrize("case, message", [
    ("records_band_group_loss_lo.csv", "line 12: LO 3.432 GHz is not the LO of band #2"),
    ("records_band_group_loss_sideband.csv",
     "line 20: RF 4.224 GHz lies in the lower sideband, not the upper"),
    ("records_band_group_loss_no_band.csv", "slow_hot code 6 has no band #2"),
    ("records_band_group_loss_two_codes.csv",
     "line 30: slow_hot at code 5, line 28 at code 6"),
    ("records_band_group_loss_band.csv", "line 12: band 4 is not one of 1, 2, 3"),
    ("records_band_group_loss_one_point.csv", "typ band #1 has 1 point"),
    ("records_band_loss_good.csv", "expected corner,code,band,lo_ghz,sideband"),
    ("records_empty.csv", "no header"),
])
def test_garbled_band_group_loss_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        records.read_band_group_loss(CASES / case)


def test_repeated_band_group_loss_point_fails():
    text = ((CASES / "records_band_group_loss_good.csv").read_text()
            + "typ,4,2,3.960,upper,4.0920,132,9.9\n")
    with pytest.raises(MeasureError, match="typ band #2 at 4.092 GHz repeats line 17"):
        records.parse_band_group_loss(text)


def test_band_edge_tone_in_two_bands_is_no_repeat():
    curves = records.read_band_group_loss(CASES / "records_band_group_loss_good.csv")
    edge = [(band, point) for band, points in curves["slow_hot", 6].items()
            for point in points if point[0] == 4.224]
    assert [(band, point[2]) for band, point in edge] == [(2, "upper"), (3, "lower")]


# compression

def test_compression_point_known_answer():
    curves = records.read_compression(CASES / "records_compression_good.csv")
    levels, gains = curves["slow_cold", 0]
    assert levels[-3:] == [3.0, 6.0, 9.0]
    assert gains[-3:] == [-10.5, -11.5, -13.0]
    assert records.compression_point(levels, gains) == pytest.approx(4.5, abs=1e-9)


def test_compression_point_from_the_reference_step():
    levels = [-40.0, -30.0, -20.0, -10.0, 0.0]
    gains = [-12.0, -10.0, -10.0, -10.5, -11.5]
    assert records.compression_point(levels, gains) == pytest.approx(-5.0)


@pytest.mark.parametrize("case, message", [
    ("records_compression_swapped.csv", "output -10 dBm is not input plus gain \\(-70 dBm\\)"),
    ("records_band_loss_good.csv", "expected corner,code,input_dbm,gain_db,output_dbm"),
    ("records_empty.csv", "no header"),
])
def test_garbled_compression_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        records.read_compression(CASES / case)


def test_compression_without_reference_step_fails():
    levels, gains = records.read_compression(CASES / "records_compression_no_reference.csv")[
        "slow_cold", 0]
    with pytest.raises(MeasureError, match="no step at -30 dBm"):
        records.compression_point(levels, gains)
