"""Layout picture of a drawn cell."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    # Load the GDS with the kit's layer colours
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()

    # Save the picture at the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"{args.gds}: empty layout")
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height} px) for {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
