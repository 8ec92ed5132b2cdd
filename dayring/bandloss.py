"""Dayring band loss testbench: conversion loss of every band tone off the LO at the trimmed code."""

import sys
from pathlib import Path

from .bench import F_LO, HIGH_TONES, LOW_TONES
from .measure import MeasureError
from .post import emit
from .trim import coded_lines, number_field
from .trimbench import (
    Conditions,
    Runner,
    loss_at,
    run_command,
    signoff_run,
    tester_conditions,
    tester_pick,
)
from .waves import read_text

# 3.432 GHz mixes to DC and is left out. One tone a run, because the LO and every tone sit on the
# 66 MHz grid, so each pair of tones has products on the IF lines that are read.
TONES = tuple(sorted(LOW_TONES + HIGH_TONES))
LOSS_FILE = "band_loss.txt"
LOSS_FIELDS = "code, RF in Hz, conversion loss in dB"
FREQUENCY_TOLERANCE = 1.0


def sideband(rf, f_lo=F_LO):
    if abs(rf - f_lo) < FREQUENCY_TOLERANCE:
        raise MeasureError(f"{rf:g} Hz is the LO frequency and has no sideband")
    return "lower" if rf < f_lo else "upper"


def if_frequency(rf, f_lo=F_LO):
    sideband(rf, f_lo)
    return abs(rf - f_lo)


# loss file

def write_band_loss(path, code, losses, comments=()):
    rows = [f"# {comment}" for comment in comments]
    rows.append("# code  rf_hz  conversion_loss_db")
    rows += [f"{code} {rf:.6e} {losses[rf]:.6f}" for rf in sorted(losses)]
    Path(path).write_text("\n".join(rows) + "\n")


def band_tone(value, where, tones=TONES, label="the eight band tones off the LO"):
    for tone in tones:
        if abs(value - tone) <= FREQUENCY_TOLERANCE:
            return tone
    raise MeasureError(f"{where}: {value:g} Hz is not one of {label}")


def parse_band_loss(text, name="band loss"):
    """(code, {RF in Hz: loss in dB}) with one code throughout and every tone present once."""
    codes = set()
    losses = {}
    for number, where, code, fields in coded_lines(text, name, 3, LOSS_FIELDS):
        rf = band_tone(number_field(fields[1], "RF frequency", where), where)
        if rf in losses:
            raise MeasureError(f"{where}: {rf:g} Hz appears twice")
        codes.add(code)
        losses[rf] = number_field(fields[2], "conversion loss", where)
    if len(codes) != 1:
        raise MeasureError(f"{name}: {len(codes)} codes, expected exactly one")
    absent = [f"{tone / 1e9:.3f}" for tone in TONES if tone not in losses]
    if absent:
        raise MeasureError(f"{name}: no loss at {', '.join(absent)} GHz")
    return codes.pop(), losses


def read_band_loss(path):
    path = Path(path)
    text = read_text(path)
    return parse_band_loss(text, str(path))


# the bench

def band_loss_bench(folder, header_path, netlist, temp, vdd, source):
    runner = Runner(folder, netlist)
    corner = Conditions(f"{temp:g} C, {vdd:g} V", header_path, temp, vdd)
    tester = tester_conditions(folder, header_path)

    code, _, _ = tester_pick(runner, folder, tester, f"the band loss testbench at {source}")
    emit("code", code)

    losses = {}
    for rf in TONES:
        losses[rf] = loss_at(runner, corner, code, rf, name=f"loss_{rf / 1e6:.0f}")
        emit(f"loss_{sideband(rf)}_{if_frequency(rf) / 1e6:.0f}_db", losses[rf])
    write_band_loss(folder / LOSS_FILE, code, losses, comments=[
        f"Dayring conversion loss over the band at code {code}, {temp:g} C, {vdd:g} V",
        f"Written by the band loss testbench at {source}",
    ])
    emit("loss_worst_db", max(losses.values()))


def main():
    return run_command(lambda: band_loss_bench(*signoff_run()))


if __name__ == "__main__":
    sys.exit(main())
