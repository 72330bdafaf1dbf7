"""Draw a GDS cell to a small PNG with the kit's layer colours, for the datasheet and README.

    $PYTHON_EXE scripts/layout_png.py build/layout/eggdoc_core.gds doc/eggdoc_core_layout.png
"""

import argparse
import os
import sys

import klayout.lay as lay

# fill and metal layers that hide the devices at this scale
HIDDEN = {(126, 0), (134, 0), (36, 0), (129, 0), (67, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    args = parser.parse_args()
    if not os.path.exists(args.gds):
        sys.exit(f"layout_png: {args.gds} is missing")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if os.path.exists(args.layers):
        view.load_layer_props(args.layers)
    layout = view.active_cellview().layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            node.visible = False
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
    print(f"{args.png}: {args.width} x {height} pixels, cell {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
