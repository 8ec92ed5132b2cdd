import math

import numpy as np
import pytest

from dayring import trimbench
from dayring.bench import F_LO, LO_PERIOD, TRIM_CODES, TRIM_PHASES
from dayring.measure import MeasureError
from dayring.waves import Waves, read_wrdata

from wavefiles import write_waves, tone


HEADER = """\
* typ
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1 reltol=1e-4 method=gear
.temp 85
.param vdd=1.08
"""


# sources and levels

def test_emf_of_minus_30_dbm():
    assert trimbench.emf_peak(-30.0) == pytest.approx(0.0282843, rel=1e-5)


@pytest.mark.parametrize("code, levels", [(4, ["1.2", "0", "0"]), (1, ["0", "0", "1.2"]),
                                          (6, ["1.2", "1.2", "0"])])
def test_trim_levels_by_bit(code, levels):
    assert trimbench.trim_levels(code, 1.2) == levels


@pytest.mark.parametrize("code", [-1, 8])
def test_trim_code_out_of_range(code):
    with pytest.raises(MeasureError):
        trimbench.trim_levels(code, 1.2)


def test_trim_pwl_steps_each_bit():
    trim2, trim1, trim0 = trimbench.trim_pwl([(0.0, 3), (1e-9, 4)], 1.08)
    assert trim2 == "0 0 1e-09 0 1.01e-09 1.08"
    assert trim1 == "0 1.08 1e-09 1.08 1.01e-09 0"
    assert trim0 == "0 1.08 1e-09 1.08 1.01e-09 0"
    assert trimbench.trim_pwl([(0.0, 5)], 1.2) == ["0 1.2", "0 0", "0 1.2"]


@pytest.mark.parametrize("steps", [[], [(1e-9, 2)], [(0.0, 2), (5e-12, 3)]])
def test_trim_pwl_refuses_bad_steps(steps):
    with pytest.raises(MeasureError):
        trimbench.trim_pwl(steps, 1.2)


def test_tone_sources_are_antiphase_halves():
    text = trimbench.tone_sources([(3.5e9, -30.0, 90.0), (3.6e9, -20.0, 0.0)])
    rows = text.splitlines()
    assert len(rows) == 4
    assert rows[0].startswith("VRP0 SRP XP0 sin(0 0.0141421")
    assert rows[1].startswith("VRP1 XP0 0 sin(0 0.044721359")
    assert rows[2].startswith("VRN0 SRN XN0 sin(0 -0.0141421")
    assert " 90)" in rows[0] and " 0)" in rows[1]


def test_stepped_phase_turns_90_degrees_at_each_edge():
    text = trimbench.stepped_phase_sources(-10.0, [1e-9, 2e-9])
    pwl = text.splitlines()[0]
    values = [float(field) for field in pwl[pwl.index("(") + 1:pwl.index(")")].split()]
    times, phases = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1e-9, 1.001e-9, 2e-9, 2.001e-9])
    assert phases == pytest.approx([0, 0, math.pi / 2, math.pi / 2, math.pi])
    assert "v=0.141421356*sin" in text and "v=-0.141421356*sin" in text


# plans

def test_reading_plan_of_eight_codes():
    plan, stop = trimbench.reading_plan(list(TRIM_CODES))
    assert len(plan) == 32
    assert [code for code, _, _ in plan[:5]] == [0, 0, 0, 0, 1]
    assert [phase for _, phase, _ in plan[:5]] == [0, 90, 180, 270, 0]
    periods = [end / LO_PERIOD for _, _, end in plan]
    assert periods[0] == pytest.approx(35 + 8)
    assert np.diff(periods) == pytest.approx(8.0)
    assert stop == pytest.approx(291 * LO_PERIOD)
    assert 80e-9 < stop < 95e-9


def test_reading_plan_at_another_lo():
    f_lo = 4.488e9
    plan, stop = trimbench.reading_plan([2, 5], f_lo)
    assert len(plan) == 8
    assert [end * f_lo for _, _, end in plan] == pytest.approx([43 + 8 * index for index in range(8)])
    assert stop == pytest.approx(99 / f_lo)


def test_stepped_phase_at_another_lo():
    text = trimbench.stepped_phase_sources(-10.0, [1e-9], f_lo=3.96e9)
    assert "sin(2*pi*3.96e+09*time + v(phase))" in text
    assert str(F_LO) not in text and "3.432e+09" not in text


