#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing of drawn cells on IHP SG13G2.

Usage: layout_rules.py LAYOUT.gds [LAYOUT.gds ...]

Each file must hold one top cell, which is read flat. Its figures are
printed as `name = number` lines named after that cell, followed by text
lines that say where the worst cases lie. A missing or unreadable file, a
file without exactly one top cell, and a cell with no N+ area or with N+
area but no tie make the script exit non-zero.

LU.b is measured as the largest distance from any point of an N+ area in
PWell to the nearest pSD tie in PWell (`CELL_lub_max_um`, 20 um at most
to pass). The layers are derived as in the kit's deck (ihp-sg13g2.drc).
PWell is the cell extent less PWell.block, NWell and the 1 nm rim of
DigiSub, an N+ area is Activ without pSD or nSD.block in PWell, and a tie
is Activ under pSD in PWell. The N+ area and the ties are cut into convex
trapezoids. The distance to one convex tie piece peaks at a corner of a
trapezoid, so the smallest of those peaks bounds the trapezoid, and every
trapezoid whose bound is more than 1 nm above the best corner found is
halved until none is left. The figure is the distance at a real point,
never above the true maximum and at most 1 nm below it, and a rectangle
beside a lone tie is exact at the first step. The kit's LU.b flags an N+
shape only when no part of it comes within 20 um (octagonal sizing), so
this figure is the stricter one.

The space beside wide lines follows M1.e, M1.f, M2.e to M5.e, M2.f to
M5.f and TM2.bR. As in the kit, a wide line is what survives shrinking
and regrowing the metal by half the width limit (TopMetal2 outside IND),
the run is the projection of facing edges onto each other (1 dbu above
the run limit at least), and a space below the limit violates. Markers
of one rule that touch are one place, and `CELL_wide_space_violations`
is the sum over the rules. Two wide lines facing each other are checked
as well, which the kit's shielded check of a layer against its own wide
part skips in KLayout 0.30. `CELL_wide_space_min_um` is the smallest space
beside a wide line over a qualifying run, searched up to ten times each
rule's space, and `CELL_wide_space_margin_um` is the smallest such space
less its rule's limit.

