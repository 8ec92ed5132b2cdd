"""Tables of the Dayring long records, read back from the run folders that make records leaves."""

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .bandgrouploss import LOSS_FILE as BAND_GROUP_LOSS_FILE
from .bandgrouploss import read_band_group_loss
from .bandloss import if_frequency, read_band_loss, sideband
from .bandtrim import BANDS
from .bench import BAND_LOS, GATE_THRESHOLD, GUARD_INTERVAL, TRIM_CODES, UNTRIMMED_CODE
from .measure import MeasureError, p1db, worst
from .post import HOP_BANDS, band_of, compression_curve
from .trim import band_select, read_band_readings, read_readings, select
from .trimrecord import read_band
from .twotone import CODE as TWO_TONE_CODE
from .twotone import WAVES_FILE as TWO_TONE_FILE
from .twotone import two_tone_figures, window
from .waves import read_text, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dayring.limits.toml"
GENERATOR = "python3 -m dayring.recordtables"

# the compression testbench holds TRIM = 0, its worst code
COMPRESSION_CODE = 0
COMPRESSION_CORNER = "slow_cold"

RUN_KEYS = ("command", "commit", "date", "wall_s", "user_s", "system_s", "exit")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

COLUMNS = {
    "s11_band": ("corner", "code", "picked", "frequency_ghz", "s11_db"),
    "band_loss": ("corner", "code", "sideband", "rf_ghz", "if_mhz", "conversion_loss_db"),
    "band_group_loss": ("corner", "code", "band", "lo_ghz", "sideband", "rf_ghz", "if_mhz",
                        "conversion_loss_db"),
    "compression": ("corner", "code", "input_dbm", "gain_db", "output_dbm"),
    "iip3": ("corner", "code", "source", "tone_dbm", "fundamental_out_dbm", "im3_out_dbm",
             "iip3_dbm"),
    "noise": ("corner", "code", "nf_ssb_db", "nf_frozen_db"),
    "iq_corners": ("corner", "gain_imbalance_db", "phase_error_deg", "irr_db", "loss_i_db",
                   "loss_q_db"),
    "iq_mismatch": ("corner", "sample", "gain_imbalance_db", "phase_error_deg", "irr_db",
                    "loss_i_db", "loss_q_db"),
    "iq_shared": ("corner", "s11_node_db", "gain_imbalance_db", "phase_error_deg", "irr_db",
                  "loss_i_db", "loss_q_db"),
    "iqrx_corners": ("corner", "band", "lo_ghz", "gain_imbalance_db", "phase_error_deg", "irr_db",
                     "loss_i_db", "loss_q_db", "loss_worst_db", "duty_ip_pct", "duty_qp_pct",
                     "duty_in_pct", "duty_qn_pct", "duty_worst_pct", "gate_quad_error_deg",
                     "lo_pin_ip_peak_v", "lo_pin_qp_peak_v", "lo_pin_in_peak_v", "lo_pin_qn_peak_v",
                     "lo_pin_min_peak_v", "power_mw"),
    "iqrx_mismatch": ("corner", "sample", "band", "irr_db", "phase_error_deg", "gain_imbalance_db",
                      "loss_worst_db", "duty_worst_pct", "gate_quad_error_deg",
                      "lo_pin_min_peak_v"),
    "iqrx_off": ("corner", "gate_max_mv", "if_max_mv", "supply_ua"),
    "hop": ("corner", "hop_phase_deg", "from_band", "to_band", "lop_settle_ns", "lon_settle_ns",
            "overlap", "overlap_max_pct", "overlap_if_pct", "if_dbm", "loss_db"),
}


def corner_names(limits=LIMITS):
    corners = [corner["name"] for corner in tomllib.loads(Path(limits).read_text()).get("corner", [])]
    if not corners:
        raise MeasureError(f"{limits}: no corners")
    return corners


def corner_of(folder_name, corners):
    """The corner whose name the run folder carries, alone or before a swept parameter."""
    found = [corner for corner in corners
             if folder_name == corner or folder_name.startswith(corner + "_")]
    if len(found) != 1:
        raise MeasureError(f"run folder {folder_name!r} names {len(found)} corners")
    return found[0]


# run files

def parse_run(text, name="run"):
    """{key: value} of a run file, every key present once, the times as numbers."""
    run = {}
    for number, row in enumerate(text.splitlines(), 1):
        if not row.strip():
            continue
        key, _, value = row.partition(" ")
        if key not in RUN_KEYS:
            raise MeasureError(f"{name}: line {number} has the unknown key {key!r}")
        if key in run:
            raise MeasureError(f"{name}: line {number} repeats {key}")
        run[key] = value.strip()
    missing = [key for key in RUN_KEYS if key not in run]
    if missing:
        raise MeasureError(f"{name}: no {', '.join(missing)} (the run did not finish)")
    for key in ("wall_s", "user_s", "system_s"):
        try:
            run[key] = float(run[key])
        except ValueError:
            raise MeasureError(f"{name}: {key} {run[key]!r} is not a number") from None
    try:
        run["exit"] = int(run["exit"])
    except ValueError:
        raise MeasureError(f"{name}: exit {run['exit']!r} is not a number") from None
    return run


def read_run(path, exits=(0,)):
    path = Path(path)
    text = read_text(path)
    run = parse_run(text, str(path))
    if run["exit"] not in exits:
        raise MeasureError(f"{path}: the run failed (exit {run['exit']}): {run['command']}")
    return run


