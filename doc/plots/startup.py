"""EN and both ring gate nets of one startup testbench run."""

import argparse
import re
from pathlib import Path

import numpy as np

from common import MeasureError, figure, run, save

from dayring.measure import settle_time
from dayring.post import GATES, enable_edges
from dayring.waves import read_wrdata

VDD_PARAM = re.compile(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", re.IGNORECASE | re.MULTILINE)
CONDITIONS = re.compile(r"^\*\s*run at (.+)$", re.MULTILINE)

# windows around each EN edge and in steady operation, in ns from the edge
RISE_WINDOW = (-0.5, 9.5)
STEADY_WINDOW = (-5.0, -4.4)
FALL_WINDOW = (-0.3, 1.2)


def run_conditions(folder):
    """(VDD, condition line) from the deck that signoff wrote into the run folder."""
    deck = Path(folder) / "run.sp"
    try:
        text = deck.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{deck}: cannot read ({error})") from None
    found = VDD_PARAM.search(text)
    if not found:
        raise MeasureError(f"{deck}: no .param vdd line")
    conditions = CONDITIONS.search(text)
    return float(found.group(1)), conditions.group(1).strip() if conditions else "unknown corner"


def draw(folder, target):
    vdd, conditions = run_conditions(folder)
    waves = read_wrdata(Path(folder) / "startup.txt", ["v(en)", *GATES.values()])
    time = waves.time
    enable, disable = enable_edges(time, waves["v(en)"], vdd / 2)
    lop, lon = (np.asarray(waves[column]) for column in GATES.values())
    running = time < disable
    settle = settle_time(time[running], [lop[running], lon[running]], vdd / 2, enable)

    fig, axes = figure(subplot_mosaic=[["rise", "rise"], ["steady", "fall"]])
    windows = [
        ("rise", enable, RISE_WINDOW, "EN rising"),
        ("steady", disable, STEADY_WINDOW, "running, before EN falls"),
        ("fall", disable, FALL_WINDOW, "EN falling"),
    ]
    for name, edge, (before, after), title in windows:
        axis = axes[name]
        start, stop = edge + before * 1e-9, edge + after * 1e-9
        shown = (time >= start) & (time <= stop)
        nanoseconds = 1e9 * time[shown]
        axis.plot(nanoseconds, lop[shown], linewidth=0.7, color="tab:blue", label="LOP_G")
        axis.plot(nanoseconds, lon[shown], linewidth=0.7, color="tab:orange", label="LON_G")
        axis.plot(nanoseconds, waves["v(en)"][shown], linewidth=1.0, color="black", label="EN")
        if settle is not None and start <= enable + settle <= stop:
            axis.axvline(1e9 * (enable + settle), color="tab:green", linestyle="--", linewidth=0.8,
                         label=f"settled ({1e9 * settle:.2f} ns)")
        axis.set_xlim(1e9 * start, 1e9 * stop)
        axis.set_ylim(-0.1 * vdd, 1.15 * vdd)
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("V")
        axis.set_title(title)
        axis.grid(alpha=0.3)
    axes["rise"].legend(loc="center left", bbox_to_anchor=(0.07, 0.5), framealpha=1)
    fig.suptitle(f"Start-up with EN, startup testbench at {conditions}", fontsize=8)
    save(fig, target)
    if settle is None:
        print("settle: the duty of the ring gates never settled within the run")
    else:
        print(f"settle: {1e9 * settle:.4g} ns after EN at {1e9 * enable:.4g} ns")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding startup.txt and run.sp")
    parser.add_argument("target", help="PNG to write")
    options = parser.parse_args(argv)
    draw(options.folder, options.target)


if __name__ == "__main__":
    run(main)
