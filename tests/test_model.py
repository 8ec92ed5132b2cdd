import math
import shutil
import subprocess

import numpy as np
import pytest

from dayring import model, modelbench
from dayring.bench import F_IF, F_LO, F_RF, IF_PERIOD, SOURCE_OHMS, TRIM_CODES
from dayring.measure import MeasureError, available_dbm
from dayring.trimbench import emf_peak
from dayring.waves import Waves

CASES = model.ROOT / "tests" / "cases"
TWO_TONES = modelbench.TWO_TONES
IM3_IF = modelbench.IM3_RF - F_LO


def parameters(a1=0.85, a3=-0.19, zring=complex(140, -20), if_gain=complex(0.6, -0.07)):
    r_trim = {code: complex(300 - 10 * code, -60 + 3 * code) for code in TRIM_CODES}
    return model.Parameters(r_trim=r_trim, zring=zring, a1=a1, a3=a3, if_gain=if_gain)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model.build(folder)


def run(compiled, folder, values, tones, reads, code=4, periods=52):
    path = folder / "dayring_model.par"
    model.write_parameters(path, values)
    return model.run_case(compiled, folder, "case", path, tones, reads, code, 52, periods)


def model_gain_db(compiled, folder, values, code=4):
    found = run(compiled, folder, values, [(F_RF, emf_peak(-30.0), 0.0)], [F_IF], code, 26)
    return model.gain_db(found.emf[F_RF], found.output[F_IF]), found


def model_two_tone(compiled, folder, values, power=-10.0):
    gain, _ = model_gain_db(compiled, folder, values)
    found = run(compiled, folder, values, [(freq, emf_peak(power), 0.0) for freq in TWO_TONES],
                [IM3_IF])
    emf = [model.line_at(found.emf, freq, "EMF") for freq in TWO_TONES]
    return model.two_tone_iip3(emf, model.line_at(found.output, IM3_IF, "IF"), gain), found


def parallel(first, second):
    return first * second / (first + second)


# the model

def test_gain_is_the_product_of_its_parts(compiled, tmp_path):
    values = parameters()
    gain, found = model_gain_db(compiled, tmp_path, values)
    zin = parallel(values.r_trim[4], values.zring)
    divider = abs(zin / (zin + SOURCE_OHMS))
    # available power E^2 / 8R against delivered V^2 / 2R, with R equal on both sides
    expected = 20 * math.log10(2 * abs(values.if_gain) * 2 / math.pi * values.a1 * divider)
    assert found.port_gain == pytest.approx(divider, rel=1e-9)
    assert gain == pytest.approx(expected, abs=0.01)


def test_gain_follows_trim_code(compiled, tmp_path):
    values = parameters()
    low, _ = model_gain_db(compiled, tmp_path, values, code=0)
    high, _ = model_gain_db(compiled, tmp_path, values, code=7)
    divider = {code: abs(parallel(values.r_trim[code], values.zring)
                         / (parallel(values.r_trim[code], values.zring) + SOURCE_OHMS))
               for code in (0, 7)}
    assert high - low == pytest.approx(20 * math.log10(divider[7] / divider[0]), abs=0.01)


def test_zin_is_r_trim_parallel_zring(compiled, tmp_path):
    values = parameters()
    _, found = model_gain_db(compiled, tmp_path, values)
    for code in TRIM_CODES:
        expected = parallel(values.r_trim[code], values.zring)
        assert found.zin[code] == pytest.approx(expected, rel=1e-9)


def test_a1_alone_gives_no_im3(compiled, tmp_path):
    (power, im3, iip3), found = model_two_tone(compiled, tmp_path, parameters(a3=0.0))
    fundamental = abs(found.emf[TWO_TONES[0]])
    assert abs(found.output[IM3_IF]) < 1e-10 * fundamental
    assert iip3 > 100


@pytest.mark.parametrize("a3", [-0.19, 0.19, -0.38, -0.05])
def test_iip3_meets_the_cubic(compiled, tmp_path, a3):
    values = parameters(a3=a3)
    (_, _, iip3), found = model_two_tone(compiled, tmp_path, values)
    emf = math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (iip3 / 10))
    port = found.port_gain * emf
    expected = model.iip3_port_amplitude(values.a1, a3)
    assert expected == pytest.approx(math.sqrt(4 / 3 * abs(values.a1 / a3)))
    assert 20 * math.log10(port / expected) == pytest.approx(0.0, abs=0.1)


