"""Measure the kit's latch-up tie distance and wide-line spaces on a GDS layout."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b: every part of N+ active outside the n-wells within this distance of a substrate tie
LATCHUP_LIMIT = 20.0

# space beside parts wider than a width over a parallel run above a length:
# (metals, wider than, run above, space) in um
SPACE_RULES = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]

# how far beyond the rule a spacing is still reported as the worst one found
SEARCH_MARGIN = 1.0

# The ties are grown by a 64-gon inscribed in the circle, so a covered point is never farther
# than the distance and the worst distance is at most 0.12 % high.
CIRCLE_POINTS = 64


# exit 1 on a broken rule, 2 on a layout that cannot be measured
class InputError(Exception):
    pass


def load(path):
    if not Path(path).is_file():
        raise InputError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path} cannot be read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return None
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


def latchup(layout, top):
    """Worst distance (um) from N+ active outside the wells to a substrate tie, and the N+ count."""
    active = region(layout, top, ACTIV)
    contacts = region(layout, top, CONT)
    if active is None or active.is_empty():
        raise InputError("the layout has no active area (1/0)")
    if contacts is None or contacts.is_empty():
        raise InputError("the layout has no contacts (6/0)")
    wells = region(layout, top, NWELL) or db.Region()
    plus = region(layout, top, PSD) or db.Region()

    outside = active - wells
    nplus = outside - plus
    ties = (outside & plus).interacting(contacts)
    count = nplus.count()
    if count == 0:
        return 0.0, 0
    if ties.is_empty():
        return math.inf, count

    # smallest growth of the ties that covers every N+ point, to 10 nm
    def covered(um):
        radius = um / layout.dbu
        points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                           round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                  for k in range(CIRCLE_POINTS)]
        grown = ties.minkowski_sum(db.Polygon(points))
        return (nplus - grown).is_empty()

    low, high = 0.0, 1.0
    while not covered(high):
        low, high = high, high * 2
        if high > 1e5:
            return math.inf, count
    while high - low > 0.01:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high, count


def wide_space(layout, shapes, width, run, limit):
    """Smallest space (um) beside the parts of shapes wider than width, over runs above run."""
    half = to_dbu(layout, width) // 2
    wide = shapes.sized(-half).sized(half)
    if wide.is_empty():
        return None
    edges = shapes.edges()
    wide_edges = edges.inside_part(wide.sized(2))
    search = to_dbu(layout, limit + SEARCH_MARGIN)
    pairs = wide_edges.separation_check(edges, search, False, db.Metrics.Projection, None,
                                        to_dbu(layout, run) + 1, None)
    worst = None
    for pair in pairs.each():
        distance = pair.distance() * layout.dbu
        if worst is None or distance < worst:
            worst = distance
    return worst


def measure(path, metals):
    """Returns the printed lines and whether every rule holds."""
    layout, top = load(path)
    lines = []
    passed = True

    distance, count = latchup(layout, top)
    lines.append(f"nplus_outside_well_count = {count}")
    if count:
        lines.append(f"nplus_tie_distance_um = {distance:.2f}")
        if distance > LATCHUP_LIMIT:
            passed = False
            lines.append(f"violation: N+ outside the wells lies {distance:.2f} um from a substrate tie "
                         f"(limit {LATCHUP_LIMIT:g} um)")

    regions = {}
    for name in metals:
        shapes = region(layout, top, METALS[name])
        if shapes is None or shapes.is_empty():
            raise InputError(f"the layout has no {name} {METALS[name][0]}/{METALS[name][1]}")
        regions[name] = shapes

    for names, width, run, limit in SPACE_RULES:
        for name in names:
            if name not in regions:
                continue
            worst = wide_space(layout, regions[name], width, run, limit)
            key = f"{name.lower()}_space_w{width:g}_um"
            if worst is None:
                lines.append(f"{key} = none")
                continue
            lines.append(f"{key} = {worst:.3f}")
            if worst < limit - 1e-9:
                passed = False
                lines.append(f"violation: {name} lies {worst:.3f} um beside a part wider than {width:g} um "
                             f"over a run above {run:g} um (rule {limit:g} um)")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--metals", nargs="+", choices=sorted(METALS), default=list(METALS),
                        help="metals that must be drawn and are measured (default: all six)")
    args = parser.parse_args(argv)
    try:
        lines, passed = measure(args.gds, args.metals)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print("rules hold" if passed else "rules broken")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
