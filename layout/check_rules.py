# =============================================================================
# check_rules.py  Latch-up and wide-metal spacing check on a GDS
# =============================================================================
import argparse
import math
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# -----------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL       = (46, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# -----------------------------------------------------------------------------
# Rules (um), from SG13G2 Layout Rules sections 5.16, 5.17, 5.25 and 7.2.2
# -----------------------------------------------------------------------------
LU_B_REACH = 20.0

# TM2.bR is a recommended rule, which the kit's deck runs only on request.
# It is held here as a hard limit and, as in the kit, is not applied to
# TopMetal2 lines inside IND.
# rule, layer, wider than, parallel run above, minimum space
WIDE_SPACING = [
    ("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,   50.0, 5.00),
]

# Sides of the polygon standing in for a circle, and the bisection steps
CIRCLE_SIDES     = 256
SEARCH_STEPS     = 40
SEARCH_TOLERANCE = 0.001

EXIT_CLEAN      = 0
EXIT_VIOLATIONS = 1
EXIT_INPUT      = 2

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


# -----------------------------------------------------------------------------
# Layout loading
# -----------------------------------------------------------------------------
def load_top_cell(path, cell_name):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise InputError(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot parse {path}: {error}")

    if layout.cells() == 0:
        raise InputError(f"{path} holds no cells")
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise InputError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise InputError(f"cell {cell.name} in {path} holds no shapes")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# -----------------------------------------------------------------------------
# Geometry helpers
# -----------------------------------------------------------------------------
def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def disk(layout, radius):
    # The polygon is drawn around the circle, with its sides touching it on
    # the axes, so Manhattan distances come out exact and diagonal ones err
    # by under 0.01 % toward passing.
    step = 2 * math.pi / CIRCLE_SIDES
    corner = radius / layout.dbu / math.cos(step / 2)
    points = []
    for k in range(CIRCLE_SIDES):
        angle = (k + 0.5) * step
        points.append(db.Point(round(corner * math.cos(angle)), round(corner * math.sin(angle))))
    return db.Polygon(points)


def centre(layout, box):
    return (box.center().x * layout.dbu, box.center().y * layout.dbu)


# -----------------------------------------------------------------------------
# LU.b latch-up
# -----------------------------------------------------------------------------
# The layers follow SG13G2 Layout Rules section 4.2. PWell is everything
# outside NWell and PWell:block, plus PWell:drawing. N+Activ is Activ outside
# pSD and nSD:block, as in the kit's DRC deck (the nSD:drawing term is left
# out because that layer is only valid where it repeats pSD, on resistors).
# A substrate tie is the part of Activ under pSD that lies in PWell.
#
# The kit's DRC deck passes a whole N+ shape once any part of it touches the
# grown ties. The rule text asks for every portion, so here the part of N+
# beyond 20 um is what fails, and its distance is that of its farthest point.
def latchup(layout, cell):
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nsd_block = flat_region(layout, cell, NSD_BLOCK)
    nwell = flat_region(layout, cell, NWELL)
    pwell_drawn = flat_region(layout, cell, PWELL)
    pwell_block = flat_region(layout, cell, PWELL_BLOCK)

    extent = db.Region(cell.bbox().enlarged(to_dbu(layout, 1.0)))
    pwell = (extent - (nwell + pwell_block)) + pwell_drawn
    n_plus = (activ - (psd + nsd_block)) & pwell
    ties = (activ & psd) & pwell
    ties.merge()

    if n_plus.is_empty():
        return []
    if ties.is_empty():
        return [("LU.b", "N+Activ", centre(layout, polygon.bbox()), None, LU_B_REACH)
                for polygon in n_plus.each_merged()]

    reach = ties.minkowski_sum(disk(layout, LU_B_REACH))
    uncovered = n_plus - reach
    found = []
    for polygon in uncovered.each_merged():
        distance, where = farthest_point(layout, db.Region(polygon), ties)
        found.append(("LU.b", "N+Activ", where, distance, LU_B_REACH))
    return found


def farthest_point(layout, piece, ties):
    box = piece.bbox()

    # Upper bound from the tie whose far corner is nearest
    middle = box.center()
    half_diagonal = 0.5 * math.hypot(box.width(), box.height())
    nearest = min(
        max(middle.distance(tie.bbox().p1), middle.distance(tie.bbox().p2),
            middle.distance(db.Point(tie.bbox().left, tie.bbox().top)),
            middle.distance(db.Point(tie.bbox().right, tie.bbox().bottom)))
        for tie in ties.each())
    high = (nearest + half_diagonal) * layout.dbu + SEARCH_TOLERANCE

    # Ties beyond the bound can't be nearest to any point of the piece
    window = db.Region(box.enlarged(to_dbu(layout, high) + 1))
    local_ties = ties & window

    low = LU_B_REACH
    remainder = piece
    for _ in range(SEARCH_STEPS):
        if high - low <= SEARCH_TOLERANCE:
            break
        radius = 0.5 * (low + high)
        left = piece - local_ties.minkowski_sum(disk(layout, radius))
        if left.is_empty():
            high = radius
        else:
            low = radius
            remainder = left
    return high, centre(layout, remainder.bbox())


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------
# As in the kit's deck, lines wider than the limit are found by shrinking
# and regrowing the metal, and the metal is checked against them over runs
# longer than the limit. Shielding is turned off because the wide line's own
# edge otherwise hides it from a second wide line beside it.
def wide_spacing(layout, cell):
    found = []
    for rule, layer_name, width, run, space in WIDE_SPACING:
        metal = flat_region(layout, cell, METALS[layer_name])
        if metal.is_empty():
            continue

        half = to_dbu(layout, width / 2)
        source = metal - flat_region(layout, cell, IND) if rule == "TM2.bR" else metal
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue

        pairs = metal.separation_check(
            wide, to_dbu(layout, space),
            min_projection=to_dbu(layout, run + 0.001),
            shielded=False)

        # Each pair of wide lines comes back twice, once from either side
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted(edge_key(edge) for edge in (pair.first, pair.second)))
            if key in seen:
                continue
            seen.add(key)
            found.append((rule, layer_name, centre(layout, pair.bbox()),
                          pair.distance() * layout.dbu, space))
    return found


def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def report_line(rule, layer_name, where, distance, limit):
    measured = "none" if distance is None else f"{distance:.3f}"
    bound = "max" if rule == "LU.b" else "min"
    return (f"{rule:<7} {layer_name:<10} x={where[0]:.3f} y={where[1]:.3f} "
            f"distance={measured} {bound}={limit:.3f}")


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing check")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args()

    try:
        layout, cell = load_top_cell(arguments.gds, arguments.cell)
        found = latchup(layout, cell) + wide_spacing(layout, cell)
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return EXIT_INPUT
    except Exception as error:
        print(f"rules: check stopped: {type(error).__name__}: {error}", file=sys.stderr)
        return EXIT_INPUT

    found.sort(key=lambda item: (item[0], item[1], item[2][0], item[2][1]))
    for item in found:
        print(report_line(*item))
    print(f"rules: {len(found)} violations")
    return EXIT_VIOLATIONS if found else EXIT_CLEAN


if __name__ == "__main__":
    sys.exit(main())
