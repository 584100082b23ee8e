"""Render a drawn block's GDS to a small PNG, with a caption naming the GDS and this script."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# Drawn bottom up, so the metals and the MIM stay readable over the devices.
LAYERS = [
    ((64, 20), 0xd0d0d0),   # nwell
    ((65, 20), 0x5aa05a),   # diff
    ((66, 20), 0xd04040),   # poly
    ((67, 20), 0x9a6ad0),   # li
    ((68, 20), 0x4a7ad8),   # met1
    ((69, 20), 0xd870c8),   # met2
    ((70, 20), 0x60c0c0),   # met3
    ((89, 44), 0xe0a030),   # capm
    ((71, 20), 0xa0a060),   # met4
]
CAPTION = (255, 0)


def add_caption(layout, top, text):
    box = top.dbbox()
    size = box.width() / 60
    generator = db.TextGenerator.default_generator()
    region = generator.text(text, layout.dbu, size)
    region.move(int(box.left / layout.dbu), int((box.bottom - 2.5 * size) / layout.dbu))
    top.shapes(layout.layer(*CAPTION)).insert(region)


def render(gds, png, width):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"layout_png: {gds} has no top cell")
    box = top.dbbox()
    add_caption(layout, top, f"{top.name} from {gds} by tools/layout_png.py, {box.width():.1f} x {box.height():.1f} um")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for (number, datatype), colour in LAYERS + [(CAPTION, 0x000000)]:
        layer = lay.LayerPropertiesNode()
        layer.source = f"{number}/{datatype}@{index + 1}"
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 0
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()

    full = top.dbbox()
    height = max(1, int(width * full.height() / full.width()))
    view.save_image(png, width, height)
    return top.name, box


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no {args.gds}; run make layout first")
    name, box = render(args.gds, args.png, args.width)
    size = os.path.getsize(args.png)
    if size > 300_000:
        sys.exit(f"layout_png: {args.png} is {size} bytes, over 300 kB")
    print(f"{args.png}: {name}, {box.width():.1f} x {box.height():.1f} um, from {args.gds}")


if __name__ == "__main__":
    main()
