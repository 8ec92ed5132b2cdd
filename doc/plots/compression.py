"""Conversion gain against RF input level, from the compression record."""

import argparse

from common import LIMIT_STYLE, figure, run, save

from dayring.records import compression_point, read_compression

P1DB_LIMIT_DBM = -3.0


def draw(source, target):
    curves = read_compression(source)

    fig, axis = figure()
    points = {}
    for (corner, code), (levels, gains) in sorted(curves.items()):
        point = compression_point(levels, gains)
        points[corner, code] = point
        line, = axis.plot(levels, gains, marker="o", markersize=2.5, linewidth=1.0,
                          label=f"{corner}, code {code}, P1dB {point:.2f} dBm")
        axis.axvline(point, color=line.get_color(), linestyle="--", linewidth=0.8)
    axis.axvline(P1DB_LIMIT_DBM, **LIMIT_STYLE, label="P1dB limit")
    axis.set_xlabel("RF input (dBm available)")
    axis.set_ylabel("conversion gain (dB)")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower left")
    save(fig, target)

    for (corner, code), point in points.items():
        print(f"{corner} code {code}: input P1dB {point:.2f} dBm")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="compression record (corner,code,input_dbm,gain_db,output_dbm)")
    parser.add_argument("target", help="PNG to write")
    options = parser.parse_args(argv)
    draw(options.source, options.target)


if __name__ == "__main__":
    run(main)