def test_doubled_a3_costs_3_db_of_iip3(compiled, tmp_path):
    (_, _, single), _ = model_two_tone(compiled, tmp_path, parameters(a3=-0.1))
    (_, _, double), _ = model_two_tone(compiled, tmp_path, parameters(a3=-0.2))
    assert single - double == pytest.approx(10 * math.log10(2), abs=0.05)



def test_spec_tones_meet_the_cubic_and_the_gain(compiled, tmp_path):
    values = parameters()
    path = tmp_path / "dayring_model.par"
    model.write_parameters(path, values)
    gain, found = model_gain_db(compiled, tmp_path, values)
    tone, fundamental, im3, iip3 = modelbench.model_spec_iip3(compiled, tmp_path, path, gain)
    assert tone == pytest.approx(modelbench.SPEC_TONE_DBM, abs=0.01)
    assert fundamental - tone == pytest.approx(gain, abs=0.05)
    assert iip3 == pytest.approx(tone + (tone - (im3 - gain)) / 2)
    emf = math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (iip3 / 10))
    expected = model.iip3_port_amplitude(values.a1, values.a3)
    assert 20 * math.log10(found.port_gain * emf / expected) == pytest.approx(0.0, abs=0.1)

# parameter file

GARBLED = {
    "params_garbled_number.par": "a1 needs one number",
    "params_trailing_text.par": "a1 needs one number",
    "params_missing_a3.par": "has no a3",
    "params_missing_code.par": "has no r_trim for code 6",
    "params_repeated_code.par": "code 3 given twice",
    "params_unknown.par": "unknown parameter a5",
    "params_nan.par": "zring needs two numbers",
    "params_empty.par": "has no f_lo",
}


def test_parameter_cases_are_complete():
    good = (CASES / "params_good.par").read_text().splitlines()
    assert sum(row.startswith("r_trim") for row in good) == 8
    for name in GARBLED:
        assert (CASES / name).exists()


def test_good_parameter_file_runs(compiled, tmp_path):
    found = model.run_case(compiled, tmp_path, "good", CASES / "params_good.par",
                           [(F_RF, emf_peak(-30.0), 0.0)], [F_IF], 4, 52, 26)
    assert abs(found.output[F_IF]) > 0


@pytest.mark.parametrize("name, message", sorted(GARBLED.items()))
def test_garbled_parameter_file_stops_the_model(compiled, tmp_path, name, message):
    with pytest.raises(MeasureError, match=message):
        model.run_case(compiled, tmp_path, "bad", CASES / name, [(F_RF, 0.03, 0.0)], [F_IF], 4,
                       52, 26)


def test_missing_parameter_file_stops_the_model(compiled, tmp_path):
    with pytest.raises(MeasureError, match="cannot open parameter file"):
        model.run_case(compiled, tmp_path, "bad", tmp_path / "none.par", [(F_RF, 0.03, 0.0)],
                       [F_IF], 4, 52, 26)


def test_missing_parameter_file_stops_the_model_bench(compiled, tmp_path):
    with pytest.raises(MeasureError, match="cannot open parameter file"):
        modelbench.model_gain(compiled, tmp_path, tmp_path / "none.par")


def test_garbled_parameter_file_stops_the_model_bench(compiled, tmp_path):
    with pytest.raises(MeasureError, match="a1 needs one number"):
        modelbench.model_spec_iip3(compiled, tmp_path, CASES / "params_garbled_number.par", -10.0)


def test_writer_refuses_a_missing_code(tmp_path):
    values = parameters()
    del values.r_trim[5]
    with pytest.raises(MeasureError, match="codes"):
        model.write_parameters(tmp_path / "p.par", values)


def test_writer_refuses_nan(tmp_path):
    with pytest.raises(MeasureError, match="a3"):
        model.write_parameters(tmp_path / "p.par", parameters(a3=math.nan))


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="iverilog is not on PATH"):
        model.build(tmp_path)


def test_iverilog_is_on_path():
    assert shutil.which("iverilog") and shutil.which("vvp")


def test_model_lints_in_verilator():
    assert shutil.which("verilator"), "verilator is not on PATH"
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--timing", "--top-module", "dayring_model_tb"]
        + [str(source) for source in model.SOURCES],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_model_bench_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main() == 1
    assert "signoff environment incomplete" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "emf 1 2\n", "emf 3.5e9 1 2\nif x 1 2\n"])
def test_garbled_model_output_fails(tmp_path, text):
    path = tmp_path / "out.lines"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.read_lines(path)


# parameters from transistor waves

