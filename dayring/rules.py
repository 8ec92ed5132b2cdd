"""LU.b and the wide-metal spacing rules of SG13G2, measured on a GDS."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD_block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell_block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256
SHOWN = 5


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


def _wide_rules():
    rules = [WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22), WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
    for number in range(2, 6):
        layer = f"Metal{number}"
        rules.append(WideRule(f"M{number}.e", layer, 0.39, 1.0, 0.24))
        rules.append(WideRule(f"M{number}.f", layer, 10.0, 10.0, 0.6))
    rules.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
    return rules


WIDE_RULES = _wide_rules()


class RuleError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    checked: int
    places: list
    worst_um: float = math.nan

    @property
    def count(self):
        return len(self.places)


# reading

def load(path, top=None):
    """Flat regions of the rule layers of one top cell, and the database unit in um."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read ({error})") from None

    if top is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path}: {len(tops)} top cells ({names}), name one")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path}: no cell {top!r}")

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            # insert copies the shapes; a region made from the iterator would still read the layout
            region.insert(cell.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"{path}: cell {cell.name} has no shapes on the rule layers")
    return regions, layout.dbu


def _box_um(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


# LU.b

def _circle(radius):
    """Polygon inscribed in a circle, so the grown tie reaches no further than radius."""
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def latchup(regions, dbu, reach_um=TIE_REACH_UM):
    """N+ active outside an NWell that lies further than reach_um from every substrate tie."""
    activ = regions["Activ"]
    pwell = (activ + regions["NWell"] + regions["pSD"]).bbox()
    pwell = db.Region(pwell.enlarged(1, 1)) - regions["PWell_block"] - regions["NWell"]
    n_active = (activ - regions["pSD"] - regions["nSD_block"]) & pwell
    ties = activ & regions["pSD"] & pwell

    reach = round(reach_um / dbu)
    circle = _circle(reach)
    covered = db.Region()
    for polygon in ties.each():
        covered.insert(polygon.minkowski_sum(circle, False))
    covered.merge()
    far = n_active - covered

    finding = Finding("LU.b", n_active.count(), [_box_um(poly.bbox(), dbu) for poly in far.each()])
    if finding.places:
        tie_edges = [edge for tie in ties.each() for edge in tie.each_edge()]
        corners = [point for polygon in far.each() for point in polygon.each_point_hull()]
        finding.worst_um = max(_distance(tie_edges, point) for point in corners) * dbu
    return finding


def _distance(edges, point):
    """Distance from a point outside them to the nearest of the edges, in database units."""
    best = math.inf
    for edge in edges:
        dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
        length = dx * dx + dy * dy
        share = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
        share = min(1.0, max(0.0, share))
        best = min(best, math.hypot(edge.p1.x + share * dx - point.x, edge.p1.y + share * dy - point.y))
    return best


# wide-metal spacing

def wide_spacing(regions, dbu, rule):
    """Spaces below rule.space_um beside parts of rule.layer wider than rule.width_um."""
    metal = regions[rule.layer]
    half = round(rule.width_um / 2 / dbu)
    # an opening by half the width keeps only the parts wider than the width
    wide = metal.sized(-half).sized(half) & metal
    run = round(rule.run_um / dbu) + 1
    pairs = metal.separation_check(
        wide, round(rule.space_um / dbu), False, db.Region.Euclidian, None, run, None
    )
    places = []
    worst = math.nan
    for pair in pairs.each():
        places.append(_box_um(pair.bbox(), dbu))
        space = pair.distance() * dbu
        worst = space if math.isnan(worst) else min(worst, space)
    return Finding(rule.name, wide.count(), places, worst)


def check(path, top=None):
    regions, dbu = load(path, top)
    findings = [latchup(regions, dbu)]
    findings.extend(wide_spacing(regions, dbu, rule) for rule in WIDE_RULES)
    return findings


def report(findings, out=sys.stdout):
    for finding in findings:
        line = f"{finding.rule}: {finding.count} violations in {finding.checked} shapes checked"
        if finding.count:
            unit = "furthest corner" if finding.rule == "LU.b" else "closest"
            line += f", {unit} {finding.worst_um:.3f} um"
        print(line, file=out)
        for left, bottom, right, top in finding.places[:SHOWN]:
            print(f"  at ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    args = parser.parse_args(argv)
    try:
        findings = check(args.gds, args.top)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    report(findings)
    failed = [finding.rule for finding in findings if finding.count]
    print(f"rules {'FAIL: ' + ' '.join(failed) if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
