# ------------------------------------------------------------------------------
# rules.py    latch-up tie distance and wide-line spacing of a GDS
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# A drawn core always has these; the upper metals are measured where drawn.
REQUIRED = ("Activ", "Cont", "pSD", "Metal1", "Metal2")

# ------------------------------------------------------------------------------
# Limits (um)
# ------------------------------------------------------------------------------
TIE_DISTANCE = 20.0
SAMPLE_STEP = 0.2


@dataclass
class WideRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    WIDE_RULES.append(WideRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    WIDE_RULES.append(WideRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6))
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_layers(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from error
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"{path} has {len(tops)} top cells; name one with --top")
        top = tops[0]

    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index)).merged()
        regions[name] = region
    missing = [name for name in REQUIRED if regions[name].is_empty()]
    if missing:
        raise InputError(f"{path} lacks layers {', '.join(missing)}")
    return layout.dbu, top.name, regions


# ------------------------------------------------------------------------------
# LU.b: N+ active outside NWell against contacted P+ ties outside NWell
# ------------------------------------------------------------------------------
def sample_points(region, dbu):
    """Grid points and corners of every part of a region, in um."""
    step = int(round(SAMPLE_STEP / dbu))
    points = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            xs = numpy.arange(box.left, box.right + 1, step)
            ys = numpy.arange(box.bottom, box.top + 1, step)
            if xs[-1] != box.right:
                xs = numpy.append(xs, box.right)
            if ys[-1] != box.top:
                ys = numpy.append(ys, box.top)
            grid_x, grid_y = numpy.meshgrid(xs, ys)
            candidates = numpy.column_stack([grid_x.ravel(), grid_y.ravel()])
            if not part.is_box():
                keep = [part.inside(db.Point(int(x), int(y))) for x, y in candidates]
                candidates = candidates[numpy.array(keep, dtype=bool)]
            points.append(candidates)
    if not points:
        return numpy.zeros((0, 2))
    return numpy.concatenate(points) * dbu


def tie_edges(region, dbu):
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()]
    return numpy.array(edges, dtype=float) * dbu


def distance_to_edges(points, edges):
    nearest = numpy.full(len(points), numpy.inf)
    start = edges[:, 0:2]
    vector = edges[:, 2:4] - start
    length2 = numpy.maximum((vector ** 2).sum(axis=1), 1e-12)
    for first in range(0, len(points), 4000):
        chunk = points[first:first + 4000, None, :]
        t = numpy.clip(((chunk - start) * vector).sum(axis=2) / length2, 0.0, 1.0)
        foot = start + t[:, :, None] * vector
        nearest[first:first + 4000] = numpy.sqrt(((chunk - foot) ** 2).sum(axis=2)).min(axis=1)
    return nearest


def check_ties(regions, dbu):
    outside_well = lambda region: region - regions["NWell"]
    n_active = outside_well(regions["Activ"] - regions["pSD"])
    ties = outside_well(regions["Activ"] & regions["pSD"]).interacting(regions["Cont"])
    if n_active.is_empty():
        raise InputError("no N+ active outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        return float("inf"), None

    points = sample_points(n_active, dbu)
    distance = distance_to_edges(points, tie_edges(ties, dbu))
    worst = int(numpy.argmax(distance))
    return float(distance[worst]), (float(points[worst][0]), float(points[worst][1]))


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------
def probe_distance(rule):
    return max(4 * rule.space, rule.space + 2.0)


def check_wide(region, rule, dbu):
    """Smallest space beside parts wider than rule.width over a run above rule.run."""
    half = int(round(rule.width / 2 / dbu))
    wide = region.sized(-half).sized(half) & region
    if wide.is_empty():
        return False, None, None
    probe = int(round(probe_distance(rule) / dbu))
    pairs = region.separation_check(wide, probe, False, db.Region.Euclidian, None,
                                    int(round(rule.run / dbu)) + 1, None)
    smallest = None
    where = None
    for pair in pairs.each():
        space = pair.distance() * dbu
        if smallest is None or space < smallest:
            smallest = space
            where = pair.bbox().center()
    if where is not None:
        where = (where.x * dbu, where.y * dbu)
    return True, smallest, where


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def run(path, top_name):
    dbu, top, regions = read_layers(path, top_name)
    violations = 0

    print(f"rules: {path} ({top})")
    worst, place = check_ties(regions, dbu)
    if place is None:
        print("LU.b   no contacted P+ tie outside NWell")
        violations += 1
    else:
        verdict = "ok" if worst <= TIE_DISTANCE else "VIOLATION"
        print(f"LU.b   largest N+ to tie distance = {worst:.2f} um "
              f"(limit {TIE_DISTANCE:.1f}, at {place[0]:.2f} {place[1]:.2f}, "
              f"grid {SAMPLE_STEP} um) {verdict}")
        if worst > TIE_DISTANCE:
            violations += 1

    for rule in WIDE_RULES:
        region = regions[rule.layer]
        if region.is_empty():
            print(f"{rule.name:6} {rule.layer} not drawn")
            continue
        has_wide, smallest, place = check_wide(region, rule, dbu)
        if smallest is None:
            if has_wide:
                found = f"nothing within {probe_distance(rule):.2f} um beside lines"
            else:
                found = "no line"
            print(f"{rule.name:6} {rule.layer} {found} wider than {rule.width} um "
                  f"with a run above {rule.run} um (limit {rule.space})")
            continue
        verdict = "ok" if smallest >= rule.space - 1e-6 else "VIOLATION"
        print(f"{rule.name:6} {rule.layer} smallest wide-line space = {smallest:.3f} um "
              f"(limit {rule.space}, at {place[0]:.2f} {place[1]:.2f}) {verdict}")
        if verdict != "ok":
            violations += 1

    print(f"rules: {violations} violations")
    return 1 if violations else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    arguments = parser.parse_args(argv)
    try:
        return run(arguments.gds, arguments.top)
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