def logged_figures(path):
    """{name: value} of the 'name = number' lines of a log, each name once."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    figures = {}
    for row in text.splitlines():
        found = FIGURE_LINE.match(row)
        if not found:
            continue
        name, value = found.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        if name in figures:
            raise MeasureError(f"{path}: {name} is printed twice")
        if not math.isfinite(number):
            raise MeasureError(f"{path}: {name} = {value}")
        figures[name] = number
    return figures


def required_figures(path, names):
    """{name: value} of the named figures of a log, each of which must be printed."""
    figures = logged_figures(path)
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def bench_folders(folder, bench, corners):
    """{corner: [run folders]} under FOLDER/spec/BENCH."""
    base = Path(folder) / "spec" / bench
    found = {}
    for path in sorted(base.iterdir()) if base.is_dir() else []:
        if path.is_dir():
            found.setdefault(corner_of(path.name, corners), []).append(path)
    if not found:
        raise MeasureError(f"{base}: no run folders")
    return found


def single_folders(folder, bench, corners, wanted):
    found = bench_folders(folder, bench, corners)
    missing = [corner for corner in wanted if corner not in found]
    if missing:
        raise MeasureError(f"{folder}: no {bench} run at {', '.join(missing)}")
    for corner in wanted:
        if len(found[corner]) != 1:
            raise MeasureError(f"{folder}: {len(found[corner])} {bench} runs at {corner}")
    return {corner: found[corner][0] for corner in wanted}


# the five records

def s11_record(folder, corners, wanted=None):
    """{corner: (picked code, band)} from the trim record runs."""
    picks = {}
    wanted = corners if wanted is None else wanted
    for corner, path in single_folders(folder, "trim_record", corners, wanted).items():
        code, _ = select(read_readings(path / "readings.txt"))
        picks[corner] = (code, read_band(path / "band.txt"))
    return picks


def s11_rows(picks):
    return [(corner, code, int(code == picked), f"{freq / 1e9:.3f}", f"{band[code][freq]:.3f}")
            for corner, (picked, band) in picks.items()
            for code in TRIM_CODES for freq in sorted(band[code])]


def band_loss_record(folder, corners, wanted, picks=None):
    """{corner: (code, {RF: loss})}; the code must be the trim record's pick where there is one."""
    losses = {}
    for corner, path in single_folders(folder, "band_loss", corners, wanted).items():
        code, by_tone = read_band_loss(path / "band_loss.txt")
        if picks is not None and corner in picks and picks[corner][0] != code:
            raise MeasureError(f"{path}: code {code}, the trim record picked {picks[corner][0]}")
        losses[corner] = (code, by_tone)
    return losses


def band_loss_rows(losses):
    return [(corner, code, sideband(rf), f"{rf / 1e9:.3f}", f"{if_frequency(rf) / 1e6:.0f}",
             f"{by_tone[rf]:.3f}")
            for corner, (code, by_tone) in losses.items() for rf in sorted(by_tone)]


BAND_GROUP_CORNERS = ("typ", "slow_hot")


def band_group_loss_record(folder, corners, wanted=BAND_GROUP_CORNERS):
    """{corner: (code, {band: {RF: loss}})}; the code must be the pick of the run's own
    band-group readings."""
    losses = {}
    for corner, path in single_folders(folder, "band_group_loss", corners, wanted).items():
        code, by_band = read_band_group_loss(path / BAND_GROUP_LOSS_FILE)
        picked, _ = band_select(read_band_readings(path / "readings.txt", BANDS))
        if picked != code:
            raise MeasureError(f"{path}: code {code}, its readings pick {picked}")
        losses[corner] = (code, by_band)
    return losses


def band_group_loss_rows(losses):
    return [(corner, code, band, f"{BAND_LOS[band] / 1e9:.3f}", sideband(rf, BAND_LOS[band]),
             f"{rf / 1e9:.3f}", f"{if_frequency(rf, BAND_LOS[band]) / 1e6:.0f}",
             f"{by_tone[rf]:.3f}")
            for corner, (code, by_band) in losses.items()
            for band, by_tone in sorted(by_band.items()) for rf in sorted(by_tone)]


def iip3_record(folder, corners, wanted):
    """{corner: [figures at each level, lowest level first]}, at least two levels a corner."""
    start, stop = window()
    found = bench_folders(folder, "two_tone", corners)
    runs = {}
    for corner in wanted:
        levels = [two_tone_figures(read_wrdata(path / TWO_TONE_FILE), start, stop)
                  for path in found.get(corner, [])]
        if len(levels) < 2:
            raise MeasureError(f"{folder}: {len(levels)} two-tone levels at {corner}, need 2")
        runs[corner] = sorted(levels, key=lambda figures: figures["tone_dbm"])
    return runs


MODEL_FIGURES = ("spec_tone_dbm", "spec_fundamental_out_dbm", "spec_im3_out_dbm", "iip3_dbm")


def model_iip3_record(folder, corners, wanted):
    """{corner: figures} of the model's IIP3 at the specification's tones, from the model
    testbench's log at each corner."""
    figures = {}
    for corner, path in single_folders(folder, "model", corners, wanted).items():
        logged = required_figures(path / "command.log", MODEL_FIGURES)
        figures[corner] = {
            "tone_dbm": logged["spec_tone_dbm"],
            "fundamental_out_dbm": logged["spec_fundamental_out_dbm"],
            "im3_out_dbm": logged["spec_im3_out_dbm"],
            "iip3_dbm": logged["iip3_dbm"],
        }
    return figures


