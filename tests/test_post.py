import math

import numpy as np
import pytest

from dayring import post
from dayring.bench import F_EDGE, F_IF, F_LO, F_RF
from dayring.measure import MeasureError

from wavefiles import write_waves, tone


def figures(text):
    found = {}
    for row in text.splitlines():
        if " = " in row:
            name, value = row.split(" = ")
            found[name.strip()] = float(value)
    return found


# mixer

def mixer_waves(path, loss_db, edge_loss_db, sum_ratio):
    time = np.arange(9.6e-9, 25e-9 + 1e-12, 1e-12)
    emf = math.sqrt(8 * 100 * 1e-3 * 10 ** (-30 / 10))
    delivered = 10 ** ((-30 - loss_db) / 10) * 1e-3
    edge_delivered = 10 ** ((-30 - edge_loss_db) / 10) * 1e-3
    output = math.sqrt(2 * 100 * delivered)
    edge_output = math.sqrt(2 * 100 * edge_delivered)
    source = tone(time, emf, F_RF) + tone(time, emf, F_EDGE)
    intermediate = (tone(time, output, F_IF, 0.4) + tone(time, edge_output, F_EDGE - F_LO)
                    + tone(time, output * sum_ratio, F_RF + F_LO))
    write_waves(path / "mixer.txt", time, {
        "v(srp)": source / 2, "v(srn)": -source / 2,
        "v(ifp)": intermediate / 2, "v(ifn)": -intermediate / 2,
    })


def test_mixer_figures(tmp_path, capsys):
    mixer_waves(tmp_path, 10.0, 10.7, 0.1)
    post.mixer(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["conversion_loss_db"] == pytest.approx(10.0, abs=0.01)
    assert found["if_rolloff_db"] == pytest.approx(0.7, abs=0.01)
    assert found["sum_rejection_db"] == pytest.approx(20.0, abs=0.01)


def test_mixer_roll_off_keeps_its_sign(tmp_path, capsys):
    mixer_waves(tmp_path, 11.0, 10.5, 0.5)
    post.mixer(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["conversion_loss_db"] == pytest.approx(11.0, abs=0.01)
    assert found["if_rolloff_db"] == pytest.approx(-0.5, abs=0.01)
    assert found["sum_rejection_db"] == pytest.approx(6.02, abs=0.01)


def test_mixer_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "mixer"]) == 1
    assert "mixer.txt" in capsys.readouterr().err


def test_mixer_without_if_column_fails(tmp_path):
    time = np.arange(0, 25e-9, 1e-12)
    write_waves(tmp_path / "mixer.txt", time, {"v(srp)": time, "v(srn)": time})
    with pytest.raises(MeasureError, match="v\\(ifp\\)"):
        post.mixer(tmp_path)


# compression

def test_plateaus_found_in_order():
    time = np.linspace(0, 30e-9, 3001)
    values = np.where(time < 10e-9, -30.0, np.where(time < 10.1e-9, -25.0, -20.0))
    values[(time > 20e-9) & (time < 20.2e-9)] = 0.0
    found = post.plateaus(time, values, 5e-9)
    assert len(found) == 3
    assert found[0][0] == 0
    assert found[1][1] == pytest.approx(20e-9, abs=1e-11)
    assert found[2][1] == pytest.approx(30e-9)


def compression_waves(path, gains_db, steps_dbm):
    step = 9.0758e-9
    time = np.arange(0, step * len(steps_dbm), 1e-12)
    power = np.empty_like(time)
    source = np.empty_like(time)
    intermediate = np.empty_like(time)
    for index, (level, gain) in enumerate(zip(steps_dbm, gains_db)):
        inside = (time >= index * step) & (time < (index + 1) * step)
        emf = math.sqrt(8 * 100 * 1e-3 * 10 ** (level / 10))
        output = math.sqrt(2 * 100 * 1e-3 * 10 ** ((level + gain) / 10))
        power[inside] = level
        source[inside] = tone(time[inside], emf, F_RF)
        intermediate[inside] = tone(time[inside], output, F_IF)
    write_waves(path / "compression.txt", time, {
        "v(pdbm)": power, "v(srp)": source / 2, "v(srn)": -source / 2,
        "v(ifp)": intermediate / 2, "v(ifn)": -intermediate / 2,
    })


