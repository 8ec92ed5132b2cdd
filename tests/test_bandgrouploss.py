from pathlib import Path

import pytest

from dayring import bandgrouploss, bandloss
from dayring.bench import BAND_LOS
from dayring.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def made_up_losses(shift=0.0):
    return {band: {rf: 9.5 + 0.1 * band + abs(rf - BAND_LOS[band]) / 1e9 + shift
                   for rf in bandgrouploss.loss_tones(band)}
            for band in BAND_LOS}


def test_tones_of_each_band():
    assert bandgrouploss.loss_tones(1) == bandloss.TONES
    for band, lo in BAND_LOS.items():
        tones = bandgrouploss.loss_tones(band)
        assert len(tones) == 8
        assert lo not in tones
        assert [round((rf - lo) / 66e6) for rf in tones] == [-4, -3, -2, -1, 1, 2, 3, 4]
        assert [round(rf / 66e6) * 66e6 for rf in tones] == list(tones)
    assert bandgrouploss.loss_tones(1)[0] == 3.168e9
    assert bandgrouploss.loss_tones(3)[-1] == 4.752e9


def test_loss_file_round_trip(tmp_path):
    path = tmp_path / bandgrouploss.LOSS_FILE
    bandgrouploss.write_band_group_loss(path, 5, made_up_losses(), comments=["made up"])
    code, losses = bandgrouploss.read_band_group_loss(path)
    assert code == 5
    assert sorted(losses) == [1, 2, 3]
    for band in losses:
        assert losses[band] == pytest.approx(made_up_losses()[band])


def test_known_file():
    code, losses = bandgrouploss.read_band_group_loss(CASES / "band_group_loss_good.txt")
    assert code == 4
    assert losses[1][3.696e9] == pytest.approx(10.214)
    assert losses[2][3.696e9] == pytest.approx(10.305)
    assert losses[3][4.752e9] == pytest.approx(10.902)


@pytest.mark.parametrize("case, message", [
    ("band_group_loss_missing_tone.txt", "no loss for band #3 at 4.620 GHz"),
    ("band_group_loss_repeat.txt", "line 14: band #2 at 3.828e[+]?09 Hz appears twice"),
    ("band_group_loss_two_codes.txt", "2 codes, expected exactly one"),
    ("band_group_loss_other_band.txt", "line 27: band 4 is not one of 1, 2, 3"),
    ("band_group_loss_wrong_band.txt",
     "line 12: 3.234e[+]?09 Hz is not one of the eight band #2 tones off its LO"),
    ("band_group_loss_at_lo.txt", "line 16: 3.96e[+]?09 Hz is not one of the eight band #2 tones"),
    ("band_group_loss_garbled.txt", "line 24: conversion loss '1O.15' is not a number"),
    ("band_group_loss_three_fields.txt", "line 7: 3 fields, expected 4"),
    ("band_group_loss_nan.txt", "line 20: conversion loss 'nan' is not finite"),
    ("band_group_loss_empty.txt", "0 codes"),
])
def test_bad_loss_file_is_refused(case, message):
    with pytest.raises(MeasureError, match=message):
        bandgrouploss.read_band_group_loss(CASES / case)


def test_absent_loss_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        bandgrouploss.read_band_group_loss(tmp_path / bandgrouploss.LOSS_FILE)


def test_bench_runs_each_band_with_its_own_lo(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.08\n")
    calls = []

    def pick(runner, folder, tester, source):
        assert (tester.temp, tester.vdd) == (27.0, 1.2)
        return 6, None, 0.004

    def loss(runner, corner, code, rf, name, f_lo):
        assert (corner.temp, corner.vdd, code) == (85.0, 1.08, 6)
        calls.append((name, rf, f_lo))
        return made_up_losses()[next(band for band, lo in BAND_LOS.items() if lo == f_lo)][rf]

    monkeypatch.setattr(bandgrouploss, "band_group_pick", pick)
    monkeypatch.setattr(bandgrouploss, "loss_at", loss)
    bandgrouploss.band_group_loss_bench(tmp_path, header, "netlist.spice", 85.0, 1.08, "a test")

    assert len(calls) == 24
    assert len({name for name, _, _ in calls}) == 24
    assert all(abs(rf - lo) >= 66e6 - 1 and abs(rf - lo) <= 264e6 + 1 for _, rf, lo in calls)
    assert [lo for _, _, lo in calls[::8]] == [BAND_LOS[1], BAND_LOS[2], BAND_LOS[3]]
    code, losses = bandgrouploss.read_band_group_loss(tmp_path / bandgrouploss.LOSS_FILE)
    assert code == 6
    assert losses[3] == pytest.approx(made_up_losses()[3])
    printed = capsys.readouterr().out
    assert "code = 6\n" in printed
    assert "band2_loss_lower_264_db = 9.964" in printed
    assert "band3_loss_worst_db = 10.064" in printed
    assert "loss_worst_db = 10.064" in printed
    assert "reading_drift = 0.004" in printed


@pytest.mark.parametrize("rf, band, side, intermediate", [(3.696e9, 1, "upper", 264e6),
                                                          (3.696e9, 2, "lower", 264e6),
                                                          (4.026e9, 2, "upper", 66e6),
                                                          (4.422e9, 3, "lower", 66e6)])
def test_sideband_and_if_against_each_band_lo(rf, band, side, intermediate):
    assert bandloss.sideband(rf, BAND_LOS[band]) == side
    assert bandloss.if_frequency(rf, BAND_LOS[band]) == pytest.approx(intermediate)
    with pytest.raises(MeasureError, match="has no sideband"):
        bandloss.sideband(BAND_LOS[band], BAND_LOS[band])