def slope(low, high, key):
    """dB of change in KEY for each dB of input, between two levels."""
    step = high["tone_dbm"] - low["tone_dbm"]
    if step <= 0.5:
        raise MeasureError(f"levels {low['tone_dbm']:.2f} and {high['tone_dbm']:.2f} dBm "
                           "are too close for a slope")
    return (high[key] - low[key]) / step


def iip3_rows(record):
    runs, model = record
    rows = [(corner, TWO_TONE_CODE, "transistor", f"{figures['tone_dbm']:.2f}",
             f"{figures['fundamental_out_dbm']:.3f}", f"{figures['im3_out_dbm']:.3f}",
             f"{figures['iip3_dbm']:.2f}")
            for corner, levels in runs.items() for figures in levels]
    rows += [(corner, TWO_TONE_CODE, "model", f"{figures['tone_dbm']:.2f}",
              f"{figures['fundamental_out_dbm']:.3f}", f"{figures['im3_out_dbm']:.3f}",
              f"{figures['iip3_dbm']:.2f}")
             for corner, figures in model.items()]
    return rows


def compression_record(folder, corners):
    path = single_folders(folder, "compression", corners, [COMPRESSION_CORNER])[COMPRESSION_CORNER]
    powers, gains, outputs = compression_curve(read_wrdata(path / "compression.txt"))
    return powers, gains, outputs, p1db(powers, gains, reference_dbm=-30.0)


def compression_rows(curve):
    powers, gains, outputs, _ = curve
    return [(COMPRESSION_CORNER, COMPRESSION_CODE, f"{power:.2f}", f"{gain:.3f}", f"{output:.3f}")
            for power, gain, output in zip(powers, gains, outputs)]


def noise_record(folder, corners, picks):
    """{corner: (code, nf_ssb_db, nf_frozen_db)} at each corner's picked code."""
    results = {}
    for corner in corners:
        path = single_folders(Path(folder) / corner, "noise", corners, [corner])[corner]
        figures = required_figures(path / "run.log", ("nf_ssb_db", "nf_frozen_db", "trim_code"))
        code = round(figures["trim_code"])
        if abs(figures["trim_code"] - code) > 1e-6 or code not in TRIM_CODES:
            raise MeasureError(f"{path}/run.log: trim_code = {figures['trim_code']}")
        if corner not in picks or picks[corner][0] != code:
            picked = picks[corner][0] if corner in picks else "no code"
            raise MeasureError(f"{path}: run at code {code}, the trim record picked {picked}")
        results[corner] = (code, figures["nf_ssb_db"], figures["nf_frozen_db"])
    return results


def noise_rows(results):
    return [(corner, code, f"{ssb:.3f}", f"{frozen:.3f}")
            for corner, (code, ssb, frozen) in results.items()]


# I/Q pair records

IRR_LIMIT_DB = 30.0
IQ_FIGURES = ("gain_imbalance_db", "phase_error_deg", "irr_db", "loss_i_db", "loss_q_db")
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


def post_figures(path, names):
    """The named figures that a bench's post script printed into post.log."""
    return required_figures(Path(path) / "post.log", names)


def iq_corners_record(folder, corners):
    """{corner: figures} of the pair at nominal, one run at every corner."""
    return {corner: post_figures(path, IQ_FIGURES)
            for corner, path in single_folders(folder, "iq", corners, corners).items()}


def iq_mismatch_record(folder, corners, corner="typ"):
    """[(sample, figures)] of the mismatch run, the nominal case as sample 0."""
    found = bench_folders(folder, "iq", corners)
    samples = []
    for path in found.get(corner, []):
        if path.name == corner:
            number = 0
        else:
            match = SAMPLE_FOLDER.match(path.name)
            if not match or match.group(1) != corner:
                raise MeasureError(f"{path}: not a sample folder of {corner}")
            number = int(match.group(2))
        samples.append((number, post_figures(path, IQ_FIGURES)))
    samples.sort()
    numbers = [number for number, _ in samples]
    if len(numbers) < 2 or numbers != list(range(len(numbers))):
        raise MeasureError(f"{folder}: samples {numbers} at {corner}, expected 0 to N")
    return samples


def iq_shared_record(folder, corners, corner="typ"):
    path = single_folders(folder, "iq_shared", corners, [corner])[corner]
    return {corner: post_figures(path, ("s11_node_db",) + IQ_FIGURES)}


def iq_values(figures, names=IQ_FIGURES):
    return tuple(f"{figures[name]:.3f}" for name in names)


def iq_corners_rows(record):
    return [(corner,) + iq_values(figures) for corner, figures in record.items()]


def iq_mismatch_rows(samples):
    return [("typ", number) + iq_values(figures) for number, figures in samples]


def iq_shared_rows(record):
    return [(corner,) + iq_values(figures, ("s11_node_db",) + IQ_FIGURES)
            for corner, figures in record.items()]


# I/Q down-converter records

IQRX_FIGURES = COLUMNS["iqrx_corners"][3:]
IQRX_MISMATCH_FIGURES = COLUMNS["iqrx_mismatch"][3:]
IQRX_OFF_FIGURES = COLUMNS["iqrx_off"][1:]
IQRX_MISMATCH_BAND = 3
IQRX_FOLDER = re.compile(r"^(\w+?)_flo_(\d+(?:\.\d*)?(?:[eE][+-]?\d+)?)(?:_sample_(\d+))?$")


