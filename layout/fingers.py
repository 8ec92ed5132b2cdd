"""Folds the parallel fingers of each MOS device in an extracted netlist into one line with m.

Magic writes every finger as a device of its own. The fingers of one device share gate, bulk,
width and length and alternate source and drain, so they are exactly parallel. The folded line
keeps the finger's width with m = count and ng = 1, and the mean junction area and perimeter of
each side, so every finger keeps its full gate and junction capacitance. Merged into one device
with ng instead, the kit divides the outer fringe capacitance by ng, and the device loses about a
quarter of its gate capacitance.
"""

import sys

from dayring.trimrecord import spice_number
from dayring.waves import MeasureError

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def value(text, where):
    try:
        return spice_number(text)
    except MeasureError as error:
        raise ValueError(f"{where}: cannot read the value {text!r}") from error


def device(line, number):
    """(name, nets, model, parameters) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        if not equals:
            raise ValueError(f"line {number}: parameter {field!r} has no value")
        parameters[key] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"line {number}: {fields[0]} has no {key}")
    if "ng" in parameters or "m" in parameters:
        raise ValueError(f"line {number}: {fields[0]} is already a multi-finger device")
    return fields[0], fields[1:5], fields[5], parameters


def merge_fingers(lines):
    """The netlist with parallel fingers folded, and the count of devices before and after."""
    groups = {}
    order = []
    before = 0
    for number, line in enumerate(lines, start=1):
        found = device(line, number)
        if found is None:
            order.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, parameters = found
        if drain == source:
            # a shorted dummy joins no group and is copied as it is
            order.append(line)
            continue
        key = (model, gate, bulk, frozenset((drain, source)), parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, drain, source, parameters, number))

    merged = []
    for entry in order:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        fingers = groups[entry]
        name, drain, source, parameters, number = fingers[0]
        if len(fingers) == 1:
            merged.append(lines[number - 1])
            continue
        model, gate, bulk = entry[:3]

        # junction area and perimeter on the first finger's drain and source nets
        totals = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
        for finger_name, finger_drain, _, finger_parameters, finger_number in fingers:
            where = f"line {finger_number}"
            same = finger_drain == drain
            for side, other in (("ad", "as"), ("pd", "ps")):
                if side not in finger_parameters or other not in finger_parameters:
                    raise ValueError(f"{where}: {finger_name} lacks {side} or {other}")
                totals[side if same else other] += value(finger_parameters[side], where)
                totals[other if same else side] += value(finger_parameters[other], where)

        count = len(fingers)
        mean = {key: total / count for key, total in totals.items()}
        extra = " ".join(f"{key}={text}" for key, text in parameters.items()
                         if key not in ("ad", "pd", "as", "ps", "w", "l"))
        text = (f"{name} {drain} {gate} {source} {bulk} {model} "
                f"ad={mean['ad']:.6g} pd={mean['pd']:.6g} as={mean['as']:.6g} ps={mean['ps']:.6g} "
                f"w={parameters['w']} l={parameters['l']} m={count}")
        merged.append(text + (" " + extra if extra else "") + "\n")
    after = before - sum(len(fingers) - 1 for fingers in groups.values())
    return merged, before, after


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m layout.fingers EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as source:
        lines = source.readlines()
    try:
        merged, before, after = merge_fingers(lines)
    except ValueError as error:
        raise SystemExit(f"{argv[1]}: {error}")
    if before == 0:
        raise SystemExit(f"{argv[1]}: no MOS device found")
    with open(argv[2], "w") as target:
        target.write(f"* Written by layout/fingers.py from {argv[1]}: parallel fingers folded into m\n")
        target.writelines(merged)
    print(f"{argv[2]}: {before} MOS fingers as {after} devices")


if __name__ == "__main__":
    main(sys.argv)
