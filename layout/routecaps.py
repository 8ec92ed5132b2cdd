"""Capacitance of a top cell's own routes, read from its .ext file."""

import sys
from collections import defaultdict

# Nets whose route estimates spice/dayring.spice keeps for the models configuration, read when
# no nets are named
ROUTES = ["RFP", "RFN", "LOP_G", "LON_G", "RINGP", "RINGN", "MIDP", "MIDN"]


def route_caps(lines, nets):
    """Capacitance to ground and coupling of each net in fF, and the coupling between the nets."""
    scale = None
    ground = defaultdict(float)
    coupling = defaultdict(float)
    between = defaultdict(float)
    for number, text in enumerate(lines, start=1):
        fields = text.split()
        if not fields:
            continue
        try:
            if fields[0] == "scale":
                scale = float(fields[2])
            elif fields[0] == "node":
                ground[fields[1].strip('"')] += float(fields[3])
            elif fields[0] == "cap":
                first, second, value = fields[1].strip('"'), fields[2].strip('"'), float(fields[3])
                coupling[first] += value
                coupling[second] += value
                if first in nets and second in nets:
                    between[tuple(sorted((first, second)))] += value
        except (IndexError, ValueError):
            raise ValueError(f"line {number}: cannot read {text.strip()!r}")
    if scale is None:
        raise ValueError("no scale line, so this is no extraction file")
    missing = [net for net in nets if net not in ground]
    if missing:
        raise ValueError(f"no node for {', '.join(missing)}")
    factor = scale / 1000.0
    table = {net: (ground[net] * factor, (coupling[net] - sum(value for pair, value in between.items()
                                                              if net in pair)) * factor)
             for net in nets}
    return table, {pair: value * factor for pair, value in between.items()}


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: routecaps.py CELL.ext [NET ...]")
    nets = argv[2:] or ROUTES
    with open(argv[1]) as source:
        lines = source.readlines()
    try:
        table, between = route_caps(lines, nets)
    except ValueError as error:
        raise SystemExit(f"{argv[1]}: {error}")
    print("| Net | to ground (fF) | to other nets (fF) |")
    print("|---|---|---|")
    for net, (ground, coupling) in table.items():
        print(f"| {net} | {ground:.2f} | {coupling:.2f} |")
    for (first, second), value in sorted(between.items()):
        print(f"| {first} to {second} | | {value:.2f} |")


if __name__ == "__main__":
    main(sys.argv)
