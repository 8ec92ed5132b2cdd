import math

import numpy as np
import pytest

from dayring import post
from dayring.bench import F_IF
from dayring.measure import MeasureError

from wavefiles import tone, write_waves
from test_post import figures

EMF = math.sqrt(8 * 100 * 1e-3 * 10 ** (-30 / 10))


def if_peak(loss_db):
    return math.sqrt(2 * 100 * 10 ** ((-30 - loss_db) / 10) * 1e-3)


def gate(time, lo, duty, delay, vdd):
    """Trapezoid pulses of 20 ps edges, rising at mid-supply at delay plus whole periods."""
    period = 1 / lo
    phase = (time - delay + 10e-12) % period - 10e-12
    return vdd * np.clip(np.minimum((phase + 10e-12) / 20e-12,
                                    (duty * period - phase) / 20e-12 + 0.5), 0, 1)


def iqrx_waves(path, lo=3.432e9, loss_i=10.0, loss_q=10.2, q_lag_deg=90.0, duties=None,
               gate_lead_deg=90.0, swings=None, supply_ma=-14.0, vdd=1.2, amp_delay=30e-12,
               buffer_delay=150e-12):
    time = np.arange(9.6e-9, 17.2e-9 + 0.5e-12, 0.5e-12)
    duties = duties or {"ip": 0.5, "in": 0.5, "qp": 0.5, "qn": 0.5}
    swings = swings or {"ip": 0.6, "qp": 0.6, "in": 0.6, "qn": 0.6}
    rf = lo + F_IF
    source = tone(time, EMF, rf)
    i_if = tone(time, if_peak(loss_i), F_IF, 0.4)
    q_if = tone(time, if_peak(loss_q), F_IF, 0.4 - math.radians(q_lag_deg))
    period = 1 / lo
    lead = gate_lead_deg / 360 * period
    columns = {
        "v(slp)": 0.447 * np.sin(2 * np.pi * lo * time),
        "v(srp)": source / 2, "v(srn)": -source / 2,
        "v(ifip)": i_if / 2, "v(ifin)": -i_if / 2,
        "v(ifqp)": q_if / 2, "v(ifqn)": -q_if / 2,
        "v(vdd)": np.full_like(time, vdd),
        "i(vdd)": np.full_like(time, supply_ma * 1e-3),
    }
    for name, shift in (("ip", 0.0), ("qp", -0.25), ("in", -0.5), ("qn", -0.75)):
        columns[f"v(xdut.amp_{name})"] = 0.6 + swings[name] * np.sin(
            2 * np.pi * lo * time + 2 * np.pi * -shift)
        columns[f"v(xdut.ppf_{name})"] = -0.12 * np.sin(
            2 * np.pi * lo * (time + amp_delay) + 2 * np.pi * -shift)
    # each gate's fundamental lies a quarter period after its rise, as the LO pin's sine does
    starts = {name: start + buffer_delay for name, start in
              {"ip": 0.0, "in": period / 2, "qp": -lead, "qn": period / 2 - lead}.items()}
    for path_name in ("i", "q"):
        for phase in ("p", "n"):
            name = path_name + phase
            columns[f"v(xdut.xiq.x{path_name}.lo{phase}_g)"] = gate(time, lo, duties[name],
                                                                     starts[name], vdd)
    write_waves(path / "iqrx.txt", time, columns)


def run(path, capsys):
    post.iqrx(path)
    return figures(capsys.readouterr().out)


