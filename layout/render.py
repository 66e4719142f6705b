import argparse
import os
import sys

import klayout.db as kdb
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = ["Activ.drawing", "GatPoly.drawing", "NWell.drawing", "pSD.drawing", "Cont.drawing",
         "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing",
         "MIM.drawing", "TopMetal1.drawing"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of the drawn array, turned to lie along x")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1800)
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not os.path.isfile(args.gds):
        print("error: needs PDK_ROOT and the GDS", file=sys.stderr)
        return 2

    # TURNED COPY
    layout = kdb.Layout()
    layout.read(args.gds)
    array = layout.top_cell()
    turned = layout.create_cell("turned")
    turned.insert(kdb.CellInstArray(array.cell_index(), kdb.Trans(kdb.Trans.R270)))
    turned_gds = args.png + ".gds"
    layout.write(turned_gds, kdb.SaveLayoutOptions())

    # VIEW
    view = lay.LayoutView()
    view.load_layout(turned_gds, True)
    os.remove(turned_gds)
    view.active_cellview().cell_name = "turned"
    view.load_layer_props(os.path.join(pdk_root, LAYER_PROPERTIES))
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = node.name in SHOWN
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    box = turned.dbbox().enlarged(1.0, 1.0)
    height = max(1, int(round(args.width * box.height() / box.width())))
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box, False)
    print(f"wrote {args.png}, {args.width} x {height} px, {box.width():.1f} x {box.height():.1f} um shown")
    return 0


if __name__ == "__main__":
    sys.exit(main())