def square(time, harmonics=7):
    """Unit square wave at the LO, band-limited so that sampling leaves its edges alone."""
    total = np.zeros_like(time)
    for order in range(1, harmonics + 1, 2):
        total += 4 / (math.pi * order) * np.sin(2 * np.pi * order * F_LO * time)
    return total


def ring_waves(a1, a3, divider, plan, step=0.25e-12, quadrature=0.0):
    """Waves of the block run's parts through a port divider, with the ring output formed as
    the model forms it (a3 may carry a quadrature part, applied to the IM3 alone) and an IF
    output at 0.6 times the ring's line at the single tone's IF."""
    time = np.arange(plan[0][3] - 0.1e-9, plan[-1][4] + 0.1e-9, step)
    emf = np.zeros_like(time)
    output = np.zeros_like(time)
    extra = np.zeros_like(time)
    for freqs, level, _, start, stop in plan:
        inside = (time >= start - 0.05e-9) & (time <= stop + 0.05e-9)
        peak = emf_peak(level)
        emf[inside] = sum(peak * np.cos(2 * np.pi * freq * time[inside]) for freq in freqs)
        port_peak = divider * peak
        if len(freqs) == 1:
            amplitude = 2 / math.pi * port_peak * (a1 + 0.75 * a3 * port_peak ** 2)
            output[inside] = 0.6 * amplitude * np.cos(2 * np.pi * (freqs[0] - F_LO) * time[inside])
        else:
            # a quadrature IM3 term on top of the real cubic, down-converted as the ring would
            product = 2 * freqs[0] - freqs[1] - F_LO
            size = 2 / math.pi * 0.75 * quadrature * port_peak ** 3
            extra[inside] = -size * np.sin(2 * np.pi * product * time[inside] - np.pi / 2)
    port = divider * emf
    ring = square(time) * (a1 * port + a3 * port ** 3) + extra
    columns = {
        "v(srp)": emf / 2, "v(srn)": -emf / 2,
        "v(rfp)": port / 2, "v(rfn)": -port / 2,
        "v(xdut.ringp)": ring / 2, "v(xdut.ringn)": -ring / 2,
        "v(ifp)": output / 2, "v(ifn)": -output / 2,
    }
    names = list(columns)
    return Waves("synthetic", names, time, [columns[name] for name in names])


BLOCK_PARTS = [((F_RF,), -20.0, IF_PERIOD), ((F_RF,), -8.0, IF_PERIOD),
               (modelbench.PAIR_TONES, -13.0, 4 * IF_PERIOD)]


@pytest.mark.parametrize("a3", [-0.19, 0.12])
def test_ring_figures_recover_a1_and_a3(a3):
    plan = modelbench.segment_plan(BLOCK_PARTS)
    figures = modelbench.ring_figures(ring_waves(0.85, a3, 0.49, plan), plan)
    assert figures["a1"] == pytest.approx(0.85, rel=2e-3)
    assert figures["a3"] == pytest.approx(a3, rel=0.02)
    assert figures["compression_a3"] == pytest.approx(a3, rel=0.02)
    assert abs(figures["a3_quadrature"]) < 0.02 * abs(a3)
    assert abs(figures["if_gain"]) == pytest.approx(0.6, rel=1e-3)

    # Y of a port at 0.49 of the EMF, Gamma = -0.02
    assert figures["running"] == pytest.approx((1 + 0.02) / (1 - 0.02) / SOURCE_OHMS, rel=1e-3)


def test_ring_figures_need_both_kinds_of_part():
    plan = modelbench.segment_plan(BLOCK_PARTS[:2])
    with pytest.raises(MeasureError, match="two-tone part"):
        modelbench.ring_figures(ring_waves(0.85, -0.19, 0.49, plan), plan)


def test_im3_cubic_reads_size_sign_and_quadrature():
    turn = complex(math.cos(0.4), math.sin(0.4))
    ports = [0.1 * turn, 0.1 * complex(0, 1)]
    a1, a3 = 0.8, complex(-0.15, 0.05)
    fundamental = 2 / math.pi * a1 * ports[0]
    product = 2 / math.pi * 0.75 * a3 * ports[0] ** 2 * ports[1].conjugate()
    size, quadrature = model.im3_cubic(ports, [fundamental, product])
    assert size == pytest.approx(-abs(a3))
    assert quadrature == pytest.approx(0.05)
    size, _ = model.im3_cubic(ports, [fundamental, -product])
    assert size == pytest.approx(abs(a3))
    with pytest.raises(MeasureError):
        model.im3_cubic([0.1, 0.0], [fundamental, product])


