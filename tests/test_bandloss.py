import pytest

from dayring import bandloss
from dayring.bench import F_LO
from dayring.measure import MeasureError
from dayring.trimbench import loss_at

LOSSES = {3.168e9: 10.9, 3.234e9: 10.4, 3.300e9: 10.1, 3.366e9: 9.9,
          3.498e9: 9.8, 3.564e9: 9.9, 3.630e9: 10.2, 3.696e9: 10.7}


def test_tones_leave_out_the_lo():
    assert len(bandloss.TONES) == 8
    assert F_LO not in bandloss.TONES
    assert [bandloss.sideband(rf) for rf in bandloss.TONES] == ["lower"] * 4 + ["upper"] * 4


@pytest.mark.parametrize("rf, side, intermediate", [(3.168e9, "lower", 264e6),
                                                    (3.366e9, "lower", 66e6),
                                                    (3.498e9, "upper", 66e6),
                                                    (3.696e9, "upper", 264e6)])
def test_sideband_and_if(rf, side, intermediate):
    assert bandloss.sideband(rf) == side
    assert bandloss.if_frequency(rf) == pytest.approx(intermediate)


def test_lo_frequency_has_no_sideband():
    with pytest.raises(MeasureError):
        bandloss.sideband(F_LO)
    with pytest.raises(MeasureError, match="DC"):
        loss_at(None, None, 4, F_LO)


def test_loss_file_round_trip(tmp_path):
    path = tmp_path / "band_loss.txt"
    bandloss.write_band_loss(path, 6, LOSSES, comments=["made up"])
    code, losses = bandloss.read_band_loss(path)
    assert code == 6
    assert losses == pytest.approx(LOSSES)


def lines(code=4, losses=LOSSES):
    return [f"{code} {rf:.6e} {loss:.3f}" for rf, loss in losses.items()]


@pytest.mark.parametrize("rows, message", [
    (lines()[:-1], "no loss at 3.696"),
    (lines() + lines()[:1], "twice"),
    (lines()[:-1] + lines(code=5)[-1:], "2 codes"),
    (lines()[:-1] + ["4 3.696e9 lossy"], "not a number|conversion loss"),
    (lines()[:-1] + ["4 3.432e9 9.0"], "not one of the eight"),
    ([], "0 codes"),
])
def test_bad_loss_file_is_refused(rows, message):
    with pytest.raises(MeasureError, match=message):
        bandloss.parse_band_loss("\n".join(rows))


def test_absent_loss_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        bandloss.read_band_loss(tmp_path / "band_loss.txt")
