# Vettra prescaler layout plot, which generates doc/prescaler_layout.png
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build/gds/vettra_prescaler.gds"
PICTURE = ROOT / "doc/prescaler_layout.png"
WIDTH = 1000

# layer, datatype, name, colour and dither pattern, bottom first
LAYERS = [
    (64, 20, "nwell", 0xd9d2a6, 0),
    (65, 20, "diff", 0x3cb043, 0),
    (65, 44, "tap", 0x8fd18f, 0),
    (66, 20, "poly", 0xd7263d, 0),
    (67, 20, "li1", 0x7b68ee, 0),
    (68, 20, "met1", 0x1f77b4, 0),
    (69, 20, "met2", 0xff8c00, 0),
    (70, 20, "met3", 0x8b008b, 0),
    (71, 20, "met4", 0x2e8b57, 0),
]


def say(text):
    print(f"plot_layout: {text}", file=sys.stderr)


def main():
    if not LAYOUT.is_file():
        sys.exit(f"plot_layout: {LAYOUT} is missing, run make prescaler-gds first")

    # load the layout
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(LAYOUT), True)
    view.max_hier()
    view.clear_layers()
    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    say(f"{top.name} is {box.width():.2f} x {box.height():.2f} um")

    # set the layer colours
    for layer, datatype, name, colour, dither in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        properties.transparent = layer >= 67
        view.insert_layer(view.end_layers(), properties)

    # The PNG is generated from the GDS here, so it is rewritten on every run.
    height = int(WIDTH * box.height() / box.width()) + 20
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image_with_options(str(PICTURE), WIDTH, height, 0, 0, 0, db.DBox(), False)
    say(f"wrote {PICTURE.relative_to(ROOT)} ({WIDTH} x {height} px, {PICTURE.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