def test_a3_against_the_emf_is_the_slip():
    divider = 0.49
    levels = [emf_peak(-20.0), emf_peak(-8.0)]
    gains = [0.85 + 0.75 * -0.19 * (divider * level) ** 2 for level in levels]
    right = model.cubic([divider * level for level in levels], gains)
    slipped = model.cubic(levels, gains)
    assert right[1] == pytest.approx(-0.19, rel=1e-9)
    assert slipped[1] == pytest.approx(-0.19 * divider ** 2, rel=1e-9)
    assert abs(slipped[1] / right[1]) < 0.5


def test_cubic_keeps_the_sign_and_phase():
    amplitudes = [0.05, 0.2]
    turn = complex(math.cos(0.7), -math.sin(0.7))
    gains = [turn * (0.8 + 0.75 * complex(0.3, 0.05) * amplitude ** 2)
             for amplitude in amplitudes]
    a1, a3, quadrature = model.cubic(amplitudes, gains)
    assert a1 == pytest.approx(0.8)
    assert a3 == pytest.approx(0.3)
    assert quadrature == pytest.approx(0.05)


@pytest.mark.parametrize("amplitudes, gains", [([0.1], [0.8]), ([0.1, 0.1], [0.8, 0.7]),
                                               ([0.0, 0.1], [0.8, 0.7])])
def test_cubic_refuses_bad_levels(amplitudes, gains):
    with pytest.raises(MeasureError):
        model.cubic(amplitudes, gains)


def test_ring_gain_takes_out_the_square_wave():
    assert model.ring_gain(0.1, 2 / math.pi * 0.1 * 0.85) == pytest.approx(0.85)
    with pytest.raises(MeasureError):
        model.ring_gain(0.0, 0.1)


# IIP3 and slope

def test_iip3_from_im3_referred_to_the_input():
    assert model.iip3_dbm(-10.0, -80.0, -10.0) == pytest.approx(20.0)
    assert model.iip3_dbm(-10.0, -60.0, -10.0) == pytest.approx(10.0)
    assert model.iip3_dbm(-16.0, -80.0, -8.0) == pytest.approx(12.0)


def test_two_tone_iip3_refuses_unequal_tones():
    with pytest.raises(MeasureError):
        model.two_tone_iip3([emf_peak(-10.0), emf_peak(-13.0)], 1e-5, -10.0)


def test_two_tone_iip3_reads_powers():
    power, im3, iip3 = model.two_tone_iip3([emf_peak(-10.0)] * 2, math.sqrt(2 * 100 * 1e-11),
                                           -10.0)
    assert power == pytest.approx(-10.0)
    assert im3 == pytest.approx(-80.0)
    assert iip3 == pytest.approx(20.0)


def test_slope_keeps_its_sign():
    assert model.slope([-16.0, -10.0], [-90.0, -72.0]) == pytest.approx(3.0)
    assert model.slope([-10.0, -16.0], [-72.0, -90.0]) == pytest.approx(3.0)
    assert model.slope([-16.0, -10.0], [-72.0, -90.0]) == pytest.approx(-3.0)
    with pytest.raises(MeasureError):
        model.slope([-10.0, -10.0], [-72.0, -90.0])


def test_worst_difference_in_both_orders():
    model_rows = [(-16.0, -90.0, 14.0), (-10.0, -72.0, 15.0)]
    transistor_rows = [(-16.0, -90.0, 15.0), (-10.0, -72.0, 17.5)]
    assert modelbench.worst_difference(model_rows, transistor_rows) == pytest.approx(2.5)
    assert modelbench.worst_difference(transistor_rows, model_rows) == pytest.approx(2.5)
    assert modelbench.worst_difference(model_rows[::-1], transistor_rows[::-1]) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        modelbench.worst_difference(model_rows, transistor_rows[:1])


