"""Two layout rules of IHP SG13G2, checked as the rules read, on a drawn cell.

M1.e  Metal1 lines of which at least one is wider than 0.3 um are at least
      0.22 um apart wherever they run side by side for more than 1.0 um.
LU.b  Every part of N+ Activ outside NWell lies within 20 um of a substrate
      tie, p+ Activ outside NWell.

signoff's drc runs the kit's KLayout deck, which misses shapes that both
rules cover. Its M1.e is a shielded separation check between Metal1 and
the wide part of Metal1, in which each wide line's own Metal1 edge shields
it, so two lines wider than 0.3 um pass at 0.20 um apart (a narrow line
beside a wide one is caught). Its LU.b takes whole N+ shapes and passes any
shape of which some part is within reach of a tie. Here the wide part is
the Metal1 that survives a shrink and regrow by 0.15 um, the separation check
is unshielded, and LU.b takes away from the N+ all that lies within 20 um of a
tie (a 256-sided polygon inside the 20 um circle, which errs by under 2 nm
toward a violation), so that any part left over is a violation.

    python3 scripts/layout_rules.py build/layout/eggdoc_analog.gds

Prints a line for each violation and one summary line. Exit 0 with none,
1 with any, 2 on an input that cannot be judged: no file, a file that is no
layout, more or fewer than one top cell, or a cell with no Metal1 or no Activ.
"""

import math
import sys

import klayout.db as db

ACTIV, NSD_BLOCK, PSD, METAL1, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (8, 0), (31, 0), (46, 21)

M1E_WIDE_UM, M1E_SPACE_UM, M1E_RUN_UM = 0.3, 0.22, 1.0
LUB_REACH_UM = 20.0
CIRCLE_SIDES = 256


class Unjudged(Exception):
    """The input cannot be judged."""


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unjudged(f"cannot read {path}: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise Unjudged(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def metal1_spacing(layout, metal1):
    """M1.e: list of (space, run, x, y) in um for each pair of facing edges."""
    dbu = layout.dbu
    half = round(M1E_WIDE_UM / 2 / dbu)
    wide = metal1.sized(-half).sized(half)
    pairs = metal1.separation_check(
        wide, round(M1E_SPACE_UM / dbu), False, db.Metrics.Euclidian, None,
        round(M1E_RUN_UM / dbu) + 1, None, False)
    found = {}
    for pair in pairs.each():
        first, second = pair.first, pair.second
        # each pair comes twice, once from either side; keep one
        key = tuple(sorted([(first.p1.x, first.p1.y, first.p2.x, first.p2.y),
                            (second.p1.x, second.p1.y, second.p2.x, second.p2.y)]))
        if key in found:
            continue
        box = pair.bbox()
        # the edges are cut to the parts that face each other; the shorter is the run
        run = min(first.length(), second.length())
        found[key] = (pair.distance() * dbu, run * dbu, box.center().x * dbu, box.center().y * dbu)
    return sorted(found.values(), key=lambda v: (v[3], v[2]))


def tie_reach(layout, activ, psd, nsd_block, nwell, pwell_block):
    """LU.b: list of (area um2, x, y, x1, y1, x2, y2) for each part of N+ out of reach of a tie."""
    dbu = layout.dbu
    # outside NWell and PWell block, as the kit's deck takes the p-well
    ties = (activ & psd) - nwell - pwell_block
    n_plus = activ - psd - nsd_block - nwell - pwell_block
    # vertices on the 20 um circle, rounded toward its centre
    radius = LUB_REACH_UM / dbu
    circle = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  int(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    far = []
    for part in (n_plus - ties.minkowski_sum(circle)).each():
        box = part.bbox()
        far.append((part.area() * dbu * dbu, box.center().x * dbu, box.center().y * dbu,
                    box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(far, key=lambda v: (v[2], v[1]))


def judge(path):
    layout, top = load(path)
    layers = {pair: region(layout, top, pair) for pair in (ACTIV, NSD_BLOCK, PSD, METAL1, NWELL, PWELL_BLOCK)}
    for pair, name in ((METAL1, "Metal1"), (ACTIV, "Activ")):
        if layers[pair].is_empty():
            raise Unjudged(f"{path}: cell {top.name} has no {name} ({pair[0]}/{pair[1]})")
    lines = []
    for space, run, x, y in metal1_spacing(layout, layers[METAL1]):
        lines.append(f"M1.e: {space:.3f} um space over a {run:.3f} um run beside a line wider than "
                     f"{M1E_WIDE_UM} um, at ({x:.3f}, {y:.3f}) um; the rule is {M1E_SPACE_UM} um")
    for area, x, y, x1, y1, x2, y2 in tie_reach(layout, layers[ACTIV], layers[PSD], layers[NSD_BLOCK],
                                                 layers[NWELL], layers[PWELL_BLOCK]):
        lines.append(f"LU.b: {area:.3f} um2 of N+ Activ more than {LUB_REACH_UM} um from a substrate tie, "
                     f"at ({x:.3f}, {y:.3f}) um, within ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})")
    return top.name, lines


def main(argv):
    if len(argv) != 2:
        print("usage: layout_rules.py GDS", file=sys.stderr)
        return 2
    try:
        name, lines = judge(argv[1])
    except Unjudged as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    verdict = "fail" if lines else "pass"
    print(f"layout_rules: {name}: {len(lines)} violations of M1.e and LU.b: {verdict}")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
