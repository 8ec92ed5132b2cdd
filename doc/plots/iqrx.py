"""Image rejection of the I/Q down-converter in each band and corner, and over mismatch."""

import argparse
import textwrap

import numpy as np

from common import LIMIT_STYLE, MeasureError, figure, run, save
from iq import COLOURS, CORNERS, IRR_LIMIT_DB, contour_panel, number, run_line

from dayring.recordtables import read_csv

BANDS = ("1", "2", "3")
MISMATCH_BAND = "3"
ROW_SAMPLES = 8


def draw(corners_path, mismatch_path, target):
    by_run = {(row["corner"], row["band"]): row for row in read_csv(corners_path, "iqrx_corners")}
    missing = [f"{corner} in band #{band}" for corner in CORNERS for band in BANDS
               if (corner, band) not in by_run]
    if missing:
        raise MeasureError(f"{corners_path}: no row at {', '.join(missing)}")
    rows = read_csv(mismatch_path, "iqrx_mismatch")
    elsewhere = sorted({row["band"] for row in rows} - {MISMATCH_BAND})
    if elsewhere:
        raise MeasureError(f"{mismatch_path}: samples in band #{', #'.join(elsewhere)}, "
                           f"the record is of band #{MISMATCH_BAND}")
    samples = [row for row in rows if row["sample"] != "0"]
    if len(samples) < ROW_SAMPLES:
        raise MeasureError(f"{mismatch_path}: {len(samples)} samples, "
                           f"at least {ROW_SAMPLES} expected")
    irr = np.array([number(row, "irr_db", mismatch_path) for row in samples])
    phase = np.array([number(row, "phase_error_deg", mismatch_path) for row in samples])
    gain = np.array([number(row, "gain_imbalance_db", mismatch_path) for row in samples])
    numbers = np.array([int(row["sample"]) for row in samples])
    in_row = numbers <= ROW_SAMPLES

    fig, (left, right) = figure(1, 2)

    # IRR in each band at every corner, and the samples beside band #3
    nominal = {corner: [number(by_run[(corner, band)], "irr_db", corners_path) for band in BANDS]
               for corner in CORNERS}
    for offset, corner in zip(np.linspace(-0.15, 0.15, len(CORNERS)), CORNERS):
        left.scatter(np.arange(len(BANDS)) + offset, nominal[corner], color=COLOURS[corner],
                     marker="D", s=20, zorder=3, label=corner)
    jitter = np.linspace(-0.25, 0.25, len(irr))
    left.scatter(len(BANDS) + jitter[in_row], irr[in_row], color="tab:blue", s=12,
                 label=f"samples 1 to {ROW_SAMPLES} (CI row)")
    left.scatter(len(BANDS) + jitter[~in_row], irr[~in_row], facecolor="none",
                 edgecolor="tab:blue", s=12, label=f"samples {ROW_SAMPLES + 1} to {numbers.max()}")
    left.axhline(IRR_LIMIT_DB, **LIMIT_STYLE, label="limit")
    left.set_xticks(range(len(BANDS) + 1), [f"band #{band}" for band in BANDS]
                    + [f"#{MISMATCH_BAND}, typ,\n{len(irr)} samples"])
    # room under the lowest point and the limit for the legend
    values = np.concatenate([irr, *nominal.values()])
    low, high = min(IRR_LIMIT_DB, values.min()), values.max()
    left.set_ylim(low - 0.45 * (high - low) - 1, high + 0.05 * (high - low) + 1)
    left.set_ylabel("image rejection (dB)")
    left.grid(alpha=0.3, axis="y")
    left.legend(loc="lower left", ncol=2, framealpha=0.9)

    # Samples against the 30 dB contour, the plane widened to hold every sample
    phase_span = max(6.0, 1.3 * np.max(np.abs(phase)))
    gain_span = max(0.6, 1.3 * np.max(np.abs(gain)))
    contour_panel(right, phase, gain, in_row, phase_span, gain_span,
                  xlabel=f"phase error in band #{MISMATCH_BAND} (deg)")

    # the two run lines are longer than the figure is wide, so each is wrapped
    lines = [textwrap.fill(run_line(path), 150) for path in (corners_path, mismatch_path)]
    fig.suptitle("\n".join(lines), fontsize=5.5, color="0.35")
    save(fig, target)

    worst = int(np.argmin(irr))
    for band in BANDS:
        print(f"band #{band}: " + ", ".join(f"{corner} {nominal[corner][BANDS.index(band)]:.2f} dB"
                                            for corner in CORNERS))
    print(f"{len(irr)} samples in band #{MISMATCH_BAND}: lowest {irr[worst]:.2f} dB "
          f"(sample {numbers[worst]}), {np.count_nonzero(irr < IRR_LIMIT_DB)} under "
          f"{IRR_LIMIT_DB:.0f} dB, phase error sigma {np.std(phase, ddof=1):.2f} deg")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", help="down-converter record at every corner (iqrx_corners.csv)")
    parser.add_argument("mismatch", help="down-converter mismatch record (iqrx_mismatch.csv)")
    parser.add_argument("target", help="PNG to write")
    options = parser.parse_args(argv)
    draw(options.corners, options.mismatch, options.target)


if __name__ == "__main__":
    run(main)
