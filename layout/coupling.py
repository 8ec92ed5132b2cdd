"""Coupling between named nets of a flat extracted netlist, from its capacitors."""

import itertools
import sys
from collections import defaultdict

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text):
    """A SPICE number with an optional scale letter, in farads."""
    text = text.lower()
    for suffix, factor in UNITS.items():
        if text.endswith(suffix):
            return float(text[:-1]) * factor
    return float(text)


def capacitors(lines):
    """(first net, second net, farads) of each two-terminal capacitor line, continuations joined."""
    joined = []
    for text in lines:
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text.strip())
    found = []
    for text in joined:
        if not text or text[0].upper() != "C":
            continue
        fields = text.split()
        if len(fields) < 4:
            raise ValueError(f"cannot read capacitor {text!r}")
        try:
            found.append((fields[1], fields[2], value(fields[3])))
        except ValueError:
            raise ValueError(f"cannot read the value of {text!r}") from None
    return found


def coupling(lines, nets):
    """Total capacitance of each net in fF, and the coupling between each two of the nets."""
    total = defaultdict(float)
    between = {pair: 0.0 for pair in itertools.combinations(nets, 2)}
    seen = set()
    for first, second, farads in capacitors(lines):
        seen.update((first, second))
        for net in (first, second):
            total[net] += farads * 1e15
        for pair in between:
            if {first, second} == set(pair):
                between[pair] += farads * 1e15
    missing = [net for net in nets if net not in seen]
    if missing:
        raise ValueError(f"no capacitor on {', '.join(missing)}")
    return {net: total[net] for net in nets}, between


def main(argv):
    if len(argv) < 4:
        raise SystemExit("usage: coupling.py NETLIST NET NET [NET ...]")
    with open(argv[1]) as source:
        lines = source.readlines()
    try:
        total, between = coupling(lines, argv[2:])
    except ValueError as error:
        raise SystemExit(f"{argv[1]}: {error}")
    print("| Net | all wiring capacitance (fF) |")
    print("|---|---|")
    for net, farads in total.items():
        print(f"| {net} | {farads:.2f} |")
    print("| Nets | coupling (fF) |")
    print("|---|---|")
    for (first, second), farads in between.items():
        print(f"| {first} to {second} | {farads:.3f} |")


if __name__ == "__main__":
    main(sys.argv)
