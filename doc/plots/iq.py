"""Image rejection of the I/Q pair at each corner and over the mismatch record."""

import argparse

import numpy as np

from common import LIMIT_STYLE, MeasureError, figure, run, save

from dayring.iq import image_rejection_db
from dayring.recordtables import read_csv
from dayring.waves import read_text

IRR_LIMIT_DB = 30.0
ROW_SAMPLES = 8
CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
COLOURS = {"typ": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple",
           "fast_cold": "tab:green"}


def number(row, name, path):
    try:
        value = float(row[name])
    except ValueError:
        raise MeasureError(f"{path}: {name} {row[name]!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path}: {name} = {row[name]}")
    return value


def run_line(path):
    """The record's run and commit, from the comments that its generator wrote."""
    lines = [line[2:].strip() for line in read_text(path).splitlines() if line.startswith("# ")]
    runs = [line for line in lines if line.startswith("Run: ")]
    commits = [line for line in lines if line.startswith("on commit ")]
    if len(runs) != 1 or len(commits) != 1:
        raise MeasureError(f"{path}: expected one run and one commit line in its comments")
    return f"{runs[0][5:]}, {commits[0]}"


def contour_panel(axes, phase, gain, in_row, phase_span=6.0, gain_span=0.6,
                  xlabel="phase error (deg)"):
    """Samples on the plane of phase error and gain imbalance, with the 30 and 40 dB contours,
    the row's samples filled."""
    # even counts keep the exactly balanced point, where IRR has no value, off the grid
    phases = np.linspace(-phase_span, phase_span, 240)
    gains = np.linspace(-gain_span, gain_span, 120)
    grid = np.array([[image_rejection_db(10 ** (g / 20), p) for p in phases] for g in gains])
    axes.contour(phases, gains, grid, levels=[IRR_LIMIT_DB, 40], colors=["tab:red", "0.6"],
                 linewidths=0.8)
    axes.plot([], [], color="tab:red", linewidth=0.8, label="IRR 30 dB")
    axes.plot([], [], color="0.6", linewidth=0.8, label="IRR 40 dB")
    axes.scatter(phase[in_row], gain[in_row], color="tab:blue", s=12)
    axes.scatter(phase[~in_row], gain[~in_row], facecolor="none", edgecolor="tab:blue", s=12)
    span = max(0.1, 1.3 * np.max(np.abs(gain)))
    axes.set_ylim(-span, span)
    axes.legend(loc="upper right")
    axes.set_xlabel(xlabel)
    axes.set_ylabel("gain imbalance (dB)")
    axes.grid(alpha=0.3)


def draw(corners_path, mismatch_path, target):
    by_corner = {row["corner"]: row for row in read_csv(corners_path, "iq_corners")}
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise MeasureError(f"{corners_path}: no row at {', '.join(missing)}")
    samples = [row for row in read_csv(mismatch_path, "iq_mismatch") if row["sample"] != "0"]
    if len(samples) < ROW_SAMPLES:
        raise MeasureError(f"{mismatch_path}: {len(samples)} samples, at least {ROW_SAMPLES} expected")
    irr = np.array([number(row, "irr_db", mismatch_path) for row in samples])
    phase = np.array([number(row, "phase_error_deg", mismatch_path) for row in samples])
    gain = np.array([number(row, "gain_imbalance_db", mismatch_path) for row in samples])
    numbers = np.array([int(row["sample"]) for row in samples])

    fig, (left, right) = figure(1, 2)

    # IRR at each corner, and the samples at typ beside it
    nominal = [number(by_corner[corner], "irr_db", corners_path) for corner in CORNERS]
    left.scatter(range(len(CORNERS)), nominal, color=[COLOURS[corner] for corner in CORNERS],
                 marker="D", s=24, zorder=3, label="nominal")
    jitter = np.linspace(-0.25, 0.25, len(irr))
    in_row = numbers <= ROW_SAMPLES
    left.scatter(len(CORNERS) + jitter[in_row], irr[in_row], color="tab:blue", s=12,
                 label=f"samples 1 to {ROW_SAMPLES} (CI row)")
    left.scatter(len(CORNERS) + jitter[~in_row], irr[~in_row], facecolor="none",
                 edgecolor="tab:blue", s=12, label=f"samples {ROW_SAMPLES + 1} to {numbers.max()}")
    left.axhline(IRR_LIMIT_DB, **LIMIT_STYLE, label="limit")
    left.set_xticks(range(len(CORNERS) + 1), [*CORNERS, f"typ,\n{len(irr)} samples"])
    left.set_ylabel("image rejection (dB)")
    left.grid(alpha=0.3, axis="y")
    left.legend(loc="lower left", framealpha=0.9)

    # Samples against the 30 dB contour
    contour_panel(right, phase, gain, in_row)

    fig.suptitle(run_line(mismatch_path), fontsize=6, color="0.35")
    save(fig, target)

    worst = int(np.argmin(irr))
    print(f"corners: " + ", ".join(f"{corner} {value:.2f} dB" for corner, value in zip(CORNERS, nominal)))
    print(f"{len(irr)} samples: lowest {irr[worst]:.2f} dB (sample {numbers[worst]}), "
          f"{np.count_nonzero(irr < IRR_LIMIT_DB)} under {IRR_LIMIT_DB:.0f} dB, "
          f"phase error sigma {np.std(phase, ddof=1):.2f} deg")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", help="I/Q record at every corner (iq_corners.csv)")
    parser.add_argument("mismatch", help="I/Q mismatch record (iq_mismatch.csv)")
    parser.add_argument("target", help="PNG to write")
    options = parser.parse_args(argv)
    draw(options.corners, options.mismatch, options.target)


if __name__ == "__main__":
    run(main)