@pytest.mark.parametrize("lo", [3.432e9, 3.96e9, 4.488e9])
def test_balanced_down_converter(tmp_path, capsys, lo):
    iqrx_waves(tmp_path, lo=lo)
    found = run(tmp_path, capsys)
    assert found["loss_i_db"] == pytest.approx(10.0, abs=0.01)
    assert found["loss_q_db"] == pytest.approx(10.2, abs=0.01)
    assert found["loss_worst_db"] == pytest.approx(10.2, abs=0.01)
    assert found["phase_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert found["gain_imbalance_db"] == pytest.approx(-0.2, abs=0.01)
    assert found["duty_worst_pct"] == pytest.approx(50.0, abs=0.1)
    assert found["gate_quad_error_deg"] == pytest.approx(0.0, abs=0.2)
    assert found["lo_pin_min_peak_v"] == pytest.approx(0.6, abs=0.01)
    assert found["power_mw"] == pytest.approx(16.8, abs=0.01)


def test_swapped_q_path_keeps_the_image(tmp_path, capsys):
    iqrx_waves(tmp_path, q_lag_deg=-90.0, gate_lead_deg=-90.0)
    found = run(tmp_path, capsys)
    assert found["irr_db"] < -30
    assert abs(found["gate_quad_error_deg"]) == pytest.approx(180.0, abs=0.5)


@pytest.mark.parametrize("lead, error", [(92.0, 2.0), (87.5, -2.5)])
def test_gate_quadrature_error_keeps_its_sign(tmp_path, capsys, lead, error):
    iqrx_waves(tmp_path, gate_lead_deg=lead)
    assert run(tmp_path, capsys)["gate_quad_error_deg"] == pytest.approx(error, abs=0.2)


@pytest.mark.parametrize("name, duty", [("ip", 0.455), ("in", 0.535), ("qp", 0.47),
                                        ("qn", 0.56)])
def test_worst_duty_of_any_gate(tmp_path, capsys, name, duty):
    duties = {"ip": 0.5, "in": 0.5, "qp": 0.5, "qn": 0.5, name: duty}
    iqrx_waves(tmp_path, duties=duties)
    found = run(tmp_path, capsys)
    assert found["duty_worst_pct"] == pytest.approx(100 * duty, abs=0.1)
    assert found[f"duty_{name}_pct"] == pytest.approx(100 * duty, abs=0.1)


def test_weakest_lo_pin(tmp_path, capsys):
    iqrx_waves(tmp_path, swings={"ip": 0.6, "qp": 0.6, "in": 0.41, "qn": 0.6})
    assert run(tmp_path, capsys)["lo_pin_min_peak_v"] == pytest.approx(0.41, abs=0.005)


def set_gate(path, column_name, level_at):
    """Rewrites one gate's column with the level that level_at gives for each time."""
    text = (path / "iqrx.txt").read_text().splitlines()
    column = text[0].split().index(column_name)
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = level_at(float(row[0]))
    (path / "iqrx.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]))


@pytest.mark.parametrize("level, duty", [("0.0", 0.0), ("1.2", 100.0)])
def test_stopped_gate_reads_its_duty(tmp_path, capsys, level, duty):
    iqrx_waves(tmp_path)
    set_gate(tmp_path, "v(xdut.xiq.xq.lon_g)", lambda time: level)
    found = run(tmp_path, capsys)
    assert found["duty_qn_pct"] == duty
    assert found["duty_worst_pct"] == duty
    assert found["gates_stopped"] == 1
    assert found["irr_db"] == pytest.approx(38.78, abs=0.05)
    assert "gate_quad_error_deg" not in found
    assert "buffer_delay_qn_ps" not in found
    assert found["buffer_delay_ip_ps"] == pytest.approx(150.0, abs=1.0)


def test_gate_with_one_edge_fails(tmp_path):
    iqrx_waves(tmp_path)
    set_gate(tmp_path, "v(xdut.xiq.xq.lon_g)", lambda time: "1.2" if time < 13e-9 else "0.0")
    with pytest.raises(MeasureError, match="gate qn"):
        post.iqrx(tmp_path)


def test_missing_amplifier_column_fails(tmp_path, monkeypatch, capsys):
    iqrx_waves(tmp_path)
    text = (tmp_path / "iqrx.txt").read_text().replace("v(xdut.amp_qn)", "v(xdut.amp)")
    (tmp_path / "iqrx.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "iqrx"]) == 1
    assert "amp_qn" in capsys.readouterr().err


def test_lo_off_the_band_group_fails(tmp_path):
    iqrx_waves(tmp_path, lo=4.224e9)
    with pytest.raises(MeasureError, match="no LO of band group 1"):
        post.iqrx(tmp_path)


def test_flat_extraction_names(tmp_path, capsys):
    iqrx_waves(tmp_path, duties={"ip": 0.5, "in": 0.52, "qp": 0.5, "qn": 0.5})
    text = (tmp_path / "iqrx.txt").read_text()
    for path in ("i", "q"):
        for phase in ("p", "n"):
            text = text.replace(f"v(xdut.xiq.x{path}.lo{phase}_g)", f"v(xdut.xiq_x{path}_lo{phase}_g)")
    (tmp_path / "iqrx.txt").write_text(text)
    assert run(tmp_path, capsys)["duty_in_pct"] == pytest.approx(52.0, abs=0.1)


def test_delays_through_amplifier_and_buffer(tmp_path, capsys):
    iqrx_waves(tmp_path, lo=4.488e9, amp_delay=35e-12, buffer_delay=140e-12)
    found = run(tmp_path, capsys)
    for name in ("ip", "qp", "in", "qn"):
        assert found[f"amp_delay_{name}_ps"] == pytest.approx(35.0, abs=0.5)
        assert found[f"buffer_delay_{name}_ps"] == pytest.approx(140.0, abs=1.0)
    assert found["ppf_quad_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert found["pin_quad_error_deg"] == pytest.approx(0.0, abs=0.05)