def iqrx_run(path, corner):
    """(band, sample) of a down-converter run folder, which names its corner, the LO that --at
    set and any mismatch sample, the nominal case as sample 0."""
    match = IQRX_FOLDER.match(path.name)
    if not match or match.group(1) != corner:
        raise MeasureError(f"{path}: not an flo run of {corner}")
    try:
        band = band_of(float(match.group(2)))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return band, int(match.group(3) or 0)


def iqrx_corners_record(folder, corners, bands=BANDS):
    """{(corner, band): figures} of the down-converter at nominal, one run at every corner and
    band."""
    record = {}
    for corner, paths in bench_folders(folder, "iqrx", corners).items():
        for path in paths:
            band, sample = iqrx_run(path, corner)
            if sample:
                raise MeasureError(f"{path}: a mismatch sample, the corner record runs nominal")
            if (corner, band) in record:
                raise MeasureError(f"{folder}: two iqrx runs at {corner} in band #{band}")
            record[(corner, band)] = post_figures(path, IQRX_FIGURES)

    def order(key):
        return list(corners).index(key[0]), key[1]

    expected = {(corner, band) for corner in corners for band in bands}
    missing = sorted(expected - set(record), key=order)
    extra = sorted(set(record) - expected, key=order)
    if missing or extra:
        listed = ", ".join(f"{corner} in band #{band}" for corner, band in missing + extra)
        raise MeasureError(f"{folder}: iqrx runs {'missing' if missing else 'not asked for'}: "
                           f"{listed}")
    return {key: record[key] for key in sorted(record, key=order)}


def iqrx_mismatch_record(folder, corners, corner="typ", band=IQRX_MISMATCH_BAND):
    """[(sample, figures)] of the mismatch run in one band, the nominal case as sample 0."""
    found = bench_folders(folder, "iqrx", corners)
    samples = []
    for path in found.get(corner, []):
        run_band, number = iqrx_run(path, corner)
        if run_band != band:
            raise MeasureError(f"{path}: a run in band #{run_band}, the record is of band #{band}")
        samples.append((number, post_figures(path, IQRX_FIGURES)))
    samples.sort(key=lambda item: item[0])
    numbers = [number for number, _ in samples]
    if len(numbers) < 2 or numbers != list(range(len(numbers))):
        raise MeasureError(f"{folder}: samples {numbers} at {corner}, expected 0 to N")
    return samples


def iqrx_off_record(folder, corners):
    """{corner: figures} of the down-converter with EN low, which the deck itself prints."""
    return {corner: required_figures(path / "run.log", IQRX_OFF_FIGURES)
            for corner, path in single_folders(folder, "iqrx_off", corners, corners).items()}


def iqrx_corners_rows(record):
    return [(corner, band, f"{BAND_LOS[band] / 1e9:.3f}") + iq_values(figures, IQRX_FIGURES)
            for (corner, band), figures in record.items()]


def iqrx_mismatch_rows(samples, corner="typ", band=IQRX_MISMATCH_BAND):
    return [(corner, number, band) + iq_values(figures, IQRX_MISMATCH_FIGURES)
            for number, figures in samples]


# With EN low every figure is far below a unit, so they keep four significant digits in place of
# three decimals.
def iqrx_off_rows(record):
    return [(corner,) + tuple(f"{figures[name]:.4g}" for name in IQRX_OFF_FIGURES)
            for corner, figures in record.items()]


# band hop record

HOP_CORNERS = ("typ", "slow_hot")
HOP_PHASES = tuple(range(0, 360, 45))
HOP_FIGURES = ("ns", "phase_deg", "lop_settle_ns", "lon_settle_ns", "overlap_any",
               "overlap_max_pct", "overlap_if_pct", "if_dbm", "loss_db")
HOP_FOLDER = re.compile(r"^(\w+?)_hop_phase_(-?\d+(?:\.\d*)?)$")
PHASE_SLACK_DEG = 0.5


def hop_record(folder, corners, wanted=HOP_CORNERS, phases=HOP_PHASES):
    """{(corner, phase): [figures of each hop]} of every corner and LO phase, each run's own
    phase checked against the phase that its LO hopped at."""
    found = bench_folders(folder, "hop", corners)
    record = {}
    for corner, paths in found.items():
        for path in paths:
            match = HOP_FOLDER.match(path.name)
            if not match or match.group(1) != corner:
                raise MeasureError(f"{path}: not a hop_phase run of {corner}")
            phase = float(match.group(2))
            names = [f"hop{number}_{name}" for number in (1, 2) for name in HOP_FIGURES]
            logged = post_figures(path, names)
            hops = [{name: logged[f"hop{number}_{name}"] for name in HOP_FIGURES}
                    for number in (1, 2)]
            for number, figures in enumerate(hops, 1):
                slip = (figures["phase_deg"] - phase + 180) % 360 - 180
                if abs(slip) > PHASE_SLACK_DEG:
                    raise MeasureError(f"{path}: hop {number} at {figures['phase_deg']:.2f} deg, "
                                       f"the run asked for {phase:g}")
            record[(corner, phase)] = hops
    expected = {(corner, float(phase)) for corner in wanted for phase in phases}
    missing = sorted(expected - set(record))
    extra = sorted(set(record) - expected)
    if missing or extra:
        listed = ", ".join(f"{corner} at {phase:g} deg" for corner, phase in missing + extra)
        raise MeasureError(f"{folder}: hop runs {'missing' if missing else 'not asked for'}: "
                           f"{listed}")
    return {key: record[key] for key in sorted(record, key=lambda key: (
        list(wanted).index(key[0]), key[1]))}


