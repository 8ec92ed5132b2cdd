"""Conversion loss against RF frequency, from the band loss record."""

import argparse

from common import LIMIT_STYLE, figure, run, save

from dayring.bench import F_LO
from dayring.records import SIDEBANDS, read_band_loss

LOSS_LIMIT_DB = 13.0
COLOURS = {"typ": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple",
           "fast_cold": "tab:green"}


def draw(source, target):
    curves = read_band_loss(source)

    fig, axis = figure()
    for (corner, code), points in sorted(curves.items()):
        label = f"{corner}, code {code}"

        # One line a sideband, so none is drawn across the LO
        for sideband in SIDEBANDS:
            shown = [point for point in points if point[2] == sideband]
            if shown:
                axis.plot([point[0] for point in shown], [point[3] for point in shown],
                          color=COLOURS[corner], marker="o", markersize=3, linewidth=1.0,
                          label=label)
                label = None
    axis.axhline(LOSS_LIMIT_DB, **LIMIT_STYLE, label="limit")
    axis.axvline(F_LO / 1e9, color="0.5", linewidth=0.8, linestyle="--")
    axis.text(F_LO / 1e9, axis.get_ylim()[0], " LO", color="0.4", va="bottom")
    axis.set_xlabel("RF frequency (GHz), lower sideband left of the LO, upper right")
    axis.set_ylabel("conversion loss (dB)")
    axis.grid(alpha=0.3)
    axis.legend(loc="best")
    save(fig, target)

    for (corner, code), points in sorted(curves.items()):
        worst = max(points, key=lambda point: point[3])
        print(f"{corner} code {code}: {len(points)} points, worst {worst[3]:.2f} dB "
              f"at {worst[0]:.4f} GHz ({worst[2]} sideband, IF {worst[1]:.1f} MHz)")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="band loss record "
                        "(corner,code,sideband,rf_ghz,if_mhz,conversion_loss_db)")
    parser.add_argument("target", help="PNG to write")
    options = parser.parse_args(argv)
    draw(options.source, options.target)


if __name__ == "__main__":
    run(main)
