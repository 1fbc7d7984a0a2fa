"""Renders a drawn block's GDS to a PNG with the kit's layer colours (klayout.lay, batch mode)."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

# Layers shown: diffusion, poly, li1, met1 to met4 and the MIM; implants and wells stay hidden
SHOWN = {"65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "64/20"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        layer.visible = source in SHOWN
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_fit()
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.width} x {height} px")


if __name__ == "__main__":
    main()
