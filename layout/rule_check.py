# Trecho rule check: LU.b and wide-line metal space

import argparse
import math
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("rule_check: FAILED TO RUN: the klayout Python module is missing (python3 -m pip install klayout)",
          file=sys.stderr)
    sys.exit(2)

# Layers as the kit's KLayout DRC deck reads them, (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Max. space from any part of N+Activ in PWell to a pSD-PWell tie (um)
LU_B_REACH = 20.0

# Wide-line space rules: name, layer, line wider than, run longer than, min. space (um).
# The deck's M1.e needs a parallel run longer than 1.0 um as well, and the deck has M1.f; both are
# checked here as the deck has them. TM2.bR is a recommended rule in the deck (run only with
# recommended rules on), and the deck leaves IND regions out of its wide TopMetal2 lines.
WIDE_LINE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

RULE_GROUPS = ("LU.b", "wide-line-space")

# Sides of the polygon that stands in for a circle in the LU.b reach.
# Its corners lie on the circle (on both axes and both diagonals), so off those directions the
# reach falls short by at most 20 um * (1 - cos(pi / 128)) = 6 nm: the check errs strict.
CIRCLE_SIDES = 128


class RuleCheckError(Exception):
    """A check that cannot run: the script prints it and exits 2."""


def load(path, top_name):
    """Layout and top cell of a GDS."""
    path = Path(path)
    if not path.is_file():
        raise RuleCheckError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleCheckError(f"{path} is not a readable layout: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise RuleCheckError(f"{path} has no cell {top_name} (top cells: {names})")
    return layout, top


def flat_region(layout, top, name):
    """All shapes of one kit layer under the top cell, flattened and merged."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def micron_box(layout, box):
    """(x1, y1, x2, y2) in um of a database box."""
    unit = layout.dbu
    return (round(box.left * unit, 4), round(box.bottom * unit, 4),
            round(box.right * unit, 4), round(box.top * unit, 4))


def circle(radius):
    """Polygon on the circle of this radius (database units), a corner on each axis."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * step / CIRCLE_SIDES)))
              for step in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def latchup(layout, top):
    """LU.b: parts of N+Activ in PWell beyond LU_B_REACH of a pSD-PWell tie.

    Returns (violations, N+ area count, tie count); a violation is a dict with its box in um.
    """
    activ = flat_region(layout, top, "Activ")
    if activ.is_empty():
        raise RuleCheckError("LU.b cannot run: no Activ (1/0) shapes under the top cell")
    psd = flat_region(layout, top, "pSD")
    nsd_block = flat_region(layout, top, "nSD.block")
    nwell = flat_region(layout, top, "NWell")
    pwell_block = flat_region(layout, top, "PWell.block")
    digisub = flat_region(layout, top, "DigiSub")

    # Derive PWell, N+Activ and ties as the deck does
    chip = db.Region(top.bbox())
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - pwell_block - nwell - digisub_gap
    nactiv = activ - (psd + nsd_block)
    ptap = (activ & psd) & pwell
    nact_fet = nactiv & pwell

    # Drop N+ that the ties cover grown straight along each axis and diagonally
    reach_length = round(LU_B_REACH / layout.dbu)
    diagonal = math.floor(reach_length / math.sqrt(2))
    candidates = nact_fet - ptap.sized(reach_length, 0) - ptap.sized(0, reach_length) - ptap.sized(diagonal, diagonal)

    # Grow the ties near what is left by the reach
    near = ptap.interacting(candidates.sized(reach_length))
    grown = near.minkowski_sum(circle(reach_length)).merged() if not near.is_empty() else db.Region()

    # Keep every part of N+ beyond the reach.
    # The deck flags only N+ areas that no grown tie touches (not_interacting), so an N+ area
    # partly within reach passes there whole; the rule text says any portion, as checked here.
    # The deck also grows ties in 0.5 um octagon steps rather than by a circle.
    beyond = (candidates - grown).merged()
    violations = [{"box": micron_box(layout, polygon.bbox())} for polygon in beyond.each()]
    violations.sort(key=lambda violation: violation["box"])
    return violations, nact_fet.count(), ptap.count()


def facing_part(segment, onto):
    """Where segment faces the edge onto: (run, space, box), all in database units, or None.

    The run is the length of the projection of segment onto onto, within onto; the space is the
    least distance between the two facing parts; the box holds both.
    """
    length = onto.length()
    if length == 0 or segment.length() == 0:
        return None
    direction = (onto.dx() / length, onto.dy() / length)

    def position(x, y):
        return (x - onto.p1.x) * direction[0] + (y - onto.p1.y) * direction[1]

    start, end = position(segment.p1.x, segment.p1.y), position(segment.p2.x, segment.p2.y)
    low, high = max(min(start, end), 0.0), min(max(start, end), length)
    if high <= low or start == end:
        return None

    # Cut both edges to the facing stretch
    def on_segment(place):
        share = (place - start) / (end - start)
        return (segment.p1.x + share * segment.dx(), segment.p1.y + share * segment.dy())

    def on_onto(place):
        return (onto.p1.x + place * direction[0], onto.p1.y + place * direction[1])

    near = [on_segment(low), on_segment(high)]
    far = [on_onto(low), on_onto(high)]
    space = min(min(point_to_segment(point, *far) for point in near),
                min(point_to_segment(point, *near) for point in far))
    x_values = [point[0] for point in near + far]
    y_values = [point[1] for point in near + far]
    return high - low, space, (min(x_values), min(y_values), max(x_values), max(y_values))


def along(part, edge):
    """Whether part lies on the line of edge, within 2 database units."""
    if part.length() == 0 or edge.length() == 0:
        return False
    cross = part.dx() * edge.dy() - part.dy() * edge.dx()
    if abs(cross) > 0.01 * part.length() * edge.length():
        return False
    return edge.distance_abs(part.p1) <= 2 and edge.distance_abs(part.p2) <= 2


def point_to_segment(point, first, second):
    """Distance from a point to a segment, (x, y) tuples."""
    dx, dy = second[0] - first[0], second[1] - first[1]
    squared = dx * dx + dy * dy
    share = 0.0 if squared == 0 else ((point[0] - first[0]) * dx + (point[1] - first[1]) * dy) / squared
    share = min(1.0, max(0.0, share))
    return math.hypot(point[0] - first[0] - share * dx, point[1] - first[1] - share * dy)


def wide_line_space(layout, metal, wider_than, run_longer_than, space, excluded=None):
    """Pairs of facing edges closer than space where one is on a part of a line wider than
    wider_than, over a parallel run longer than run_longer_than (all um).

    Returns a list of dicts with the box, space and run of each, in um.
    """
    unit = layout.dbu
    half_width = round(wider_than / 2 / unit)
    space_limit = round(space / unit)
    run_limit = round(run_longer_than / unit)

    # Open the metal by half the width: what is left is the wide part
    lines = metal - excluded if excluded is not None else metal
    wide = lines.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return []

    # Measure all metal space, shielded.
    # The deck checks metal.sep(wide) instead: a wide line's own edge then shields it from a wide
    # line beside it, so the deck misses wide beside wide, while a line between does not shield,
    # so the deck also flags a line behind the nearest one.
    pairs = metal.space_check(space_limit, False, db.Region.Euclidian)

    # Keep pairs with a long enough run beside a wide part.
    # The wide part's edges lie on the metal's own; 2 database units cover rounding on 45-degree edges.
    near_wide = wide.sized(2)
    wide_edges = wide.edges()
    violations = []
    for pair in pairs.interacting(near_wide).each():
        best = None
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            zone = db.Region(edge.bbox().enlarged(2, 2))
            for part in wide_edges.interacting(zone).each():
                if not along(part, edge):
                    continue
                facing = facing_part(part, other)
                if facing is not None and (best is None or facing[0] > best[0]):
                    best = facing
        if best is None or best[0] <= run_limit or best[1] >= space_limit:
            continue
        run, distance, (x1, y1, x2, y2) = best
        violations.append({"box": tuple(round(value * unit, 4) for value in (x1, y1, x2, y2)),
                           "space": round(distance * unit, 4), "run": round(run * unit, 4)})
    violations.sort(key=lambda violation: violation["box"])
    return violations


def check_wide_lines(layout, top):
    """{rule name: violations or None when the layer has no shapes} of WIDE_LINE_RULES."""
    metals = {}
    for _, name, _, _, _ in WIDE_LINE_RULES:
        if name not in metals:
            metals[name] = flat_region(layout, top, name)
    if all(region.is_empty() for region in metals.values()):
        layers = ", ".join(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}" for name in metals)
        raise RuleCheckError(f"wide-line space cannot run: no shapes on any metal ({layers}) under the top cell")
    inductor = flat_region(layout, top, "IND")
    results = {}
    for rule, name, wider_than, run_longer_than, space in WIDE_LINE_RULES:
        metal = metals[name]
        if metal.is_empty():
            results[rule] = None
            continue
        excluded = inductor if rule == "TM2.bR" else None
        results[rule] = wide_line_space(layout, metal, wider_than, run_longer_than, space, excluded)
    return results


def describe(violation):
    """One line of a violation's place (um)."""
    x1, y1, x2, y2 = violation["box"]
    text = f"({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) um"
    if "space" in violation:
        text += f", space {violation['space']:g} um over a run of {violation['run']:g} um"
    return text


def report(rule, text, violations, shown):
    """Print a rule's count and its first few places."""
    print(f"{rule}: {len(violations)} violations ({text})")
    for violation in violations[:shown]:
        print(f"    {describe(violation)}")
    if len(violations) > shown:
        print(f"    ... {len(violations) - shown} more")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check LU.b and the wide-line metal space rules of IHP SG13G2 on a GDS.",
        epilog="Exit status: 0 when every rule checked holds, 1 on violations, 2 when a check cannot run.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("top", help="top cell name")
    parser.add_argument("--rule", action="append", choices=RULE_GROUPS,
                        help="rule group to check (repeatable; default: all)")
    parser.add_argument("--show", type=int, default=5, help="places to print a rule (default 5)")
    arguments = parser.parse_args(argv)
    groups = arguments.rule or list(RULE_GROUPS)

    try:
        # Read the layout
        print(f"rule_check: reading {arguments.gds}, top cell {arguments.top}")
        layout, top = load(arguments.gds, arguments.top)
        print(f"rule_check: {layout.cells()} cells, database unit {layout.dbu:g} um, flattening under {arguments.top}")
        total = 0
        held = []
        failed = []

        # Check LU.b
        if "LU.b" in groups:
            print("rule_check: LU.b, growing the substrate ties")
            violations, areas, ties = latchup(layout, top)
            report("LU.b", f"N+Activ in PWell beyond {LU_B_REACH:g} um of a pSD-PWell tie; "
                   f"{areas} N+ areas, {ties} ties", violations, arguments.show)
            total += len(violations)
            (failed if violations else held).append("LU.b")

        # Check the wide-line space rules
        if "wide-line-space" in groups:
            print("rule_check: wide-line space, Metal1 to Metal5 and TopMetal2")
            results = check_wide_lines(layout, top)
            for rule, name, wider_than, run_longer_than, space in WIDE_LINE_RULES:
                violations = results[rule]
                if violations is None:
                    print(f"{rule}: no {name} shapes, nothing to check")
                    continue
                report(rule, f"{name} space under {space:g} um beside a line wider than {wider_than:g} um, "
                       f"run over {run_longer_than:g} um", violations, arguments.show)
                total += len(violations)
            if any(results[rule] for rule in results):
                failed.append("wide-line-space")
            else:
                held.append("wide-line-space")
    except RuleCheckError as error:
        print(f"rule_check: FAILED TO RUN: {error}", file=sys.stderr)
        return 2

    # Summarize
    not_run = [group for group in RULE_GROUPS if group not in groups]
    verdict = "FAIL" if failed else "PASS"
    print(f"rule_check: {verdict}: {total} violations; held: {', '.join(held) or 'none'}; "
          f"failed: {', '.join(failed) or 'none'}; not run: {', '.join(not_run) or 'none'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
