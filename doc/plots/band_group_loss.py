"""Conversion loss against RF frequency over band group 1, from the band-group loss record."""

import argparse

from common import LIMIT_STYLE, figure, run, save
from loss import COLOURS, LOSS_LIMIT_DB

from dayring.bench import BAND_HALF_SPAN, BAND_LOS
from dayring.records import SIDEBANDS, read_band_group_loss

BAND_SHADES = ("0.93", "0.97")

# the legend sits in one row above the limit line
LEGEND_ROOM_DB = 0.6


def draw(source, target):
    curves = read_band_group_loss(source)

    fig, axis = figure()

    # band spans and LOs
    for band, lo in sorted(BAND_LOS.items()):
        low, high = (lo - BAND_HALF_SPAN) / 1e9, (lo + BAND_HALF_SPAN) / 1e9
        axis.axvspan(low, high, color=BAND_SHADES[band % 2], linewidth=0)
        axis.axvline(lo / 1e9, color="0.5", linewidth=0.8, linestyle="--")
        axis.text(lo / 1e9, 1.0, f"band #{band}\nLO {lo / 1e9:.3f} GHz", color="0.3",
                  ha="center", va="bottom", transform=axis.get_xaxis_transform())

    # one line a band and sideband, so none is drawn across an LO
    for (corner, code), bands in sorted(curves.items()):
        label = f"{corner}, code {code}"
        for points in bands.values():
            for sideband in SIDEBANDS:
                shown = [point for point in points if point[2] == sideband]
                if shown:
                    axis.plot([point[0] for point in shown], [point[3] for point in shown],
                              color=COLOURS[corner], marker="o", markersize=3, linewidth=1.0,
                              label=label)
                    label = None

    axis.axhline(LOSS_LIMIT_DB, **LIMIT_STYLE, label="limit")
    edges = [(lo - BAND_HALF_SPAN) / 1e9 for lo in BAND_LOS.values()]
    edges += [(lo + BAND_HALF_SPAN) / 1e9 for lo in BAND_LOS.values()]
    axis.set_xlim(min(edges) - 0.03, max(edges) + 0.03)
    axis.set_ylim(top=LOSS_LIMIT_DB + LEGEND_ROOM_DB)
    axis.set_xlabel("RF frequency (GHz)")
    axis.set_ylabel("conversion loss (dB)")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper center", ncol=3)
    save(fig, target)

    for (corner, code), bands in sorted(curves.items()):
        for band, points in bands.items():
            best = min(points, key=lambda point: point[3])
            worst = max(points, key=lambda point: point[3])
            print(f"{corner} code {code} band #{band}: {len(points)} points, "
                  f"best {best[3]:.2f} dB at {best[0]:.4f} GHz, "
                  f"worst {worst[3]:.2f} dB at {worst[0]:.4f} GHz")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="band-group loss record (corner,code,band,lo_ghz,"
                        "sideband,rf_ghz,if_mhz,conversion_loss_db)")
    parser.add_argument("target", help="PNG to write")
    options = parser.parse_args(argv)
    draw(options.source, options.target)


if __name__ == "__main__":
    run(main)
