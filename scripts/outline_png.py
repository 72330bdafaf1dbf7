"""Draw eggdoc_analog's outline from its GDS: the boundary, the blocks placed in it, the pins with their
names and the sequencer's reserved rectangle, which layout/eggdoc_analog.tcl notes in a comment.

    $PYTHON_EXE scripts/outline_png.py build/layout/eggdoc_analog.gds doc/eggdoc_analog_outline.png
"""

import argparse
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

BOUNDARY, BLOCK, RESERVED, PIN = (db.LayerInfo(n, 0) for n in (1, 2, 3, 4))
SPACING = 8.0
STYLE = {BOUNDARY: ("#000000", 1), BLOCK: ("#3060c0", 1), RESERVED: ("#c03030", 5), PIN: ("#208020", 0)}


def reserved_box(script):
    """The sequencer's rectangle from the comment 'sequencer: x A to B, y C to D' of the macro's script."""
    found = re.search(r"sequencer: x (\S+) to (\S+), y (\S+) to (\S+)", open(script).read())
    if not found:
        sys.exit(f"outline_png: {script} notes no sequencer rectangle")
    x1, x2, y1, y2 = (float(v.rstrip(",")) for v in found.groups())
    return db.DBox(x1, y1, x2, y2)


def outline(gds, reserved):
    """A layout of rectangles and names only, in um."""
    source = db.Layout()
    source.read(gds)
    top = source.top_cell()
    out = db.Layout()
    out.dbu = source.dbu
    cell = out.create_cell(top.name)
    layer = {info: out.layer(info) for info in STYLE}
    box = top.dbbox()
    cell.shapes(layer[BOUNDARY]).insert(box)
    cell.shapes(layer[BOUNDARY]).insert(db.DText(f"{top.name} {box.width():.1f} x {box.height():.1f} um",
                                                 box.left + 4, box.top - 10))
    for instance in top.each_inst():
        if not instance.cell.name.startswith("eggdoc_"):
            continue
        child = instance.dbbox()
        cell.shapes(layer[BLOCK]).insert(child)
        cell.shapes(layer[BLOCK]).insert(db.DText(instance.cell.name, child.left + 4, child.center().y))
    cell.shapes(layer[RESERVED]).insert(reserved)
    cell.shapes(layer[RESERVED]).insert(db.DText("sequencer", reserved.left + 4, reserved.center().y))
    pins = [(shape.text_string, shape.dtext.position()) for index in source.layer_indexes()
            for shape in top.shapes(index).each() if shape.is_text()]
    for name, point in pins:
        cell.shapes(layer[PIN]).insert(db.DBox(point.x - 1.5, point.y - 1.5, point.x + 1.5, point.y + 1.5))
    # names spread along each edge so that close pins stay readable
    edges = {"left": [], "right": [], "bottom": [], "top": []}
    for name, point in pins:
        distance = {"left": point.x - box.left, "right": box.right - point.x,
                    "bottom": point.y - box.bottom, "top": box.top - point.y}
        edges[min(distance, key=distance.get)].append((name, point))
    for edge, members in edges.items():
        along = (lambda p: p.x) if edge in ("bottom", "top") else (lambda p: p.y)
        last = None
        tier = 0
        for name, point in sorted(members, key=lambda m: along(m[1])):
            near = last is not None and along(point) < last + 4 * SPACING
            tier = tier + 1 if near else 0
            offset = along(point) if last is None else max(along(point), last + SPACING)
            last = offset if edge in ("left", "right") else along(point)
            if edge == "left":
                text = db.DText(name, db.DTrans(point.x + 3, offset))
            elif edge == "right":
                text = db.DText(name, db.DTrans(point.x - 3, offset))
                text.halign = db.HAlign.HAlignRight
            else:
                rise = 4 + tier * SPACING
                text = db.DText(name, db.DTrans(point.x, point.y + rise if edge == "bottom" else point.y - rise))
            cell.shapes(layer[PIN]).insert(text)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--script", default="layout/eggdoc_analog.tcl")
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()
    if not os.path.exists(args.gds):
        sys.exit(f"outline_png: {args.gds} is missing")

    layout = outline(args.gds, reserved_box(args.script))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "5")
    view.set_config("text-font", "0")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for info, (colour, pattern) in STYLE.items():
        node = lay.LayerProperties()
        node.source = f"{info.layer}/{info.datatype}@{index + 1}"
        node.frame_color = node.fill_color = int(colour[1:], 16)
        node.dither_pattern = pattern
        node.width = 2 if info == BOUNDARY else 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(4, 4)
    width = round(args.height * box.width() / box.height())
    view.save_image_with_options(args.png, width, args.height, 0, 0, 0, box, False)
    print(f"{args.png}: {width} x {args.height} pixels")


if __name__ == "__main__":
    main()
