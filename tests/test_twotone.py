import math

import numpy as np
import pytest

from dayring import twotone
from dayring.bench import F_LO
from dayring.measure import MeasureError, coherent
from dayring.trimbench import emf_peak
from dayring.waves import Waves

from wavefiles import tone


def if_peak(dbm):
    return math.sqrt(2 * 100 * 1e-3 * 10 ** (dbm / 10))


def two_tone_waves(level, fundamental, im3_low, im3_high, second_level=None):
    """Two tones at the source and their IF lines, over the bench's window at 2 ps."""
    start, stop = twotone.window()
    time = np.arange(start - 1e-9, stop + 1e-9, 2e-12)
    first, second = twotone.TONES
    emf = (tone(time, emf_peak(level), first)
           + tone(time, emf_peak(level if second_level is None else second_level), second, 0.7))
    low_if, high_if, low_im3, high_im3 = twotone.if_lines()
    output = (tone(time, if_peak(fundamental), low_if, 0.2)
              + tone(time, if_peak(fundamental - 0.3), high_if)
              + tone(time, if_peak(im3_low), low_im3, 1.1)
              + tone(time, if_peak(im3_high), high_im3, 2.3))
    names = ["time", "v(srp)", "v(srn)", "v(ifp)", "v(ifn)"]
    return Waves("two_tone.txt", names, time,
                 [time, emf / 2, -emf / 2, output / 2, -output / 2])


def test_if_lines_of_the_record_tones():
    lines = twotone.if_lines()
    assert [value / 1e6 for value in lines] == pytest.approx([132.0, 136.125, 127.875, 140.25])


def test_window_is_coherent_for_every_line():
    start, stop = twotone.window()
    assert stop - start == pytest.approx(242.4242e-9, rel=1e-6)
    assert coherent(list(twotone.TONES) + [F_LO] + list(twotone.if_lines()), start, stop)


def test_iip3_known_answer():
    assert twotone.iip3_dbm(-20.0, -30.0, -100.0) == pytest.approx(15.0)
    assert twotone.iip3_dbm(-10.0, -20.0, -70.0) == pytest.approx(15.0)


@pytest.mark.parametrize("arguments", [(-20.0, -100.0, -30.0), (-20.0, -30.0, math.nan),
                                       (None, -30.0, -100.0)])
def test_iip3_refuses_swapped_or_missing_values(arguments):
    with pytest.raises(MeasureError):
        twotone.iip3_dbm(*arguments)


@pytest.mark.parametrize("low, high", [(-95.0, -100.0), (-100.0, -95.0)])
def test_figures_take_the_higher_im3_line(low, high):
    figures = twotone.two_tone_figures(two_tone_waves(-20.0, -30.0, low, high), *twotone.window())
    assert figures["tone_dbm"] == pytest.approx(-20.0, abs=5e-3)
    assert figures["fundamental_out_dbm"] == pytest.approx(-30.0, abs=5e-3)
    assert figures["gain_db"] == pytest.approx(-10.0, abs=5e-3)
    assert figures["im3_low_out_dbm"] == pytest.approx(low, abs=0.01)
    assert figures["im3_high_out_dbm"] == pytest.approx(high, abs=0.01)
    assert figures["im3_out_dbm"] == pytest.approx(-95.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(12.5, abs=0.01)


def test_figures_refuse_unequal_tones():
    with pytest.raises(MeasureError, match="not equal"):
        twotone.two_tone_figures(two_tone_waves(-20.0, -30.0, -95.0, -95.0, second_level=-14.0),
                                 *twotone.window())


def test_level_comes_from_the_sweep(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TONE_DBM", "-10.0")
    assert twotone.requested_level() == -10.0


@pytest.mark.parametrize("value", [None, "loud", "nan"])
def test_missing_or_garbled_level_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_TONE_DBM", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TONE_DBM", value)
    with pytest.raises(MeasureError):
        twotone.requested_level()
