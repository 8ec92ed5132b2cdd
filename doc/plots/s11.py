"""S11 over the band before and after trim at each corner, from the band S11 record."""

import argparse

from common import LIMIT_STYLE, MeasureError, figure, run, save

from dayring.bench import TRIM_CODES, UNTRIMMED_CODE
from dayring.records import CORNERS, read_s11_band, trim_summary

S11_LIMIT_DB = -10.0


def draw(source, target):
    record = read_s11_band(source)
    absent = [corner for corner in CORNERS if corner not in record]
    if absent:
        raise MeasureError(f"{source}: no S11 at {', '.join(absent)}")
    summary = trim_summary(record, UNTRIMMED_CODE)

    fig, axes = figure(2, 2, sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        picked, band = record[corner]
        others = "other codes"
        for code in TRIM_CODES:
            tones = sorted(band[code])
            ghz = [tone / 1e9 for tone in tones]
            values = [band[code][tone] for tone in tones]
            if code == picked:
                axis.plot(ghz, values, color="tab:blue", marker="o", markersize=3, linewidth=1.2,
                          label="after trim (picked code)", zorder=3)
            if code == UNTRIMMED_CODE:
                axis.plot(ghz, values, color="black", linestyle="--", linewidth=1.0,
                          label=f"before trim (code {code})", zorder=4)
            if code not in (picked, UNTRIMMED_CODE):
                axis.plot(ghz, values, color="0.75", linewidth=0.6, label=others)
                others = None
        axis.axhline(S11_LIMIT_DB, **LIMIT_STYLE, label="limit")
        _, before, after = summary[corner]
        axis.set_title(f"{corner}, code {picked}: worst {before:.2f} to {after:.2f} dB")
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("RF frequency (GHz)")
    for axis in axes[:, 0]:
        axis.set_ylabel("S11 (dB)")
    fig.legend(*axes[0, 0].get_legend_handles_labels(), loc="outside upper center", ncols=4)
    save(fig, target)

    for corner in CORNERS:
        picked, before, after = summary[corner]
        print(f"{corner}: code {picked}, band-worst S11 {before:.2f} dB at code "
              f"{UNTRIMMED_CODE}, {after:.2f} dB at code {picked}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="band S11 record (corner,code,picked,frequency_ghz,s11_db)")
    parser.add_argument("target", help="PNG to write")
    options = parser.parse_args(argv)
    draw(options.source, options.target)


if __name__ == "__main__":
    run(main)