def hop_rows(record):
    rows = []
    for (corner, phase), hops in record.items():
        for (before, after), figures in zip(HOP_BANDS, hops):
            rows.append((corner, f"{phase:.0f}", before, after,
                         f"{figures['lop_settle_ns']:.3f}", f"{figures['lon_settle_ns']:.3f}",
                         "yes" if figures["overlap_any"] else "no",
                         f"{figures['overlap_max_pct']:.2f}", f"{figures['overlap_if_pct']:.2f}",
                         f"{figures['if_dbm']:.2f}", f"{figures['loss_db']:.3f}"))
    return rows


def hop_text(record):
    header = ("Corner", "Phase (deg)", "Hop", "lop settle (ns)", "lon settle (ns)",
              "Overlap max (%)", "Overlap in IF period (%)", "IF (dBm)", "Loss (dB)")
    rows = [(corner, phase, f"#{before} to #{after}", lop, lon, largest, steady, power, loss)
            for corner, phase, before, after, lop, lon, _, largest, steady, power, loss
            in hop_rows(record)]
    settles = [(max(figures["lop_settle_ns"], figures["lon_settle_ns"]), corner, phase, bands)
               for (corner, phase), hops in record.items()
               for bands, figures in zip(HOP_BANDS, hops)]
    worst, corner, phase, (before, after) = max(settles, key=lambda item: item[0])
    overlapping = sum(1 for hops in record.values() for figures in hops if figures["overlap_any"])
    guard = GUARD_INTERVAL * 1e9
    summary = (f"Slowest re-settling {worst:.3f} ns ({corner}, {phase:g} deg, band #{before} to "
               f"#{after}), {'inside' if worst < guard else 'outside'} the guard interval of "
               f"{guard:.2f} ns. Both gates are above {GATE_THRESHOLD} V together after "
               f"{overlapping} of {len(settles)} hops.")
    return [rst_table(header, rows), summary]


def spread(values):
    values = np.asarray(values, dtype=float)
    return values.min(), values.max(), values.mean(), values.std(ddof=1)


IQ_HEADER = ("Gain imbalance (dB)", "Phase error (deg)", "IRR (dB)", "I loss (dB)", "Q loss (dB)")


def iq_corners_text(record):
    return [rst_table(("Corner",) + IQ_HEADER, iq_corners_rows(record))]


def iq_mismatch_text(samples):
    drawn = [(number, figures) for number, figures in samples if number > 0]
    rows = []
    for name, label in zip(IQ_FIGURES, IQ_HEADER):
        low, high, mean, sigma = spread([figures[name] for _, figures in drawn])
        rows.append((label, f"{low:.3f}", f"{high:.3f}", f"{mean:.3f}", f"{sigma:.3f}"))
    worst_number, worst_figures = min(drawn, key=lambda item: item[1]["irr_db"])
    under = [number for number, figures in drawn if figures["irr_db"] < IRR_LIMIT_DB]
    return [rst_table(("Figure", "Lowest", "Highest", "Mean", "Sigma"), rows),
            f"{len(drawn)} samples at typ, lowest IRR {worst_figures['irr_db']:.2f} dB "
            f"(sample {worst_number}), {len(under)} under {IRR_LIMIT_DB:.0f} dB"
            + (f" (samples {', '.join(map(str, under))})" if under else "")]


def iq_shared_text(record):
    return [rst_table(("Corner", "S11 at the node (dB)") + IQ_HEADER, iq_shared_rows(record))]


IQRX_ROW_SAMPLES = 8
IQRX_LABELS = {
    "irr_db": "IRR (dB)",
    "phase_error_deg": "Phase error (deg)",
    "gain_imbalance_db": "Gain imbalance (dB)",
    "loss_i_db": "I loss (dB)",
    "loss_q_db": "Q loss (dB)",
    "loss_worst_db": "Worse loss (dB)",
    "duty_ip_pct": "Duty ip (%)",
    "duty_qp_pct": "Duty qp (%)",
    "duty_in_pct": "Duty in (%)",
    "duty_qn_pct": "Duty qn (%)",
    "duty_worst_pct": "Duty furthest from 50 % (%)",
    "gate_quad_error_deg": "Gate quadrature error (deg)",
    "lo_pin_min_peak_v": "Smallest LO pin peak (V)",
    "power_mw": "Power (mW)",
}
IQRX_TABLES = (
    ("irr_db", "gain_imbalance_db", "phase_error_deg", "loss_i_db", "loss_q_db", "power_mw"),
    ("duty_ip_pct", "duty_qp_pct", "duty_in_pct", "duty_qn_pct", "gate_quad_error_deg",
     "lo_pin_min_peak_v"),
)


def under_limit(items):
    """Text naming the items whose IRR is under the limit."""
    under = [name for name, figures in items if figures["irr_db"] < IRR_LIMIT_DB]
    return f"{len(under)} under {IRR_LIMIT_DB:.0f} dB" + (f" ({', '.join(under)})" if under else "")


