#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing of IHP SG13G2, measured on a GDS."""

import argparse
import math
import sys

import klayout.db as db

# Layers from the kit's layer map (sg13g2.map) and its DRC deck (rule_decks/layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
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

# Limits from the deck's sg13g2_tech_default.json, in um
TIE_REACH = 20.0

# (rule, layers, width above, run above, space at least)
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# Every region is brought to a 1 nm grid, so limits are whole numbers here
DBU = 0.001


class LayoutError(Exception):
    pass


def nm(value):
    return int(round(value / DBU))


def um(value):
    return value * DBU


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}")

    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}); name one with --top")
        top = tops[0]

    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} of {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    scale = layout.dbu / DBU
    if abs(scale - 1.0) > 1e-9:
        shapes.transform(db.ICplxTrans(scale))
    return shapes.merged()


def disc(radius, points=256):
    # Inscribed polygon with vertices on the axes, so a straight reach is exact and a
    # diagonal one errs short by at most radius * (1 - cos(pi / points)), 1.5 nm at 20 um.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                 round(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)])


def tie_distance(layout, top):
    # LU.b as the kit's deck derives it:
    #   pwell = extent - PWell:block (46/21) - NWell (31/0) - 1 nm rim of DigiSub (60/0)
    #   N+ FET area = (Activ (1/0) - (pSD (14/0) + nSD:block (7/21))) & pwell
    #   substrate tie = Activ & pSD & pwell
    # The deck takes any P+ Activ in the p-well as a tie, contacted or not, and so do we.
    # It flags N+ polygons that miss its ties grown by 20 um in 0.5 um octagon steps;
    # we grow the ties by a 20 um disc and flag every part of N+ left outside it.
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    digisub = region(layout, top, DIGISUB)

    extent = db.Region(top.bbox())
    scale = layout.dbu / DBU
    if abs(scale - 1.0) > 1e-9:
        extent.transform(db.ICplxTrans(scale))
    digisub_rim = digisub - digisub.sized(-1)
    pwell = extent - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL) - digisub_rim

    nplus = (activ - (psd + region(layout, top, NSD_BLOCK))) & pwell
    ties = activ & psd & pwell

    reach = ties.minkowski_sum(disc(nm(TIE_REACH))).merged() if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()

    found = []
    for polygon in far.each():
        box = polygon.bbox()
        found.append(("LU.b", box.center(),
                      f"N+ area {um(box.width()):.3f} x {um(box.height()):.3f} um "
                      f"farther than {TIE_REACH:g} um from a substrate tie"))
    return found


def wide_spacing(layout, top, rule, layer_name, width, run, space):
    # Wide: the parts of a line wider than the limit survive shrinking every edge by half
    # the limit and growing it back, and a line of exactly the limit vanishes. We keep
    # the sides of those parts that lie on the metal outline.
    # Run: the projection of a wide side onto a facing metal edge (projection metrics).
    # A pair counts once that projection is above the run limit and the edges are closer
    # than the space. The neighbour may be any metal, narrow or wide, or the same polygon.
    metal = region(layout, top, METALS[layer_name])
    if metal.is_empty():
        return []

    half = nm(width) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    sides = wide.edges() & metal.edges()

    pairs = sides.separation_check(metal.edges(), nm(space), False, db.Edges.Projection,
                                   None, nm(run) + 1, None)

    found = []
    seen = set()
    for pair in pairs.each():
        box = pair.bbox()
        key = (box.left, box.bottom, box.right, box.top)
        if key in seen:
            continue
        seen.add(key)
        found.append((rule, box.center(),
                      f"{layer_name} space {um(pair.distance()):.3f} um beside a line wider "
                      f"than {width:g} um over a run above {run:g} um, limit {space:g} um"))
    return found


def check(path, top_name=None):
    layout, top = load(path, top_name)

    results = {"LU.b": tie_distance(layout, top)}
    for rule, layers, width, run, space in WIDE_RULES:
        results.setdefault(rule, [])
        for layer_name in layers:
            results[rule] += wide_spacing(layout, top, rule, layer_name, width, run, space)
    return top.name, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        top_name, results = check(args.gds, args.top)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    total = 0
    for rule, found in results.items():
        for name, point, text in found:
            print(f"{name} at ({um(point.x):.3f}, {um(point.y):.3f}) um: {text}")
        total += len(found)

    print(f"{args.gds} ({top_name}):")
    for rule, found in results.items():
        print(f"  {rule}: {len(found)} violations")
    print("FAIL" if total else "PASS")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
