#!/usr/bin/env python3
"""Measure the latch-up rule LU.b and the wide-metal spacing rules on a flattened GDS."""
import argparse
import math
import sys

import klayout.db as db

# layer and datatype, from the kit's layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# LU.b, SG13G2 Layout Rules section 7.2
TIE_REACH_UM = 20.0

# rule, line wider than, parallel run longer than and least space in um, from
# SG13G2 Layout Rules sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR)
WIDE_RULES = {"m1": (METAL1, [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)])}
for number, layer in [(2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)]:
    WIDE_RULES[f"m{number}"] = (layer, [(f"M{number}.e", 0.39, 1.0, 0.24), (f"M{number}.f", 10.0, 10.0, 0.6)])
WIDE_RULES["tm2"] = (TOPMETAL2, [("TM2.bR", 5.0, 50.0, 5.0)])


class CheckError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    if top_name is None:
        tops = layout.top_cells()
        if not tops:
            raise CheckError(f"{path} has no cells")
        if len(tops) > 1:
            raise CheckError(f"{path} has {len(tops)} top cells, name one with --top")
        return layout, tops[0]
    top = layout.cell(top_name)
    if top is None:
        raise CheckError(f"{path} has no cell {top_name}")
    return layout, top


def box_um(box, dbu):
    return f"{box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f}"


def disk(radius):
    # The 256-gon lies inside the circle, so reach is short by at most 1.5 nm at 20 um
    # and a point that close to the limit counts as too far.
    return db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 256)


def farthest_from_ties(n_areas, ties, limit, step):
    """Smallest reach that covers every N+ area, to within step (dbu)."""
    low, high = 0, limit
    while high - low > step:
        middle = (low + high) // 2
        if (n_areas - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_lu_b(region, chip, dbu):
    # derived layers as in the kit's DRC deck, where the DigiSub outline also cuts PWell
    digisub = region(DIGISUB)
    pwell = chip - region(PWELL_BLOCK) - region(NWELL) - (digisub - digisub.sized(-1))
    activ = region(ACTIV)
    n_areas = (activ - (region(PSD) + region(NSD_BLOCK))) & pwell
    ties = (activ & region(PSD)) & pwell
    if n_areas.is_empty():
        raise CheckError("LU.b has no N+ area outside a well to measure")

    # The kit's deck flags an N+ area only when no part of it reaches a tie.
    # We flag every part beyond reach, as the rule's text asks.
    reach = round(TIE_REACH_UM / dbu)
    if ties.is_empty():
        far, distance = n_areas.merged(), math.inf
    else:
        far = n_areas - ties.minkowski_sum(disk(reach))
        limit = max(chip.bbox().width(), chip.bbox().height()) * 2
        distance = farthest_from_ties(n_areas, ties, limit, round(0.01 / dbu)) * dbu

    print(f"lu_b_max_distance_um = {distance:.2f}")
    print(f"lu_b_violations = {far.count()}")
    for part in far.each():
        print(f"  LU.b N+ area beyond {TIE_REACH_UM:g} um of a substrate tie, box {box_um(part.bbox(), dbu)} um")
    return far.count()


def wide_pairs(metal, wide_source, width, run, reach):
    """Edge pairs closer than reach beside a line wider than width, over a run longer than run (dbu)."""
    wide = wide_source.sized(-width // 2).sized(width // 2)
    narrow = metal - wide

    # The kit's deck checks metal against the wide lines in one step, where the edges
    # that both layers share shield each other, so a pair of two wide lines is not
    # measured. We check narrow against wide, then wide against wide, keeping only
    # pairs with no narrow metal between them.
    beside = narrow.separation_check(wide, reach, min_projection=run + 1)
    between = wide.space_check(reach, min_projection=run + 1).outside(narrow)
    return list(beside.each()) + list(between.each())


def check_wide_space(name, region, dbu):
    layer, rules = WIDE_RULES[name]
    metal = region(layer)
    if name == "m1" and metal.is_empty():
        raise CheckError("the wide-metal check has no Metal1 shapes to measure")
    wide_source = metal - region(IND) if name == "tm2" else metal

    # search up to twice the largest space, so the minimum shows how close the layout comes
    reach = round(2 * max(space for _, _, _, space in rules) / dbu)
    smallest = math.inf
    violations = []
    for rule, width, run, space in rules:
        for pair in wide_pairs(metal, wide_source, round(width / dbu), round(run / dbu), reach):
            smallest = min(smallest, pair.distance() * dbu)
            if pair.distance() < round(space / dbu):
                violations.append((rule, pair))

    if smallest < math.inf:
        print(f"{name}_wide_space_min_um = {smallest:.3f}")
    print(f"{name}_wide_space_violations = {len(violations)}")
    for rule, pair in violations:
        print(f"  {rule} space {pair.distance() * dbu:.3f} um, box {box_um(pair.bbox(), dbu)} um")
    return len(violations)


def main():
    parser = argparse.ArgumentParser(
        description=__doc__, epilog="exit status 0 clean, 1 on a violation, 2 when a check cannot run"
    )
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args()

    violations = 0
    failed = False
    try:
        layout, top = load(args.gds, args.top)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    # A check with nothing to measure fails. Every drawn core has NMOS and Metal1,
    # so an empty N+ area or Metal1 means a wrong GDS or layer map. The upper metals
    # may be empty.
    checks = [lambda: check_lu_b(region, db.Region(top.bbox()), layout.dbu)]
    checks += [lambda name=name: check_wide_space(name, region, layout.dbu) for name in WIDE_RULES]
    for check in checks:
        try:
            violations += check()
        except CheckError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True

    if failed:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
