import argparse
import os
import sys

import klayout.lay as klay

DEFAULT_GDS = "build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds"
DEFAULT_PNG = "doc/sequencer_routed.png"
WIDTH = 560

# metals only, because devices, pins, text and boundaries clutter a picture this small
SHOWN = {
    (8, 0): "Metal1",
    (10, 0): "Metal2",
    (30, 0): "Metal3",
    (50, 0): "Metal4",
    (67, 0): "Metal5",
    (126, 0): "TopMetal1",
    (134, 0): "TopMetal2",
}


def picture(gds, png, layer_properties):
    view = klay.LayoutView()
    view.load_layout(gds)
    if layer_properties:
        view.load_layer_props(layer_properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")

    layout = view.cellview(0).layout()
    for entry in view.each_layer():
        index = entry.layer_index()
        entry.visible = index >= 0 and (layout.get_info(index).layer, layout.get_info(index).datatype) in SHOWN

    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS)
    parser.add_argument("png", nargs="?", default=DEFAULT_PNG)
    args = parser.parse_args()

    if not os.path.exists(args.gds):
        sys.exit(f"error: {args.gds} is missing, run flow/run.sh first")
    flow_home = os.environ.get("FLOW_HOME", "")
    layer_properties = os.path.join(flow_home, "platforms", "ihp-sg13g2", "sg13g2.lyp")
    picture(args.gds, args.png, layer_properties if os.path.exists(layer_properties) else None)


if __name__ == "__main__":
    main()