Not measured: LU.a and the other latch-up rules, the plain width and
space rules, the 45-degree rules, density, shapes on pin or fill
purposes, whether a tie is contacted or tied to ground, and TopMetal1,
which has no wide-line rule. signoff's DRC remains the gate for all of
them.
"""

import os
import sys
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

# layer, datatype from the kit's layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# rule, layer, space, wide above, run above (um, sg13g2_tech_default.json)
WIDE_RULES = [("M1.e", "Metal1", 0.22, 0.30, 1.0), ("M1.f", "Metal1", 0.60, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
        (f"M{number}.f", f"Metal{number}", 0.60, 10.0, 10.0),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

SEARCH_FACTOR = 10
TOLERANCE_UM = 0.001
MAX_HALVINGS = 200


class LayoutError(Exception):
    pass


@dataclass
class Report:
    cell: str
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    problem: str = ""


def read_top(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: needs one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def shapes(layout, cell, key):
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def latchup_layers(layout, cell):
    # derivations of ihp-sg13g2.drc (pwell, nactiv, pactiv, ptap, nact_fet)
    digisub = shapes(layout, cell, DIGISUB)
    digisub_rim = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, PWELL_BLOCK)
    pwell = pwell - shapes(layout, cell, NWELL) - digisub_rim

    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nactiv = activ - (psd + shapes(layout, cell, NSD_BLOCK))
    ptap = (activ & psd) & pwell
    return (nactiv & pwell).merged(), ptap.merged()


def trapezoids(region, dbu):
    # rows of y0, y1, bottom left, bottom right, top left, top right
    rows = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        low = min(y for _, y in points)
        high = max(y for _, y in points)
        bottom = [x for x, y in points if y == low]
        top = [x for x, y in points if y == high]
        rows.append((low, high, min(bottom), max(bottom), min(top), max(top)))
    return np.array(rows, dtype=float).reshape(-1, 6) * dbu


def corners(cells):
    low, high, bottom_left, bottom_right, top_left, top_right = cells.T
    xs = np.stack([bottom_left, bottom_right, top_right, top_left], axis=1)
    ys = np.stack([low, low, high, high], axis=1)
    return np.stack([xs, ys], axis=2)


def distance_to_pieces(points, pieces):
    # N+ is Activ without pSD and a tie is Activ with it, so no N+ point lies
    # inside a tie and the distance to a piece is the distance to its edges
    start = pieces[None]
    edge = np.roll(pieces, -1, axis=1)[None] - start
    offset = points[:, None, None, :] - start
    length2 = (edge**2).sum(axis=3)
    along = (offset * edge).sum(axis=3) / np.where(length2 > 0, length2, 1.0)
    gap = offset - np.clip(along, 0.0, 1.0)[..., None] * edge
    return np.sqrt((gap**2).sum(axis=3)).min(axis=2)


def distances(points, pieces):
    """Distance from each of (n, m) points to each tie piece, as (n, m, pieces)."""
    flat = points.reshape(-1, 2)
    chunk = max(64, 400000 // len(pieces))
    parts = [distance_to_pieces(flat[i : i + chunk], pieces) for i in range(0, len(flat), chunk)]
    return np.concatenate(parts).reshape(*points.shape[:2], len(pieces))


def upper_bound(seen):
    # the distance to each convex piece peaks at a corner of a convex cell
    return seen.max(axis=1).min(axis=1)


def halve(cells, seen, pieces):
    """Halve every cell across or along, whichever lowers the bounds more."""
    low, high, bottom_left, bottom_right, top_left, top_right = cells.T
    middle = (low + high) / 2
    left_middle = (bottom_left + top_left) / 2
    right_middle = (bottom_right + top_right) / 2
    bottom_middle = (bottom_left + bottom_right) / 2
    top_middle = (top_left + top_right) / 2
    points = np.stack([
        np.stack([bottom_middle, low], axis=1),
        np.stack([top_middle, high], axis=1),
        np.stack([left_middle, middle], axis=1),
        np.stack([right_middle, middle], axis=1),
    ], axis=1)
    fresh = distances(points, pieces)

    # distances at the corners of each child, in the order of corners()
    at = dict(zip(["south_west", "south_east", "north_east", "north_west"], seen.transpose(1, 0, 2)))
    at.update(zip(["south", "north", "west", "east"], fresh.transpose(1, 0, 2)))
    children = {
        "left": (["south_west", "south", "north", "north_west"],
                 [low, high, bottom_left, bottom_middle, top_left, top_middle]),
        "right": (["south", "south_east", "north_east", "north"],
                  [low, high, bottom_middle, bottom_right, top_middle, top_right]),
        "lower": (["south_west", "south_east", "east", "west"],
                  [low, middle, bottom_left, bottom_right, left_middle, right_middle]),
        "upper": (["west", "east", "north_east", "north_west"],
                  [middle, high, left_middle, right_middle, top_left, top_right]),
    }
    child_seen = {
        name: np.stack([at[key] for key in names], axis=1) for name, (names, _) in children.items()
    }

    # a ridge between two parallel ties is resolved by cuts across it alone
    across_sum = upper_bound(child_seen["left"]) + upper_bound(child_seen["right"])
    along_sum = upper_bound(child_seen["lower"]) + upper_bound(child_seen["upper"])
    wider = np.maximum(bottom_right - bottom_left, top_right - top_left) > high - low
    across = (across_sum < along_sum) | ((across_sum == along_sum) & wider)

    picks = [("left", across), ("right", across), ("lower", ~across), ("upper", ~across)]
    cells = np.concatenate([np.stack(children[name][1], axis=1)[pick] for name, pick in picks])
    seen = np.concatenate([child_seen[name][pick] for name, pick in picks])
    return cells, seen


def farthest_from_ties(nplus, ties, dbu):
    """Largest distance from a point of nplus to the nearest tie, and that point (um)."""
    pieces = corners(trapezoids(ties, dbu))
    cells = trapezoids(nplus, dbu)
    seen = distances(corners(cells), pieces)
    best, spot = -1.0, None
    for _ in range(MAX_HALVINGS):
        nearest = seen.min(axis=2)
        index, vertex = np.unravel_index(nearest.argmax(), nearest.shape)
        if nearest[index, vertex] > best:
            best = float(nearest[index, vertex])
            spot = tuple(corners(cells[index : index + 1])[0, vertex])

        # a cell whose bound is within the tolerance cannot hold a farther point
        keep = upper_bound(seen) > best + TOLERANCE_UM
        if not keep.any():
            return best, spot
        cells, seen = halve(cells[keep], seen[keep], pieces)
    raise LayoutError("LU.b search did not converge")


def wide_space(layout, cell):
    """Violating places and every space found beside a wide line, per rule."""
    dbu = layout.dbu
    ind = shapes(layout, cell, IND)
    places, spaces = [], []
    for rule, layer, space, wide, run in WIDE_RULES:
        metal = shapes(layout, cell, METALS[layer]).merged()
        body = metal - ind if layer == "TopMetal2" else metal
        half = round(wide / 2 / dbu)
        wide_part = body.sized(-half).sized(half)
        if wide_part.is_empty():
            continue

        # unshielded, because the wide line's own edges would shield a wide neighbour
        run_dbu = round(run / dbu) + 1
        reach = metal.separation_check(
            wide_part, round(SEARCH_FACTOR * space / dbu), False,
            db.Metrics.Projection, None, run_dbu, None, False,
        )
        for pair in reach.each():
            spaces.append((pair.distance() * dbu, rule, layer, space))

        close = metal.separation_check(
            wide_part, round(space / dbu), False,
            db.Metrics.Projection, None, run_dbu, None, False,
        )
        for marker in close.polygons().merged().each():
            distance = min(pair.distance() for pair in close.each() if marker.touches(pair.polygon(0)))
            centre = marker.bbox().center()
            places.append((rule, layer, distance * dbu, centre.x * dbu, centre.y * dbu))
    return places, spaces


def measure(path):
    layout, cell = read_top(path)
    report = Report(cell.name)
    name = cell.name
    dbu = layout.dbu

    nplus, ties = latchup_layers(layout, cell)
    report.figures[f"{name}_nplus_area_um2"] = f"{nplus.area() * dbu * dbu:.4f}"
    report.figures[f"{name}_tie_count"] = str(ties.count())
    if nplus.is_empty():
        report.notes.append(f"{name}: no N+ area outside an N-well, LU.b not measured")
        report.problem = f"no N+ area outside an N-well in {name}"
    elif ties.is_empty():
        report.notes.append(f"{name}: N+ area but no substrate tie, LU.b not measured")
        report.problem = f"N+ area but no substrate tie in {name}"
    else:
        distance, (x, y) = farthest_from_ties(nplus, ties, dbu)
        report.figures[f"{name}_lub_max_um"] = f"{distance:.4f}"
        report.notes.append(f"{name}: farthest N+ point from a tie at ({x:.3f}, {y:.3f}) um")

    places, spaces = wide_space(layout, cell)
    report.figures[f"{name}_wide_space_violations"] = str(len(places))
    for rule, layer, distance, x, y in places:
        report.notes.append(f"{name}: {rule} space {distance:.3f} um on {layer} at ({x:.3f}, {y:.3f})")
    if spaces:
        distance, rule, layer, limit = min(spaces)
        report.figures[f"{name}_wide_space_min_um"] = f"{distance:.3f}"
        report.notes.append(f"{name}: smallest space beside a wide line on {layer} ({rule}, {limit} um)")
        margin, rule, layer = min((gap - limit, rule, layer) for gap, rule, layer, limit in spaces)
        report.figures[f"{name}_wide_space_margin_um"] = f"{margin:.3f}"
        report.notes.append(f"{name}: smallest margin on {layer} ({rule})")
    else:
        report.notes.append(f"{name}: no wide line has a neighbour within reach")
    return report


def main(paths):
    if not paths:
        print("usage: layout_rules.py LAYOUT.gds [LAYOUT.gds ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            report = measure(path)
        except LayoutError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            status = 1
            continue
        for figure, value in report.figures.items():
            print(f"{figure} = {value}")
        for note in report.notes:
            print(note)
        if report.problem:
            print(f"layout_rules: {path}: {report.problem}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
