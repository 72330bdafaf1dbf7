"""Small layouts with known answers for scripts/layout_rules.py.

    python3 tests/cases/layout_rules_cases.py OUTDIR

writes OUTDIR/NAME.gds for each case below. Boxes are (layer, x1, y1, x2, y2)
in um; layers as in the kit: Activ 1/0, Metal1 8/0, pSD 14/0, NWell 31/0.
Every case holds a little Activ and Metal1, so that the check has both to
read; a case that tests one rule keeps the other's shapes clean.
"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, METAL1, PSD, NWELL = (1, 0), (8, 0), (14, 0), (31, 0)

# a substrate tie with an N+ strip 2 um from it: clean under LU.b
TIE = [(ACTIV, -10, -20, -9.6, -19.6), (PSD, -10.1, -20.1, -9.5, -19.5), (ACTIV, -9, -20, -8, -19.5)]
# a lone Metal1 square: clean under M1.e
PAD = [(METAL1, -10, -10, -9, -9)]


def rail_and_line(gap, run=2.0, rail=1.2, line=0.2, above=False):
    """A 5 um Metal1 rail rail um high at y 0, and a line line um high gap um below (or above) it."""
    boxes = [(METAL1, 0, 0, 5, rail)]
    if above:
        boxes.append((METAL1, 1, rail + gap, 1 + run, rail + gap + line))
    else:
        boxes.append((METAL1, 1, -gap - line, 1 + run, -gap))
    return boxes + TIE


def strip(x2, tie_in_well=False, strip_in_well=False, right_tie=False):
    """A tie at x 0 to 0.4, an N+ strip 0.5 um high from x 1 to x2, both at y 0."""
    boxes = [(ACTIV, 0, 0, 0.4, 0.5), (PSD, -0.1, -0.1, 0.5, 0.6), (ACTIV, 1, 0, x2, 0.5)] + PAD
    if tie_in_well:
        boxes.append((NWELL, -0.5, -0.5, 0.9, 1.0))
    if strip_in_well:
        boxes.append((NWELL, 0.6, -0.5, x2 + 0.5, 1.0))
    if right_tie:
        boxes += [(ACTIV, x2 + 0.6, 0, x2 + 1.0, 0.5), (PSD, x2 + 0.5, -0.1, x2 + 1.1, 0.6)]
    return boxes


CASES = {
    # M1.e
    "m1e_gap_020": rail_and_line(0.20),
    "m1e_gap_020_above": rail_and_line(0.20, above=True),
    "m1e_gap_022": rail_and_line(0.22),
    "m1e_gap_030": rail_and_line(0.30),
    "m1e_run_09": rail_and_line(0.20, run=0.9),
    "m1e_run_11": rail_and_line(0.20, run=1.1),
    "m1e_rail_030": rail_and_line(0.20, rail=0.30),
    "m1e_rail_032": rail_and_line(0.20, rail=0.32),
    "m1e_two_wide": rail_and_line(0.20, line=1.0),
    # LU.b
    "lub_far": strip(31.0),
    "lub_199": strip(20.3),
    "lub_201": strip(20.5),
    "lub_both_ties": strip(31.0, right_tie=True),
    "lub_strip_in_well": strip(31.0, strip_in_well=True),
    "lub_tie_in_well": strip(10.0, tie_in_well=True),
    # inputs that cannot be judged
    "no_metal1": [(ACTIV, 0, 0, 1, 1)],
}


def write(name, boxes, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for (layer, datatype), x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def main(outdir):
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    for name, boxes in CASES.items():
        write(name, boxes, out / f"{name}.gds")
    # two top cells
    layout = db.Layout()
    for name in ("one", "two"):
        cell = layout.create_cell(name)
        for layer in (ACTIV, METAL1):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(out / "two_tops.gds"))
    (out / "garbled.gds").write_bytes(b"this is not a layout\n")


if __name__ == "__main__":
    main(sys.argv[1])
