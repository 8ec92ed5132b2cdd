import math

import numpy as np
import pytest

from dayring import post
from dayring.bench import F_IF, F_RF, IF_PERIOD
from dayring.iq import balance, image_rejection_db, wrap_deg
from dayring.measure import MeasureError

from wavefiles import tone, write_waves
from test_post import figures


def lagging(amplitude, lag_deg, reference=0.3):
    """Phasor of a tone that lags a reference phase (radians) by lag_deg."""
    return amplitude * np.exp(1j * (reference - math.radians(lag_deg)))


# balance

def test_balanced_pair_reads_no_error():
    gain, phase_error = balance(lagging(0.02, 0), lagging(0.02, 90))
    assert gain == pytest.approx(1.0)
    assert phase_error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("lag, error", [(92.0, 2.0), (88.0, -2.0)])
def test_phase_error_keeps_its_sign(lag, error):
    _, phase_error = balance(lagging(0.02, 0), lagging(0.02, lag))
    assert phase_error == pytest.approx(error, abs=1e-9)


def test_q_leading_reads_half_a_turn_off():
    gain, phase_error = balance(lagging(0.02, 0), lagging(0.02, -89))
    assert phase_error == pytest.approx(-179.0, abs=1e-9)
    # the same 1 degree as a pair in the right order, with the sign of the figure turned
    assert image_rejection_db(gain, phase_error) == pytest.approx(-image_rejection_db(gain, 1.0))


@pytest.mark.parametrize("q_amplitude, ratio", [(0.04, 2.0), (0.01, 0.5)])
def test_gain_ratio_in_both_orders(q_amplitude, ratio):
    gain, _ = balance(lagging(0.02, 0), lagging(q_amplitude, 90))
    assert gain == pytest.approx(ratio)


def test_wrap_folds_into_half_open_range():
    assert wrap_deg(190.0) == pytest.approx(-170.0)
    assert wrap_deg(-180.0) == pytest.approx(-180.0)
    assert wrap_deg(180.0) == pytest.approx(-180.0)


@pytest.mark.parametrize("i_tone, q_tone", [
    (0, lagging(0.02, 90)),
    (lagging(0.02, 0), complex("nan")),
    ("garbled", lagging(0.02, 90)),
    (lagging(0.02, 0), None),
])
def test_missing_or_garbled_tone_fails(i_tone, q_tone):
    with pytest.raises(MeasureError):
        balance(i_tone, q_tone)


# image rejection

def test_three_degrees_alone_gives_the_planned_figure():
    # 3 degrees with no gain error leaves 31.6 dB, which is cot(1.5 deg) squared
    assert image_rejection_db(1.0, 3.0) == pytest.approx(31.63, abs=0.01)


def test_gain_error_alone():
    # g = 1.1 with no phase error: ((1 + g) / (1 - g))^2 = 21^2
    assert image_rejection_db(1.1, 0.0) == pytest.approx(26.444, abs=0.001)


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_factor_of_two_in_either_path(gain):
    # ((1 + 2) / (1 - 2))^2 = 9, the same for g and 1/g
    assert image_rejection_db(gain, 0.0) == pytest.approx(9.542, abs=0.001)


def test_phase_error_sign_does_not_matter():
    assert image_rejection_db(1.05, 2.5) == pytest.approx(image_rejection_db(1.05, -2.5))


@pytest.mark.parametrize("gain, phase_error", [
    (0.0, 1.0), (-1.0, 1.0), (float("nan"), 1.0), (1.0, float("inf")), (1.0, 0.0), (1.0, 180.0),
])
def test_impossible_balance_fails(gain, phase_error):
    with pytest.raises(MeasureError):
        image_rejection_db(gain, phase_error)


# testbench figures

def iq_waves(path, name, loss_db, gain, lag_deg, node=None):
    time = np.arange(9.6e-9, 9.6e-9 + IF_PERIOD + 1e-12, 1e-12)
    emf = math.sqrt(8 * 100 * 1e-3 * 10 ** (-30 / 10))
    output = math.sqrt(2 * 100 * 10 ** ((-30 - loss_db) / 10) * 1e-3)
    source = tone(time, emf, F_RF)
    i_output = tone(time, output, F_IF, 0.7)
    q_output = tone(time, output * gain, F_IF, 0.7 - math.radians(lag_deg))
    columns = {
        "v(srp)": source / 2, "v(srn)": -source / 2,
        "v(ifip)": i_output / 2, "v(ifin)": -i_output / 2,
        "v(ifqp)": q_output / 2, "v(ifqn)": -q_output / 2,
    }
    if node is not None:
        port = tone(time, emf * node, F_RF)
        columns.update({"v(rfip)": port / 2, "v(rfin)": -port / 2})
    write_waves(path / name, time, columns)


def test_iq_figures(tmp_path, capsys):
    iq_waves(tmp_path, "iq.txt", 10.0, 10 ** (0.2 / 20), 91.5)
    post.iq(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["gain_imbalance_db"] == pytest.approx(0.2, abs=1e-3)
    assert found["phase_error_deg"] == pytest.approx(1.5, abs=1e-3)
    assert found["irr_db"] == pytest.approx(image_rejection_db(10 ** (0.2 / 20), 1.5), abs=1e-3)
    assert found["loss_i_db"] == pytest.approx(10.0, abs=1e-3)
    assert found["loss_q_db"] == pytest.approx(9.8, abs=1e-3)


def test_iq_swapped_q_path(tmp_path, capsys):
    iq_waves(tmp_path, "iq.txt", 10.0, 1.0, -89.0)
    post.iq(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["phase_error_deg"] == pytest.approx(-179.0, abs=1e-3)
    # 20 log10(tan 0.5 deg)
    assert found["irr_db"] == pytest.approx(-41.18, abs=0.01)


def test_shared_node_reflection(tmp_path, capsys):
    # A node at one third of the EMF is 50 ohm on a 100 ohm source, Gamma = -1/3
    iq_waves(tmp_path, "iq_shared.txt", 13.0, 1.0, 90.5, node=1 / 3)
    post.iq_shared(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["s11_node_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-3)
    assert found["loss_q_db"] == pytest.approx(13.0, abs=1e-3)


def test_iq_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "iq"]) == 1


def test_iq_missing_column_fails(tmp_path, monkeypatch):
    time = np.arange(0, 8e-9, 1e-12)
    write_waves(tmp_path / "iq.txt", time, {"v(srp)": time, "v(srn)": time, "v(ifip)": time})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "iq"]) == 1


def test_iq_dead_q_path_fails(tmp_path, monkeypatch):
    iq_waves(tmp_path, "iq.txt", 10.0, 0.0, 90.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "iq"]) == 1
