"""Render the column's GDS with the kit's layer colours; make layout writes doc/column_layout.png with it."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--height", type=int, default=120)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_column: no layout at {args.gds}")

    # The column is tall and narrow, so it is drawn lying down with its foot on the left.
    layout = db.Layout()
    layout.read(args.gds)
    column = layout.top_cell()
    turned = layout.create_cell("turned")
    turned.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.select_cell(turned.cell_index(), index)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