def test_two_tone_figures_of_a_cubic():
    plan = modelbench.segment_plan([(TWO_TONES, level, 2 * IF_PERIOD) for level in (-16.0, -10.0)])
    time = np.arange(plan[0][3] - 0.1e-9, plan[-1][4] + 0.1e-9, 1e-12)
    emf = np.zeros_like(time)
    output = np.zeros_like(time)
    for freqs, level, _, start, stop in plan:
        inside = (time >= start - 0.05e-9) & (time <= stop + 0.05e-9)
        peak = emf_peak(level)
        emf[inside] = sum(peak * np.cos(2 * np.pi * freq * time[inside]) for freq in freqs)
        # IM3 output at -80 dBm for -16 dBm, rising 3 dB a dB
        im3 = math.sqrt(2 * 100 * 1e-3 * 10 ** ((-80.0 + 3 * (level + 16.0)) / 10))
        output[inside] = im3 * np.cos(2 * np.pi * IM3_IF * time[inside] + 0.3)
    columns = {"v(srp)": emf / 2, "v(srn)": -emf / 2, "v(ifp)": output / 2,
               "v(ifn)": -output / 2}
    waves = Waves("synthetic", list(columns), time, list(columns.values()))
    rows = modelbench.two_tone_figures(waves, plan, -10.0)
    assert [row[0] for row in rows] == pytest.approx([-16.0, -10.0], abs=1e-3)
    assert [row[1] for row in rows] == pytest.approx([-80.0, -62.0], abs=1e-3)
    assert [row[2] for row in rows] == pytest.approx([11.0, 11.0], abs=1e-3)
    assert model.slope([row[0] for row in rows], [row[1] for row in rows]) == pytest.approx(3.0)


# EN-low port readings

PORT_LOG = """\
deck_temp = 2.7e+01
gates 0 6.5e-08 6.5e-08
port 0 0.833486 -0.0831616
gates 1 6.5e-08 6.5e-08
port 1 0.806601 -0.0737879
"""


def test_port_log_gives_admittance():
    offs = modelbench.parse_port_log(PORT_LOG, [0, 1])
    gamma = complex(0.833486, -0.0831616) / 0.5 - 1
    assert offs[0] == pytest.approx((1 - gamma) / (1 + gamma) / SOURCE_OHMS)
    assert (1 / offs[1]).real < (1 / offs[0]).real


@pytest.mark.parametrize("text, message", [
    (PORT_LOG.replace("port 1", "pert 1"), "no reading for code 1"),
    (PORT_LOG.replace("gates 1 6.5e-08", "gates 1 0.6"), "gate nets"),
    (PORT_LOG.replace("0.806601", "x0.806601"), "cannot read"),
    (PORT_LOG + "port 1 0.8 0.1\n", "twice"),
])
def test_port_log_refuses_bad_readings(text, message):
    with pytest.raises(MeasureError, match=message):
        modelbench.parse_port_log(text, [0, 1])


def test_segment_sources_switch_each_part():
    plan = modelbench.segment_plan([((F_RF,), -20.0, IF_PERIOD), (TWO_TONES, -10.0, 2e-9)])
    text = modelbench.segment_sources(plan)
    rows = text.splitlines()
    first = [float(field) for field in rows[0][rows[0].index("(") + 1:-1].split()]
    second = [float(field) for field in rows[2][rows[2].index("(") + 1:-1].split()]
    stop = plan[0][4]
    assert first[0::2] == pytest.approx([0, stop, stop + 1e-12])
    assert first[1::2] == pytest.approx([emf_peak(-20.0) / 2, emf_peak(-20.0) / 2, 0])
    assert second[0::2] == pytest.approx([0, stop, stop + 1e-12, plan[1][4], plan[1][4] + 1e-12])
    assert second[1::2] == pytest.approx([0, 0, emf_peak(-10.0) / 2, emf_peak(-10.0) / 2, 0])
    assert "v(level1)*(sin(2*pi*3.63e+09*time) + sin(2*pi*3.696e+09*time))" in text
    assert rows[-1].startswith("BRN SRN 0 v=-(v(level0)")


def test_segment_plan_windows_follow_each_part():
    plan = modelbench.segment_plan([((F_RF,), -20.0, IF_PERIOD), ((F_RF,), -8.0, IF_PERIOD)])
    first = modelbench.FIRST_WINDOW
    assert plan[0] == ((F_RF,), -20.0, 0.0, first, pytest.approx(first + IF_PERIOD))
    assert plan[1][2] == pytest.approx(first + IF_PERIOD)
    assert plan[1][3:] == pytest.approx((first + IF_PERIOD + 2e-9, first + 2 * IF_PERIOD + 2e-9))


def test_port_deck_instantiates_the_whole_mixer_only():
    text = modelbench.PORT_DECK.read_text().lower()
    assert "dayring_match" not in text and "dayring_ring" not in text
    assert "xdut rfp rfn lop lon ifp ifn trim2 trim1 trim0 en vdd vss dayring\n" in text


def test_available_power_of_the_spec_level():
    assert available_dbm(emf_peak(-20.0), SOURCE_OHMS) == pytest.approx(-20.0)