def iqrx_corners_text(record):
    blocks = [rst_table(("Corner", "Band", "LO (GHz)") + tuple(IQRX_LABELS[name] for name in names),
                        [(corner, f"#{band}", f"{BAND_LOS[band] / 1e9:.3f}")
                         + iq_values(figures, names)
                         for (corner, band), figures in record.items()])
              for names in IQRX_TABLES]
    runs = [(f"{corner} in band #{band}", figures) for (corner, band), figures in record.items()]
    lowest, lowest_figures = min(runs, key=lambda item: item[1]["irr_db"])
    lossiest, lossiest_figures = max(runs, key=lambda item: item[1]["loss_worst_db"])
    skewed, skewed_figures = max(runs, key=lambda item: abs(item[1]["duty_worst_pct"] - 50))
    blocks.append(f"Lowest IRR {lowest_figures['irr_db']:.2f} dB ({lowest}), {under_limit(runs)}. "
                  f"Worst loss {lossiest_figures['loss_worst_db']:.2f} dB ({lossiest}), duty "
                  f"furthest from 50 % {skewed_figures['duty_worst_pct']:.2f} % ({skewed}).")
    return blocks


def iqrx_mismatch_text(samples, band=IQRX_MISMATCH_BAND):
    drawn = [(number, figures) for number, figures in samples if number > 0]
    rows = []
    for name in IQRX_MISMATCH_FIGURES:
        low, high, mean, sigma = spread([figures[name] for _, figures in drawn])
        rows.append((IQRX_LABELS[name], f"{low:.3f}", f"{high:.3f}", f"{mean:.3f}", f"{sigma:.3f}"))
    named = [(f"sample {number}", figures) for number, figures in drawn]
    worst_number, worst_figures = min(drawn, key=lambda item: item[1]["irr_db"])
    summary = (f"{len(drawn)} samples at typ in band #{band}, lowest IRR "
               f"{worst_figures['irr_db']:.2f} dB (sample {worst_number}), {under_limit(named)}.")
    row_samples = [figures for number, figures in drawn if number <= IQRX_ROW_SAMPLES]
    if len(row_samples) == IQRX_ROW_SAMPLES:
        summary += (f" Samples 1 to {IQRX_ROW_SAMPLES}, which the CI row runs, reach down to "
                    f"{min(figures['irr_db'] for figures in row_samples):.2f} dB.")
    return [rst_table(("Figure", "Lowest", "Highest", "Mean", "Sigma"), rows), summary]


def iqrx_off_text(record):
    return [rst_table(("Corner", "Largest ring-gate excursion (mV)", "Largest IF excursion (mV)",
                       "Supply current (uA)"), iqrx_off_rows(record))]


# writers

def csv_text(name, rows, comments):
    columns = COLUMNS[name]
    for row in rows:
        if len(row) != len(columns):
            raise MeasureError(f"{name}: a row of {len(row)} fields against {len(columns)} columns")
    buffer = io.StringIO()
    for comment in comments:
        buffer.write(f"# {comment}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows(rows)
    return buffer.getvalue()


def read_csv(path, name):
    """Rows of a record table as dicts, the columns checked against the expected ones."""
    path = Path(path)
    text = read_text(path)
    body = [row for row in text.splitlines() if row.strip() and not row.startswith("#")]
    if not body:
        raise MeasureError(f"{path}: no header line")
    reader = csv.reader(body)
    header = tuple(next(reader))
    if header != COLUMNS[name]:
        raise MeasureError(f"{path}: columns {','.join(header)}, expected {','.join(COLUMNS[name])}")
    rows = []
    for number, row in enumerate(reader, 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: data row {number} has {len(row)} fields")
        rows.append(dict(zip(header, row)))
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    return rows


def run_comments(runs):
    lines = []
    for run in runs:
        lines.append(f"Run: {run['command']}")
        lines.append(f"  on commit {run['commit']}, {run['date']}")
    return lines


def rst_table(header, rows):
    cells = [[str(cell) for cell in header]] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule])


def duration(seconds):
    return f"{seconds:.1f} s" if seconds < 60 else f"{seconds / 60:.1f} min"


def run_table(runs):
    rows = []
    for name, run in runs:
        cpu = run["user_s"] + run["system_s"]
        rows.append((name, run["commit"], run["date"], duration(run["wall_s"]), duration(cpu)))
    return rst_table(("Record", "Commit", "Date (UTC)", "Wall time", "CPU time"), rows)


# text of each record for the document

def s11_text(picks):
    summary = []
    for corner, (picked, band) in picks.items():
        before_tone, before = worst(band[UNTRIMMED_CODE])
        after_tone, after = worst(band[picked])
        summary.append((corner, picked, f"{before:.2f}", f"{before_tone / 1e9:.3f}",
                        f"{after:.2f}", f"{after_tone / 1e9:.3f}"))
    blocks = [rst_table(("Corner", "Picked code", "Before trim, worst (dB)", "at (GHz)",
                         "After trim, worst (dB)", "at (GHz)"), summary)]
    blocks.append(rst_table(
        ("Corner",) + tuple(f"code {code}" for code in TRIM_CODES),
        [(corner,) + tuple(f"{worst(band[code])[1]:.2f}" + "*" * (code == picked)
                           for code in TRIM_CODES)
         for corner, (picked, band) in picks.items()]))
    tones = sorted(next(iter(picks.values()))[1][UNTRIMMED_CODE])
    header = ["Frequency (GHz)"]
    for corner, (picked, _) in picks.items():
        header += [f"{corner} code {UNTRIMMED_CODE}", f"{corner} code {picked}"]
    blocks.append(rst_table(header, [
        [f"{freq / 1e9:.3f}"] + [f"{band[code][freq]:.2f}" for _, (picked, band) in picks.items()
                                 for code in (UNTRIMMED_CODE, picked)]
        for freq in tones]))
    return blocks