def test_band_windows_step_after_the_first():
    windows, steps = trimbench.band_windows([3, 4])
    window = 2 / 132e6
    assert windows[0] == pytest.approx((3, 25e-9 - window, 25e-9))
    assert windows[1] == pytest.approx((4, 28e-9, 28e-9 + window))
    assert steps == [(0.0, 3), (pytest.approx(25e-9), 4)]
    windows, steps = trimbench.band_windows([4])
    assert len(windows) == 1 and steps == [(0.0, 4)]


# deck and header

def test_fill_replaces_every_field():
    assert trimbench.fill("a @ONE@ b @TWO@ @ONE@", {"ONE": 1, "TWO": "x"}) == "a 1 b x 1"


@pytest.mark.parametrize("values", [{"ONE": 1}, {"ONE": 1, "TWO": 2, "THREE": 3}])
def test_fill_refuses_missing_or_unused(values):
    with pytest.raises(MeasureError, match="deck fields"):
        trimbench.fill("@ONE@ @TWO@", values)


def test_deck_fields_are_all_known():
    fields = set(trimbench.PLACEHOLDER.findall(trimbench.DECK.read_text()))
    assert fields == {"TITLE", "HEADER", "NETLIST", "ROOT", "RF_SOURCES", "LO_EMF", "F_LO",
                      "TRIM2", "TRIM1", "TRIM0", "ENABLE", "SAVED", "STOP", "START", "DATA"}


def test_deck_instantiates_the_whole_mixer_only():
    text = trimbench.DECK.read_text().lower()
    assert "dayring_match" not in text and "dayring_ring" not in text
    assert "xdut rfp rfn lop lon ifp ifn trim2 trim1 trim0 en vdd vss dayring\n" in text


def test_tester_header_sets_27_c_and_1v2():
    text = trimbench.tester_header(HEADER)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 85" not in text and "1.08" not in text
    assert text.replace(".temp 27", ".temp 85").replace("vdd=1.2", "vdd=1.08") == HEADER


def test_tester_header_with_other_params():
    header = HEADER.replace(".param vdd=1.08", ".param corner=2 vdd=1.08 vddio=3.3")
    assert ".param corner=2 vdd=1.2 vddio=3.3\n" in trimbench.tester_header(header)


@pytest.mark.parametrize("header", [
    HEADER.replace(".temp 85\n", ""),
    HEADER + ".temp 27\n",
    HEADER.replace(".param vdd=1.08\n", ""),
    HEADER + ".param vdd=1.2\n",
])
def test_tester_header_refuses_unclear_header(header):
    with pytest.raises(MeasureError, match="header"):
        trimbench.tester_header(header)


# log checks

def conditions(temp=27.0, vdd=1.2):
    return trimbench.Conditions("test", "header.spice", temp, vdd)


def test_conditions_found_in_the_log():
    log = "deck_temp = 2.700000e+01\ndeck_vdd = 1.200000e+00\n"
    trimbench.check_conditions("run", log, conditions())


@pytest.mark.parametrize("log, message", [
    ("deck_temp = 8.500000e+01\ndeck_vdd = 1.200000e+00\n", "85 C"),
    ("deck_temp = 2.700000e+01\ndeck_vdd = 1.080000e+00\n", "1.08 V"),
    ("deck_vdd = 1.200000e+00\n", "0 values of deck_temp"),
    ("deck_temp = 2.7e1\ndeck_temp = 2.7e1\ndeck_vdd = 1.2\n", "2 values of deck_temp"),
])
def test_conditions_that_did_not_take(log, message):
    with pytest.raises(MeasureError, match=message):
        trimbench.check_conditions("run", log, conditions())


@pytest.mark.parametrize("log, failed", [
    ("Error: unknown subckt: x1 a b missing\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", True),
    ("run simulation(s) aborted\n", True),
    ("Note: .option reltol=1e-4 method=gear\nNo. of Data Rows : 25000\n", False),
])
def test_ngspice_failure_lines(log, failed):
    assert bool(trimbench.FAILURE.search(log)) == failed


def test_runner_reports_a_broken_deck(tmp_path):
    runner = trimbench.Runner(tmp_path, "unused", template="")
    deck = "* broken deck\nX1 a b no_such_cell\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="ngspice failed"):
        runner.run("broken", deck)


# readings from waveforms

