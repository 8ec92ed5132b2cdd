"""Size, style and error handling shared by the datasheet plots."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from dayring.measure import MeasureError

WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100
LIMIT_STYLE = {"color": "tab:red", "linestyle": ":", "linewidth": 1.0}


def figure(rows=1, columns=1, subplot_mosaic=None, **options):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    size = {"figsize": (WIDTH_IN, HEIGHT_IN), "dpi": DPI, "layout": "constrained"}
    if subplot_mosaic is not None:
        return plt.subplot_mosaic(subplot_mosaic, **size, **options)
    return plt.subplots(rows, columns, **size, **options)


def save(fig, target):
    # No software tag, so a PNG changes only when the figure does
    fig.savefig(target, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    size = Path(target).stat().st_size
    print(f"{target}: {round(WIDTH_IN * DPI)} x {round(HEIGHT_IN * DPI)} px, {size / 1024:.1f} kB")


def run(main):
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