def band_loss_text(losses):
    corners = list(losses)
    header = ["RF (GHz)", "Sideband", "IF (MHz)"] + [
        f"{corner} code {losses[corner][0]} (dB)" for corner in corners]
    tones = sorted(losses[corners[0]][1])
    rows = [[f"{rf / 1e9:.3f}", sideband(rf), f"{if_frequency(rf) / 1e6:.0f}"]
            + [f"{losses[corner][1][rf]:.2f}" for corner in corners] for rf in tones]
    return [rst_table(header, rows)]


def band_group_loss_text(losses):
    corners = list(losses)
    summary = []
    for corner, (code, by_band) in losses.items():
        for band, by_tone in sorted(by_band.items()):
            best = min(by_tone, key=by_tone.get)
            worst_tone = max(by_tone, key=by_tone.get)
            summary.append((corner, code, f"#{band}", f"{by_tone[best]:.2f}", f"{best / 1e9:.3f}",
                            f"{by_tone[worst_tone]:.2f}", f"{worst_tone / 1e9:.3f}"))
    header = ["Band", "RF (GHz)", "Sideband", "IF (MHz)"] + [
        f"{corner} code {losses[corner][0]} (dB)" for corner in corners]
    rows = []
    for band, by_tone in sorted(losses[corners[0]][1].items()):
        lo = BAND_LOS[band]
        rows += [[f"#{band}", f"{rf / 1e9:.3f}", sideband(rf, lo), f"{if_frequency(rf, lo) / 1e6:.0f}"]
                 + [f"{losses[corner][1][band][rf]:.2f}" for corner in corners]
                 for rf in sorted(by_tone)]
    return [rst_table(("Corner", "Code", "Band", "Best (dB)", "at (GHz)", "Worst (dB)", "at (GHz)"),
                      summary),
            rst_table(header, rows)]


def iip3_text(record):
    runs, model = record
    rows = []
    slopes = []
    for corner, levels in runs.items():
        for figures in levels:
            rows.append((corner, TWO_TONE_CODE, f"{figures['tone_dbm']:.1f}",
                         f"{figures['fundamental_out_dbm']:.2f}",
                         f"{figures['im3_low_out_dbm']:.2f}", f"{figures['im3_high_out_dbm']:.2f}",
                         f"{figures['gain_db']:.2f}", f"{figures['iip3_dbm']:.2f}",
                         f"{model[corner]['iip3_dbm']:.2f}"))
        low, high = levels[0], levels[-1]
        slopes.append((corner, f"{low['tone_dbm']:.1f} to {high['tone_dbm']:.1f}",
                       f"{slope(low, high, 'fundamental_out_dbm'):.3f}",
                       f"{slope(low, high, 'im3_low_out_dbm'):.3f}",
                       f"{slope(low, high, 'im3_high_out_dbm'):.3f}"))
    return [
        rst_table(("Corner", "Code", "Tone (dBm)", "Fundamental out (dBm)",
                   "IM3 at 127.875 MHz (dBm)", "IM3 at 140.25 MHz (dBm)", "Gain (dB)",
                   "IIP3 (dBm)", "Model IIP3 (dBm)"), rows),
        rst_table(("Corner", "Levels (dBm)", "Fundamental slope (dB/dB)", "IM3 low slope (dB/dB)",
                   "IM3 high slope (dB/dB)"), slopes),
    ]


def compression_text(curve):
    powers, gains, outputs, point = curve
    rows = [(f"{power:.2f}", f"{gain:.3f}", f"{gain - gains[0]:+.3f}", f"{output:.2f}")
            for power, gain, output in zip(powers, gains, outputs)]
    return [rst_table(("Input (dBm)", "Gain (dB)", "Change from -30 dBm (dB)", "Output (dBm)"),
                      rows), f"P1dB = {point:.2f} dBm"]


def noise_text(results):
    return [rst_table(("Corner", "Code", "SSB NF estimate (dB)", "Frozen-switch NF (dB)"),
                      [(corner, code, f"{ssb:.2f}", f"{frozen:.2f}")
                       for corner, (code, ssb, frozen) in results.items()])]


# all tables

