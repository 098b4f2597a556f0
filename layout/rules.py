# Own measurement of the latch-up tie distance and the wide-metal spacing

import math
import os
import sys

import klayout.db as db

# GDS layer and datatype, from the kit's KLayout layer properties
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# LU.b of the kit's DRC deck, table 7.2 Latch-up
LU_B_UM = 20.0

# Kit rule, metal, width above, parallel run above, space at least (um): the kit's DRC deck,
# 5.16 Metal1 (M1.e, M1.f), 5.17 Metal(n) (Mn.e, Mn.f) and 5.25 TopMetal2 (TM2.bR)
SPACING_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    SPACING_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                      (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# Spaces up to this multiple of the limit are reported, so that the margin shows
WINDOW = 2.0
CIRCLE_POINTS = 256


class RulesError(Exception):
    pass


def load(path, top_name):
    """The layout and its top cell; one top cell unless top_name picks one."""
    if not os.path.isfile(path):
        raise RulesError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"{path} cannot be read as a layout: {error}") from None
    tops = layout.top_cells()
    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise RulesError(f"{path} has no cell {top_name}")
        return layout, cell
    if not tops:
        raise RulesError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(top.name for top in tops)
        raise RulesError(f"{path} has top cells {names}; name one as the second argument")
    return layout, tops[0]


def shapes(layout, cell, layer):
    """Merged shapes of one layer, through the whole hierarchy."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def grown(region, radius):
    """Region grown by radius in every direction: itself, a band along each edge and a disk on each vertex.

    The disk is a polygon inscribed in the circle, so a distance reads at most 0.01 % high."""
    if radius == 0:
        return region
    step = 2 * math.pi / CIRCLE_POINTS
    disk = db.Polygon([db.Point(round(radius * math.cos(step * k)), round(radius * math.sin(step * k)))
                       for k in range(CIRCLE_POINTS)])
    result = region + region.edges().extended(0, 0, radius, radius, False)
    for polygon in region.each():
        for edge in polygon.each_edge():
            result.insert(disk.moved(edge.p1.x, edge.p1.y))
    return result


def latchup_tie_distance(layout, cell):
    """LU.b: largest distance from any point of N+ active outside a well to its nearest substrate tie.

    Returns the distance and the worst point in um, or None when there is no tie at all."""
    activ, psd, nsd_block, nwell, pwell_block, digisub = (
        shapes(layout, cell, layer) for layer in (ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB))

    # derivations of the kit's deck: pwell, nactiv, ptap and nact_fet
    pwell = db.Region(cell.bbox()) - pwell_block - nwell - (digisub - digisub.sized(-1))
    nplus = (activ - (psd + nsd_block)) & pwell
    ties = activ & psd & pwell
    print(f"rules: LU.b: N+ areas outside a well {nplus.count()}, substrate ties {ties.count()}")
    if nplus.is_empty():
        raise RulesError("no N+ active outside a well, so LU.b has nothing to measure")
    if ties.is_empty():
        return None

    # The kit's deck passes an N+ shape that touches the grown ties anywhere; this measures every part.
    # Bisection on the radius in database units: N+ is left uncovered at low and covered at high.
    extent = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(extent.width(), extent.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    worst = (nplus - grown(ties, low)).bbox().center()
    return high * layout.dbu, (worst.x * layout.dbu, worst.y * layout.dbu)


def wide_metal_space(layout, cell, rule):
    """Smallest space beside a line wider than the rule's width over a run above its run, with its place.

    Returns the space and its place in um, or None when no such space lies within WINDOW times the limit."""
    _, metal_name, width_um, run_um, limit_um = rule
    metal = shapes(layout, cell, METALS[metal_name])
    if metal_name == "TopMetal2":
        # TM2.bR leaves inductors out
        metal -= shapes(layout, cell, IND)

    # wide parts as the kit's deck finds them: shrunk by half the width and grown back
    half = round(width_um / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None

    # Transparent, not shielded: the wide part's edges lie on the metal's own edges, and with shielding
    # they hide the space between two wide lines.
    window, run = round(WINDOW * limit_um / layout.dbu), round(run_um / layout.dbu)
    pairs = metal.separation_check(wide, window, min_projection=run + 1, shielded=False)
    if pairs.is_empty():
        return None
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    place = closest.bbox().center()
    return closest.distance() * layout.dbu, (place.x * layout.dbu, place.y * layout.dbu)


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: rules.py LAYOUT.gds [TOPCELL]", file=sys.stderr)
        print("RULES FAIL: cannot measure")
        return 2
    path = arguments[1]
    top_name = arguments[2] if len(arguments) == 3 else None
    try:
        layout, cell = load(path, top_name)
        print(f"rules: {path}, top cell {cell.name}")
        latchup = latchup_tie_distance(layout, cell)
        spaces = [(rule, wide_metal_space(layout, cell, rule)) for rule in SPACING_RULES]
    except RulesError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        print("RULES FAIL: cannot measure")
        return 2

    broken = []
    if latchup is None:
        print("rules: LU.b: N+ active outside a well and no substrate tie in the layout")
        broken.append("LU.b")
    else:
        distance, (x, y) = latchup
        print(f"lu_b_worst_um = {distance:.3f}")
        print(f"lu_b_limit_um = {LU_B_UM:.3f}")
        print(f"rules: LU.b: worst point at {x:.3f}, {y:.3f} um")
        if round(distance, 6) > LU_B_UM:
            broken.append("LU.b")

    for rule, found in spaces:
        name, metal_name, width_um, run_um, limit_um = rule
        key = name.lower().replace(".", "_")
        if found is None:
            print(f"rules: {name}: no space under {WINDOW * limit_um:g} um beside a {metal_name} line wider "
                  f"than {width_um:g} um over a run above {run_um:g} um")
            continue
        space, (x, y) = found
        print(f"{key}_space_um = {space:.3f}")
        print(f"{key}_limit_um = {limit_um:.3f}")
        print(f"rules: {name}: smallest space at {x:.3f}, {y:.3f} um")
        if round(space, 6) < limit_um:
            broken.append(name)

    print(f"RULES FAIL: {', '.join(broken)}" if broken else "RULES PASS")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