class SteppedPort:
    """Stands in for ngspice: each segment of the plan reflects with its own Gamma."""

    def __init__(self, gammas, settle_error=0.0):
        self.gammas = gammas
        self.settle_error = settle_error
        self.calls = []

    def transient(self, name, conditions, title, sources, steps, stop, start, **options):
        self.calls.append((name, steps, stop, start))
        f_lo = options.get("f_lo", F_LO)
        period = 1 / f_lo
        plan, _ = trimbench.reading_plan(sorted({code for _, code in steps}), f_lo)
        # every segment end is a time point, as the phase source's PWL corners make it in ngspice
        time = np.union1d(np.arange(start, stop, 1e-12), [end for _, _, end in plan])
        emf = np.zeros_like(time)
        port = np.zeros_like(time)
        segment_start = -1.0
        for index, (code, phase, end) in enumerate(plan):
            inside = (time > segment_start) & (time <= end)
            turn = math.radians(90 * index)
            gamma = self.gammas[code][phase]
            # a decaying error after each edge, to show up in the drift
            error = self.settle_error * np.exp(-(time[inside] - end + 8 * period) / period)
            phasor = 0.1 * np.exp(1j * (2 * np.pi * f_lo * time[inside] + turn))
            emf[inside] = np.real(2 * phasor)
            port[inside] = np.real(phasor * (1 + gamma + error))
            segment_start = end
        return Waves("fake", ["time", "v(srp)", "v(srn)", "v(rfp)", "v(rfn)"], time,
                     [time, emf / 2, -emf / 2, port / 2, -port / 2])


def test_reading_run_puts_each_segment_at_its_code_and_phase():
    gammas = {code: {phase: complex(0.01 * code, 0.001 * phase / 90) for phase in TRIM_PHASES}
              for code in TRIM_CODES}
    fake = SteppedPort(gammas)
    readings, drift = trimbench.reading_run(fake, "reading", conditions(), list(TRIM_CODES))
    for code in TRIM_CODES:
        for phase in TRIM_PHASES:
            assert readings[code][phase] == pytest.approx(gammas[code][phase], abs=1e-6)
    assert drift < 1e-6
    name, steps, stop, start = fake.calls[0]
    assert [code for _, code in steps] == list(TRIM_CODES)
    assert steps[1][0] == pytest.approx((35 + 4 * 8) * LO_PERIOD)
    assert start == pytest.approx(34 * LO_PERIOD)


def test_reading_run_at_another_lo():
    f_lo = 4.488e9
    gammas = {code: {phase: complex(-0.02 * code, 0.003 * phase / 90) for phase in TRIM_PHASES}
              for code in (1, 6)}
    fake = SteppedPort(gammas)
    readings, drift = trimbench.reading_run(fake, "reading", conditions(), [1, 6], f_lo)
    for code in (1, 6):
        for phase in TRIM_PHASES:
            assert readings[code][phase] == pytest.approx(gammas[code][phase], abs=1e-6)
    assert drift < 1e-6
    _, steps, stop, start = fake.calls[0]
    assert steps[1][0] == pytest.approx(67 / f_lo)
    assert (start, stop) == (pytest.approx(34 / f_lo), pytest.approx(99 / f_lo))


def test_reading_run_reports_an_unsettled_segment():
    gammas = {code: {phase: 0.05 for phase in TRIM_PHASES} for code in (3, 4)}
    readings, drift = trimbench.reading_run(SteppedPort(gammas, settle_error=0.1),
                                            "reading", conditions(), [3, 4])
    assert 1e-4 < drift < 0.01


def test_admittance_of_matched_and_half_ohms():
    assert trimbench.admittance(0) == pytest.approx(0.01)
    assert trimbench.admittance(-1 / 3) == pytest.approx(0.02)


def test_port_gammas_reads_each_tone(tmp_path):
    start, stop = 0.0, 2 / 132e6
    time = np.arange(start, stop + 1e-12, 1e-12)
    tones = [(3.168e9, -20.0, 0.0), (3.234e9, -20.0, 0.0)]
    gammas = {3.168e9: 0.2 + 0.1j, 3.234e9: -0.05j}
    emf = np.zeros_like(time)
    port = np.zeros_like(time)
    for freq, _, _ in tones:
        emf += tone(time, 0.02, freq)
        port += np.real(0.01 * (1 + gammas[freq]) * np.exp(2j * np.pi * freq * time))
    write_waves(tmp_path / "w.txt", time, {
        "v(srp)": emf / 2, "v(srn)": -emf / 2, "v(rfp)": port / 2, "v(rfn)": -port / 2,
    })
    found = trimbench.port_gammas(read_wrdata(tmp_path / "w.txt"), tones, start, stop)
    for freq, gamma in gammas.items():
        assert found[freq] == pytest.approx(gamma, abs=1e-5)


def test_trim_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert trimbench.main() == 1
    assert "environment incomplete" in capsys.readouterr().err