def tables(records_dir, out_dir, command, pair=False, hop=False, band_group=False, iqrx=False):
    """Write the CSV tables of every record that ran, and return (text for the document, failures).
    With pair, the I/Q pair's records (make iq-records) in place of the single macro's, with
    iqrx, the I/Q down-converter's (make iqrx-records), with hop, the band hop record (make hop)
    alone, and with band_group, the band-group loss record (make records-band-group-loss)
    alone."""
    records_dir = Path(records_dir)
    out_dir = Path(out_dir)
    corners = corner_names()
    worst_loss = ["typ", "slow_hot"]
    two_tone_corners = ["typ", "slow_cold", "slow_hot"]
    blocks = []
    failures = []
    runs = []
    picks = None

    def record(name, title, run_names, measure, rows, text, exits=(0,)):
        try:
            these = [(run_name, read_run(records_dir / f"{run_name}.run", exits))
                     for run_name in run_names]
            result = measure()
            table_rows = rows(result)
        except MeasureError as error:
            failures.append(f"{title}: {error}")
            blocks.append(f"{title}\n\nFAILED: {error}")
            return None
        runs.extend(these)
        comments = [f"Generated by {command}, do not edit",
                    *run_comments([run for _, run in these])]
        out_dir.mkdir(parents=True, exist_ok=True)
        (out_dir / f"{name}.csv").write_text(csv_text(name, table_rows, comments))
        blocks.append("\n\n".join([title] + text(result)))
        return result

    def finish():
        if runs:
            blocks.insert(0, "Runs\n\n" + run_table(runs))
        return "\n\n\n".join(blocks) + "\n", failures

    if hop:
        record("hop", "Band hop", ["hop"], lambda: hop_record(records_dir / "hop", corners),
               hop_rows, hop_text)
        return finish()

    if band_group:
        record("band_group_loss", "Conversion loss over band group 1", ["band_group_loss"],
               lambda: band_group_loss_record(records_dir / "band_group_loss", corners),
               band_group_loss_rows, band_group_loss_text)
        return finish()

    if pair:
        record("iq_corners", "I/Q pair at every corner", ["iq_corners"],
               lambda: iq_corners_record(records_dir / "iq_corners", corners),
               iq_corners_rows, iq_corners_text)
        # signoff sim exits 1 when a sample misses the row's limit. Every sample must still
        # have printed its figures, so a sample that failed to simulate is refused all the same.
        record("iq_mismatch", "I/Q pair over mismatch", ["iq_mismatch"],
               lambda: iq_mismatch_record(records_dir / "iq_mismatch", corners),
               iq_mismatch_rows, iq_mismatch_text, exits=(0, 1))
        record("iq_shared", "I/Q pair on one shared RF node", ["iq_shared"],
               lambda: iq_shared_record(records_dir / "iq_shared", corners),
               iq_shared_rows, iq_shared_text)
        return finish()

    if iqrx:
        # signoff sim judges every value that a run prints against every row of the figure, the
        # rows of another band or corner included, and exits 1 on any miss or on a value that it
        # takes to lack its unit's prefix (if_max_mv with EN low). A record lists such values
        # rather than refusing them, but every run must still have printed each figure, so a run
        # that failed to simulate is refused all the same.
        record("iqrx_corners", "I/Q down-converter at every corner and band", ["iqrx_corners"],
               lambda: iqrx_corners_record(records_dir / "iqrx_corners", corners),
               iqrx_corners_rows, iqrx_corners_text, exits=(0, 1))
        record("iqrx_mismatch", "I/Q down-converter over mismatch", ["iqrx_mismatch"],
               lambda: iqrx_mismatch_record(records_dir / "iqrx_mismatch", corners),
               iqrx_mismatch_rows, iqrx_mismatch_text, exits=(0, 1))
        record("iqrx_off", "I/Q down-converter with EN low", ["iqrx_off"],
               lambda: iqrx_off_record(records_dir / "iqrx_off", corners),
               iqrx_off_rows, iqrx_off_text, exits=(0, 1))
        return finish()

    picks = record("s11_band", "S11 over the band", ["s11"],
                   lambda: s11_record(records_dir / "s11", corners), s11_rows, s11_text)
    record("band_loss", "Conversion loss over the band", ["band_loss"],
           lambda: band_loss_record(records_dir / "band_loss", corners, worst_loss, picks),
           band_loss_rows, band_loss_text)
    record("iip3", "Two-tone IIP3", ["iip3", "model"],
           lambda: (iip3_record(records_dir / "iip3", corners, two_tone_corners),
                    model_iip3_record(records_dir / "model", corners, two_tone_corners)),
           iip3_rows, iip3_text)
    record("compression", "Compression", ["compression"],
           lambda: compression_record(records_dir / "compression", corners),
           compression_rows, compression_text)

    def noise():
        if picks is None:
            raise MeasureError("no trim picks, because the S11 record failed")
        return noise_record(records_dir / "noise", corners, picks)

    record("noise", "Noise estimate", [f"noise_{corner}" for corner in corners], noise,
           noise_rows, noise_text)

    return finish()


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=GENERATOR, description="Tables of the long transistor records.")
    commands = parser.add_subparsers(dest="action", required=True)
    code_parser = commands.add_parser("code", help="the code that a trim record run picked")
    code_parser.add_argument("record_dir")
    code_parser.add_argument("corner")
    table_parser = commands.add_parser("tables", help="CSV tables and the text of the records")
    table_parser.add_argument("records_dir")
    table_parser.add_argument("out_dir")
    choice = table_parser.add_mutually_exclusive_group()
    choice.add_argument("--pair", action="store_true",
                        help="the I/Q pair's records in place of the single macro's")
    choice.add_argument("--iqrx", action="store_true",
                        help="the I/Q down-converter's records in place of the single macro's")
    choice.add_argument("--hop", action="store_true", help="the band hop record alone")
    choice.add_argument("--band-group", action="store_true",
                        help="the band-group loss record alone")
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "code":
            corner = arguments.corner
            path = single_folders(arguments.record_dir, "trim_record", corner_names(), [corner])
            code, _ = select(read_readings(path[corner] / "readings.txt"))
            print(code)
            return 0
        command = f"{GENERATOR} tables {arguments.records_dir} {arguments.out_dir}"
        if arguments.pair:
            command += " --pair"
        if arguments.iqrx:
            command += " --iqrx"
        if arguments.hop:
            command += " --hop"
        if arguments.band_group:
            command += " --band-group"
        text, failures = tables(arguments.records_dir, arguments.out_dir, command, arguments.pair,
                                arguments.hop, arguments.band_group, arguments.iqrx)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