def test_compression_interpolates_the_crossing(tmp_path, capsys):
    steps = [-30, -20, -10, -5, 0, 5]
    gains = [-10.0, -10.0, -10.1, -10.5, -11.5, -13.0]
    compression_waves(tmp_path, gains, steps)
    post.compression(tmp_path)
    assert figures(capsys.readouterr().out)["p1db_dbm"] == pytest.approx(-2.5, abs=0.02)


def test_compression_that_never_compresses_fails(tmp_path):
    steps = [-30, -20, -10, -5]
    compression_waves(tmp_path, [-10.0] * 4, steps)
    with pytest.raises(MeasureError, match="never fell"):
        post.compression(tmp_path)


# leakage

def leakage_waves(path, positive, negative):
    time = np.arange(2.8e-9, 8e-9 + 1e-12, 1e-12)
    write_waves(path / "leakage.txt", time, {
        "v(rfp)": tone(time, positive, F_LO),
        "v(rfn)": tone(time, negative, F_LO, 0.3),
        "v(ifp)": np.full_like(time, 0.002),
        "v(ifn)": np.full_like(time, 0.0015),
    })


@pytest.mark.parametrize("positive, negative", [(0.01, 0.0), (0.0, 0.01)])
def test_leakage_counts_either_half(tmp_path, capsys, positive, negative):
    leakage_waves(tmp_path, positive, negative)
    post.leakage(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["lo_at_rf_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert found["if_dc_offset_mv"] == pytest.approx(0.5, abs=1e-4)


def test_leakage_counts_common_mode(tmp_path, capsys):
    leakage_waves(tmp_path, 0.01, 0.01)
    post.leakage(tmp_path)
    assert figures(capsys.readouterr().out)["lo_at_rf_dbm"] == pytest.approx(-26.99, abs=0.01)


# start-up

PERIOD = 1 / F_LO


def gate(time, duty_before, duty_after, switch_at, vdd, rise=40e-12, fall=30e-12):
    """Trapezoid gate wave, mid-supply at phase 0 (rising) and at the duty (falling)."""
    duty = np.where(time < switch_at, duty_before, duty_after)
    phase = (time + rise / 2) % PERIOD - rise / 2
    up = (phase + rise / 2) / rise
    down = (duty * PERIOD - phase) / fall + 0.5
    return vdd * np.clip(np.minimum(up, down), 0, 1)


def startup_waves(path, duty_before, switch_at, vdd=1.2, enable_at=5e-9, disable_at=55e-9,
                  rise=40e-12, fall=30e-12, glitch=0.0, both_high=0.0, falls=True):
    time = np.arange(0, 60e-9, 0.5e-12)
    enable = np.clip((time - enable_at) / 50e-12, 0, 1) * vdd
    if falls:
        enable = enable * np.clip((disable_at + 50e-12 - time) / 50e-12, 0, 1)
    running = (time > enable_at + 1e-9) & (time < disable_at)
    shift = 0.5 * PERIOD
    positive = np.where(running, gate(time, duty_before, 0.5, switch_at, vdd, rise, fall), 0.0)
    negative = np.where(running, gate(time + shift, duty_before, 0.5, switch_at, vdd, rise, fall),
                        0.0)

    # A 0.5 mV rest level, a common bump after EN rises, both high after EN falls
    rest = np.where(time < enable_at, 0.5e-3, 0.0)
    bump = glitch * np.clip(1 - np.abs(time - enable_at - 0.5e-9) / 0.1e-9, 0, 1)
    together = both_high * vdd * np.clip(
        np.minimum((time - disable_at - 0.1e-9) / 20e-12, (disable_at + 0.4e-9 - time) / 20e-12), 0, 1)
    write_waves(path / "startup.txt", time, {
        "v(en)": enable,
        "v(xdut.lop_g)": positive + rest + bump + together,
        "v(xdut.lon_g)": negative + bump + together,
    })


def test_startup_figures(tmp_path, capsys):
    startup_waves(tmp_path, 0.3, 20e-9, glitch=0.2, both_high=1.0)
    post.startup(tmp_path, 1.2)
    found = figures(capsys.readouterr().out)
    assert found["gate_off_mv"] == pytest.approx(0.5, abs=1e-3)
    assert found["enable_glitch_mv"] == pytest.approx(200, abs=1)
    assert found["overlap_ps"] == pytest.approx(280, abs=2)
    # EN crosses 0.6 V at 55.025 ns and the gates fall below 0.12 V at 55.398 ns
    assert found["disable_ns"] == pytest.approx(0.373, abs=0.002)
    assert 14.7 < found["settle_ns"] < 15.4
    assert found["lop_duty_pct"] == pytest.approx(50, abs=0.05)
    assert found["lon_duty_pct"] == pytest.approx(50, abs=0.05)
    assert found["rise_ps"] == pytest.approx(32, abs=0.1)
    assert found["fall_ps"] == pytest.approx(24, abs=0.1)


def test_startup_edges_keep_their_names(tmp_path, capsys):
    startup_waves(tmp_path, 0.3, 20e-9, rise=25e-12, fall=50e-12)
    post.startup(tmp_path, 1.2)
    found = figures(capsys.readouterr().out)
    assert found["rise_ps"] == pytest.approx(20, abs=0.1)
    assert found["fall_ps"] == pytest.approx(40, abs=0.1)
    assert found["enable_glitch_mv"] < 1
    assert found["overlap_ps"] < 1


def test_startup_duty_of_each_gate(tmp_path, capsys):
    startup_waves(tmp_path, 0.5, 0.0)
    waves = post.read_wrdata(tmp_path / "startup.txt")
    time = waves.time
    lon = waves["v(xdut.lon_g)"]
    wider = gate(time + 0.5 * PERIOD, 0.52, 0.52, 0.0, 1.2)
    write_waves(tmp_path / "startup.txt", time, {
        "v(en)": waves["v(en)"], "v(xdut.lop_g)": waves["v(xdut.lop_g)"],
        "v(xdut.lon_g)": np.where((time > 40e-9) & (time < 55e-9), wider, lon),
    })
    post.startup(tmp_path, 1.2)
    found = figures(capsys.readouterr().out)
    assert found["lop_duty_pct"] == pytest.approx(50, abs=0.05)
    assert found["lon_duty_pct"] == pytest.approx(52, abs=0.05)


def test_startup_that_never_settles_prints_no_value(tmp_path, capsys):
    startup_waves(tmp_path, 0.3, 70e-9)
    post.startup(tmp_path, 1.2)
    out = capsys.readouterr().out
    found = figures(out)
    for name in ("settle_ns", "lop_duty_pct", "rise_ps"):
        assert f"{name}: no value" in out
        assert name not in found
    assert "gate_off_mv" in found


def test_startup_gate_held_after_disable_prints_no_value(tmp_path, capsys):
    startup_waves(tmp_path, 0.3, 20e-9)
    waves = post.read_wrdata(tmp_path / "startup.txt")
    lop = np.where(waves.time > 55e-9, 0.2, waves["v(xdut.lop_g)"])
    write_waves(tmp_path / "startup.txt", waves.time, {
        "v(en)": waves["v(en)"], "v(xdut.lop_g)": lop, "v(xdut.lon_g)": waves["v(xdut.lon_g)"],
    })
    post.startup(tmp_path, 1.2)
    out = capsys.readouterr().out
    assert "disable_ns: no value" in out
    assert "settle_ns" in figures(out)


def test_startup_needs_enable_to_fall(tmp_path):
    startup_waves(tmp_path, 0.3, 20e-9, falls=False)
    with pytest.raises(MeasureError, match="EN rises 1 and falls 0 times"):
        post.startup(tmp_path, 1.2)


def test_startup_without_gate_column_fails(tmp_path):
    time = np.arange(0, 60e-9, 1e-12)
    write_waves(tmp_path / "startup.txt", time, {"v(en)": time, "v(xdut.lop_g)": time})
    with pytest.raises(MeasureError):
        post.startup(tmp_path, 1.2)


# bands

def band_waves(path, lo, loss_db, lop_duty, lon_duty, vdd=1.08):
    time = np.arange(9.6e-9, 25e-9 + 0.5e-12, 0.5e-12)
    rf = lo + F_IF
    emf = math.sqrt(8 * 100 * 1e-3 * 10 ** (-30 / 10))
    output = math.sqrt(2 * 100 * 10 ** ((-30 - loss_db) / 10) * 1e-3)
    source = tone(time, emf, rf)
    intermediate = tone(time, output, F_IF, 1.1) + tone(time, 0.3 * output, rf + lo)
    period = 1 / lo

    def pulses(duty, shift):
        phase = (time - shift + 10e-12) % period - 10e-12
        return vdd * np.clip(np.minimum((phase + 10e-12) / 20e-12,
                                        (duty * period - phase) / 20e-12 + 0.5), 0, 1)

    write_waves(path / "band.txt", time, {
        "v(srp)": source / 2, "v(srn)": -source / 2,
        "v(ifp)": intermediate / 2, "v(ifn)": -intermediate / 2,
        "v(slp)": 0.447 * np.sin(2 * np.pi * lo * time),
        "v(vdd)": np.full_like(time, vdd),
        "v(xdut.lop_g)": pulses(lop_duty, 0.0),
        "v(xdut.lon_g)": pulses(lon_duty, period / 2),
    })


@pytest.mark.parametrize("lo", [3.96e9, 4.488e9])
def test_band_figures(tmp_path, capsys, lo):
    band_waves(tmp_path, lo, 10.3, 0.57, 0.53)
    post.band(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["conversion_loss_db"] == pytest.approx(10.3, abs=0.01)
    assert found["lop_duty_pct"] == pytest.approx(57, abs=0.05)
    assert found["lon_duty_pct"] == pytest.approx(53, abs=0.05)
    assert found["duty_worst_pct"] == pytest.approx(57, abs=0.05)
    # each gate high 7 % and 3 % of a period past the other's rise at mid-supply, and at
    # 0.35 V each of the four edges of an overlap adds 0.176 of its 20 ps
    widening = 4 * (0.5 - 0.35 / 1.08) * 20e-12 * lo
    assert found["overlap_pct"] == pytest.approx(10 + 100 * widening, abs=0.1)


@pytest.mark.parametrize("lop, lon, expected", [(0.47, 0.515, 47), (0.515, 0.47, 47),
                                                (0.535, 0.48, 53.5), (0.48, 0.535, 53.5)])
def test_band_worst_duty_either_gate_either_side(tmp_path, capsys, lop, lon, expected):
    band_waves(tmp_path, 4.488e9, 10.0, lop, lon)
    post.band(tmp_path)
    assert figures(capsys.readouterr().out)["duty_worst_pct"] == pytest.approx(expected, abs=0.05)


def test_band_short_pulses_do_not_overlap(tmp_path, capsys):
    band_waves(tmp_path, 3.432e9, 10.0, 0.45, 0.45)
    post.band(tmp_path)
    assert figures(capsys.readouterr().out)["overlap_pct"] == 0.0


def test_band_lo_off_the_band_group_fails(tmp_path):
    band_waves(tmp_path, 4.224e9, 10.0, 0.5, 0.5)
    with pytest.raises(MeasureError, match="no LO of band group 1"):
        post.band(tmp_path)


def test_band_without_gate_column_fails(tmp_path, monkeypatch, capsys):
    band_waves(tmp_path, 4.488e9, 10.0, 0.5, 0.5)
    text = (tmp_path / "band.txt").read_text().replace("v(xdut.lon_g)", "v(xdut.lon)")
    (tmp_path / "band.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "band"]) == 1
    assert "lon_g" in capsys.readouterr().err


# band hop

F_BAND_1 = 3.432e9
F_BAND_3 = 4.488e9
RAMP_CYCLES = 0.08


def hop_cycles(time, moments, freqs):
    edges = np.concatenate(([0.0], moments))
    counts = np.concatenate(([0.0], np.cumsum(np.diff(edges) * freqs[:-1])))
    index = np.searchsorted(moments, time, side="right")
    return counts[index] + np.asarray(freqs)[index] * (time - edges[index])


def cycle_gate(cycles, duties, vdd):
    """Trapezoid in cycles, mid-supply at each whole cycle (rising) and at its duty (falling)."""
    number = np.floor(cycles + RAMP_CYCLES / 2)
    phase = cycles - number
    duty = np.array([duties.get(int(cycle), 0.5) for cycle in number])
    up = (phase + RAMP_CYCLES / 2) / RAMP_CYCLES
    down = (duty - phase) / RAMP_CYCLES + 0.5
    return vdd * np.clip(np.minimum(up, down), 0, 1)


def hop_waves(path, phase, losses=(11.0, 10.0), lop=None, lon=None, bands=(3, 1),
              late_if=0.0, vdd=1.2, stop=30.8e-9):
    """Band #1 for 35 cycles and phase, band #3 for 45 cycles, then band #1 again. lop and lon
    map a cycle number to the duty of that cycle, 0.5 elsewhere. losses are those of band #1
    and band #3, and the IF of band #3 is 6 dB low for late_if seconds after the first hop."""
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    first = (35 + phase) / F_BAND_1
    second = first + 45 / F_BAND_3
    others = {1: F_BAND_1, 2: 3.96e9, 3: F_BAND_3}
    cycles = hop_cycles(time, [first, second], [F_BAND_1, others[bands[0]], others[bands[1]]])

    emf = math.sqrt(8 * 100 * 1e-3 * 10 ** (-30 / 10))
    outputs = [math.sqrt(2 * 100 * 10 ** ((-30 - loss) / 10) * 1e-3) for loss in losses]
    amplitude = np.where((time >= first) & (time < second), outputs[1], outputs[0])
    amplitude = np.where((time >= first) & (time < first + late_if), outputs[1] / 2, amplitude)
    source = emf * np.sin(2 * np.pi * (cycles + F_IF * time))
    intermediate = amplitude * np.cos(2 * np.pi * F_IF * time + 0.7)
    write_waves(path / "hop.txt", time, {
        "v(srp)": source / 2, "v(srn)": -source / 2,
        "v(ifp)": intermediate / 2, "v(ifn)": -intermediate / 2,
        "v(slp)": 0.447 * np.sin(2 * np.pi * cycles),
        "v(vdd)": np.full_like(time, vdd),
        "v(xdut.lop_g)": cycle_gate(cycles, lop or {}, vdd),
        "v(xdut.lon_g)": cycle_gate(cycles - 0.5, lon or {}, vdd),
    })
    return first, second


# both handovers of a cycle overlap above 0.35 V for 2 (0.5 - 0.35 / 1.2) of a ramp
HANDOVER = 2 * (0.5 - 0.35 / 1.2) * RAMP_CYCLES


def test_hop_figures(tmp_path, capsys):
    # hops at cycles 35.125 and 80.125, lop at 56 % for three cycles after the first
    first, second = hop_waves(tmp_path, 0.125, lop={36: 0.56, 37: 0.56, 38: 0.56})
    post.hop(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["hop1_ns"] == pytest.approx(first * 1e9, abs=1e-4)
    assert found["hop2_ns"] == pytest.approx(second * 1e9, abs=1e-4)
    assert found["hop1_phase_deg"] == pytest.approx(45, abs=0.01)
    assert found["hop2_phase_deg"] == pytest.approx(45, abs=0.01)

    # The first lon period holds 0.5 cycle of band #1 high and 0.375 of band #3 low, 54.8 %,
    # and the last one of band #3 before the second hop reads 44.8 %.
    assert found["hop1_lop_settle_ns"] == pytest.approx(3.875 / F_BAND_3 * 1e9, abs=1e-5)
    assert found["hop1_lon_settle_ns"] == pytest.approx(0.375 / F_BAND_3 * 1e9, abs=1e-5)
    assert found["hop2_lop_settle_ns"] == pytest.approx(0.875 / F_BAND_1 * 1e9, abs=1e-5)
    assert found["hop2_lon_settle_ns"] == pytest.approx(0.375 / F_BAND_1 * 1e9, abs=1e-5)

    assert found["hop1_overlap_any"] == 1
    assert found["hop1_overlap_max_pct"] == pytest.approx(100 * (2 * HANDOVER + 0.06), abs=0.05)
    assert found["hop1_overlap_if_pct"] == pytest.approx(100 * 2 * HANDOVER, abs=0.05)
    assert found["hop2_overlap_max_pct"] == pytest.approx(100 * 2 * HANDOVER, abs=0.05)
    assert found["hop1_loss_db"] == pytest.approx(10.0, abs=0.01)
    assert found["hop1_if_dbm"] == pytest.approx(-40.0, abs=0.01)
    assert found["hop2_loss_db"] == pytest.approx(11.0, abs=0.01)
    assert found["hop2_if_dbm"] == pytest.approx(-41.0, abs=0.01)


@pytest.mark.parametrize("phase", [0.0, 0.5, 0.875])
def test_hop_at_each_phase(tmp_path, capsys, phase):
    first, second = hop_waves(tmp_path, phase)
    post.hop(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["hop1_ns"] == pytest.approx(first * 1e9, abs=1e-4)
    assert found["hop2_ns"] == pytest.approx(second * 1e9, abs=1e-4)
    assert found["hop2_phase_deg"] % 360 == pytest.approx(360 * phase, abs=0.01)
    assert found["hop1_loss_db"] == pytest.approx(10.0, abs=0.01)
    assert found["hop2_loss_db"] == pytest.approx(11.0, abs=0.01)
    for number in (1, 2):
        for name in ("lop", "lon"):
            assert 0 < found[f"hop{number}_{name}_settle_ns"] <= 1e9 / F_BAND_1


@pytest.mark.parametrize("late", ["lop", "lon"])
def test_hop_if_waits_for_the_later_gate(tmp_path, capsys, late):
    # the IF of band #3 is low until the later gate settles, which a read from the earlier
    # gate's settling would catch
    bad = {36 + cycle: 0.44 for cycle in range(6)}
    hop_waves(tmp_path, 0.25, late_if=6.5 / F_BAND_3, **{late: bad})
    post.hop(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found[f"hop1_{late}_settle_ns"] > 6.5 / F_BAND_3 * 1e9
    assert found["hop1_loss_db"] == pytest.approx(10.0, abs=0.01)


def test_hop_that_never_settles_fails(tmp_path):
    hop_waves(tmp_path, 0.125, lon={78: 0.6})
    with pytest.raises(MeasureError, match="lon: duty not within 50 \\+- 3 %"):
        post.hop(tmp_path)


def test_hop_from_unsettled_gates_fails(tmp_path):
    hop_waves(tmp_path, 0.125, lop={32: 0.4})
    with pytest.raises(MeasureError, match="lop before the first hop: duty not within"):
        post.hop(tmp_path)


def test_hop_with_no_time_left_for_the_if_fails(tmp_path):
    hop_waves(tmp_path, 0.125, lop={cycle: 0.56 for cycle in range(36, 72)})
    with pytest.raises(MeasureError, match="IF period after settling ends"):
        post.hop(tmp_path)


@pytest.mark.parametrize("bands, message", [((2, 1), "#1 to #2, #2 to #1"),
                                            ((3, 3), "#1 to #3, expected")])
def test_hop_to_the_wrong_band_fails(tmp_path, bands, message):
    hop_waves(tmp_path, 0.125, bands=bands)
    with pytest.raises(MeasureError, match=message):
        post.hop(tmp_path)


def test_hop_without_gate_column_fails(tmp_path, monkeypatch, capsys):
    hop_waves(tmp_path, 0.125)
    text = (tmp_path / "hop.txt").read_text().replace("v(xdut.lop_g)", "v(xdut.lop)")
    (tmp_path / "hop.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "hop"]) == 1
    assert "lop_g" in capsys.readouterr().err
