"""Dayring band-group loss testbench: the band-group pick, then the loss of every tone of band group 1."""

import sys
from pathlib import Path

from .bandloss import band_tone, if_frequency, sideband
from .bandtrim import BANDS, band_group_pick
from .bench import BAND_LOS, band_tones
from .measure import MeasureError
from .post import emit
from .trim import coded_lines, integer_field, number_field
from .trimbench import Conditions, Runner, loss_at, run_command, signoff_run, tester_conditions
from .waves import read_text

# The LOs of bands #2 and #3 are band #1's moved by multiples of 132 MHz, so every tone is again
# on the 66 MHz grid and two tones of one run would put products on each other's IF line. We
# therefore run one tone a run, as the band loss testbench does.
LOSS_FILE = "band_group_loss.txt"
LOSS_FIELDS = "code, band, RF in Hz, conversion loss in dB"


def loss_tones(band):
    """The eight tones of a band off its LO, band #1's moved by the LO difference."""
    low, high = band_tones(band)
    return tuple(sorted(low + high))


# loss file

def write_band_group_loss(path, code, losses, comments=()):
    rows = [f"# {comment}" for comment in comments]
    rows.append("# code  band  rf_hz  conversion_loss_db")
    rows += [f"{code} {band} {rf:.6e} {losses[band][rf]:.6f}"
             for band in sorted(losses) for rf in sorted(losses[band])]
    Path(path).write_text("\n".join(rows) + "\n")


def parse_band_group_loss(text, name="band-group loss"):
    """(code, {band: {RF in Hz: loss in dB}}) with one code throughout and every tone of every
    band present once."""
    codes = set()
    losses = {band: {} for band in BANDS}
    for number, where, code, fields in coded_lines(text, name, 4, LOSS_FIELDS):
        band = integer_field(fields[1], "band", where)
        if band not in losses:
            raise MeasureError(f"{where}: band {band} is not one of {', '.join(map(str, BANDS))}")
        rf = band_tone(number_field(fields[2], "RF frequency", where), where, loss_tones(band),
                       f"the eight band #{band} tones off its LO")
        if rf in losses[band]:
            raise MeasureError(f"{where}: band #{band} at {rf:g} Hz appears twice")
        codes.add(code)
        losses[band][rf] = number_field(fields[3], "conversion loss", where)

    if len(codes) != 1:
        raise MeasureError(f"{name}: {len(codes)} codes, expected exactly one")
    absent = [f"band #{band} at {tone / 1e9:.3f} GHz"
              for band in BANDS for tone in loss_tones(band) if tone not in losses[band]]
    if absent:
        raise MeasureError(f"{name}: no loss for {', '.join(absent)}")
    return codes.pop(), losses


def read_band_group_loss(path):
    path = Path(path)
    return parse_band_group_loss(read_text(path), str(path))


# the bench

def band_group_loss_bench(folder, header_path, netlist, temp, vdd, source):
    runner = Runner(folder, netlist)
    corner = Conditions(f"{temp:g} C, {vdd:g} V", header_path, temp, vdd)
    tester = tester_conditions(folder, header_path)

    # band-group readings at the tester's temperature and supply
    code, _, drift = band_group_pick(runner, folder, tester, source)
    emit("code", code)

    # every band tone at the corner's own temperature and supply, with its band's LO
    losses = {}
    for band in BANDS:
        lo = BAND_LOS[band]
        losses[band] = {}
        for rf in loss_tones(band):
            loss = loss_at(runner, corner, code, rf, name=f"loss_band{band}_{rf / 1e6:.0f}", f_lo=lo)
            losses[band][rf] = loss
            emit(f"band{band}_loss_{sideband(rf, lo)}_{if_frequency(rf, lo) / 1e6:.0f}_db", loss)
        emit(f"band{band}_loss_worst_db", max(losses[band].values()))

    write_band_group_loss(folder / LOSS_FILE, code, losses, comments=[
        f"Dayring conversion loss over band group 1 at code {code}, {temp:g} C, {vdd:g} V",
        f"Written by {source}",
    ])
    emit("loss_worst_db", max(max(by_tone.values()) for by_tone in losses.values()))
    emit("reading_drift", drift)


def main():
    def bench():
        folder, header, netlist, temp, vdd, source = signoff_run()
        band_group_loss_bench(folder, header, netlist, temp, vdd,
                              f"the band_group_loss testbench at {source}")

    return run_command(bench)


if __name__ == "__main__":
    sys.exit(main())
