#!/usr/bin/env python3
# Latch-up and wide-metal rule check

import argparse
import math
import sys

try:
    import klayout.db as db
except ImportError:
    print("rule_check: error: this Python has no klayout module", file=sys.stderr)
    sys.exit(2)

# GDS layers, from the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# LU.b: every part of an N+ area in the substrate lies within this of a tie (um)
LU_B_MAX = 20.0

# Wide-metal spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR):
# rule, layer, line wider than, parallel run above, minimum space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def load_top_cell(path, top_name):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise InputError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise InputError(f"{path} has no cell named {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise InputError(f"{path} has several top cells ({names}): name one with --top")
    return layout, tops[0]


def flat_layers(layout, cell):
    """Merged, flattened shapes of each layer under cell, in dbu."""
    shapes = {}
    for name, layer in LAYERS.items():
        index = layout.find_layer(*layer)
        shapes[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    return shapes


def arc_points(x, y, radius, start, end, steps):
    """Points of an arc around (x, y), on the circle, so polygons through them are inscribed."""
    return [db.Point(round(x + radius * math.cos(start + (end - start) * k / steps)),
                     round(y + radius * math.sin(start + (end - start) * k / steps)))
            for k in range(steps + 1)]


def grown_box(box, radius):
    """Box grown by radius, with quarter circles at the corners."""
    corners = [(box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom)]
    points = []
    for quarter, (x, y) in enumerate(corners):
        points += arc_points(x, y, radius, quarter * math.pi / 2, (quarter + 1) * math.pi / 2, 32)
    return db.Polygon(points)


def within(pieces, radius, window):
    """Area within radius of the tie pieces that can reach window."""
    near = [piece for piece in pieces if piece.bbox().enlarged(radius, radius).overlaps(window)]
    reach = db.Region([grown_box(piece.bbox(), radius) for piece in near if piece.is_box()])

    # Slanted pieces, rare in a tie, take the slower Minkowski sum with a disk
    slanted = db.Region([piece for piece in near if not piece.is_box()])
    if not slanted.is_empty():
        reach += slanted.minkowski_sum(db.Polygon(arc_points(0, 0, radius, 0, 2 * math.pi, 128)[:-1]))
    return reach


def half_diagonal(box):
    return math.hypot(box.width(), box.height()) / 2


def upper_bound(area, pieces):
    """A distance that no point of area can exceed to its nearest tie piece, in dbu."""
    box = area.bbox()
    return math.ceil(half_diagonal(box) + min(box.center().distance(piece.bbox().center())
                                              + half_diagonal(piece.bbox()) for piece in pieces))


def worst_distance(area, pieces, low, high):
    """Largest distance from a point of area to the nearest tie, in dbu, between low and high (5 dbu bisection)."""
    while high - low > 5:
        middle = (low + high) // 2
        if (area - within(pieces, middle, area.bbox())).is_empty():
            high = middle
        else:
            low = middle
    return high


def where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def check_lu_b(shapes, dbu):
    """LU.b: N+ Activ outside any well, and each part's distance to a substrate tie.

    N+ is Activ under neither pSD nor nSD:block (the kit's nSD mask is the
    complement of the two). The well is PWell, the area under neither NWell
    nor PWell:block. A substrate tie is pSD Activ in PWell, with or without
    Cont, as in the kit's deck (contact reach is LU.d1, not checked here).
    Activ under gate poly and under ThickGateOx counts like any other Activ.
    The kit's deck flags an N+ area only when no part of it comes within 20 um
    of a tie; here every part must, as the specification, section 16, asks."""
    activ, psd = shapes["Activ"], shapes["pSD"]
    outside_pwell = shapes["NWell"] + shapes["PWell.block"]
    nplus = (activ - psd - shapes["nSD.block"] - outside_pwell).merged()
    ties = ((activ & psd) - outside_pwell).merged()

    violations = []
    if nplus.is_empty():
        return violations, None
    if ties.is_empty():
        for area in nplus.each():
            violations.append(f"LU.b Activ at {where(area.bbox(), dbu)}: no substrate tie in the layout")
        return violations, None

    # Flag N+ parts beyond reach of every tie
    pieces = list(ties.decompose_trapezoids_to_region().each())
    limit = round(LU_B_MAX / dbu)
    distances = []
    for area in nplus.each():
        far = db.Region(area) - within(pieces, limit, area.bbox())
        if far.is_empty():
            continue
        distances.append(worst_distance(far, pieces, limit, upper_bound(far, pieces)) * dbu)
        violations.append(f"LU.b Activ at {where(far.bbox(), dbu)}: "
                          f"{distances[-1]:.2f} um from a substrate tie, max {LU_B_MAX:g}")
    if not distances:
        distances.append(worst_distance(nplus, pieces, 0, limit) * dbu)
    return violations, max(distances)


def check_wide_metal(shapes, dbu):
    """Space beside a wide line, over a parallel run (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).

    The wide part of a line is what survives shrinking by half the width
    limit and growing back, so exactly 0.3 um is not wider than 0.3 um. The
    run is the projection of one facing edge onto the other. TopMetal2 is
    checked under IND too, although the kit's TM2.bR leaves inductors out."""
    violations = []
    for rule, name, width, run, space in WIDE_RULES:
        metal = shapes[name]
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)

        # Shielding stays off: the wide part's own edges would hide the gap
        # between two wide lines (the kit's deck, shielded, passes such gaps).
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian,
                                       None, round(run / dbu) + 1, None, False)

        # Report each gap once, seen from both sides
        for marker in pairs.polygons().merged().each():
            found = min(pair.distance() for pair in pairs.inside(db.Region(marker)).each())
            violations.append(f"{rule} {name} at {where(marker.bbox(), dbu)}: "
                              f"space {found * dbu:.3f} um, min {space:g}")
    return violations


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on a GDS layout.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    options = parser.parse_args()

    layout, cell = load_top_cell(options.layout, options.top)
    print(f"rule_check: LU.b and wide-metal spacing on {cell.name} in {options.layout}", flush=True)

    # Refuse a layout without the rules' layers
    shapes = flat_layers(layout, cell)
    if shapes["Activ"].is_empty():
        raise InputError(f"{cell.name} has no Activ shapes, so LU.b cannot be measured")
    if all(shapes[name].is_empty() for name in METALS):
        raise InputError(f"{cell.name} has no shapes on Metal1 to Metal5 or TopMetal2, "
                         "so the wide-metal spacing cannot be measured")

    lu_b, worst = check_lu_b(shapes, layout.dbu)
    wide_metal = check_wide_metal(shapes, layout.dbu)
    for line in lu_b + wide_metal:
        print(line)
    print(f"lu_b_violations = {len(lu_b)}")
    if worst is not None:
        print(f"lu_b_worst_um = {worst:.2f}")
    print(f"wide_metal_violations = {len(wide_metal)}")
    return 1 if lu_b or wide_metal else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as error:
        print(f"rule_check: error: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception as error:
        print(f"rule_check: error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(2)
