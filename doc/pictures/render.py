"""Pictures of the built cores and sample cells for the documents, rendered by KLayout from build/gds.

Run from the project's root after make build: .venv/bin/python doc/pictures/render.py
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
# the drawn layers only; labels and the outline would hide the shapes at this scale
SHOWN = ["64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44", "69/20", "69/44", "70/20",
         "70/44", "71/20", "235/4"]
PICTURES = [
    ("core2x2", None, "core2x2.png", 1000, 640),
    ("core8x8", (0.0, 0.0, 7.5, 5.0), "core8x8_corner.png", 1000, 667),
    ("array8x8", None, "array8x8.png", 1000, 454),
    ("array8x8", (0.0, 15.5, 24.0, 20.5), "array8x8_corner.png", 1200, 250),
    ("sample_guard_ring", None, "sample_guard_ring.png", 1000, 497),
    ("sample_interdigitated_pair", None, "sample_interdigitated_pair.png", 1000, 421),
    ("sample_common_centroid_pair", None, "sample_common_centroid_pair.png", 1000, 639),
    ("sample_current_mirror", None, "sample_current_mirror.png", 1000, 443),
    ("senseamp", None, "senseamp.png", 1000, 1148),
    ("sram8x8", None, "sram8x8.png", 600, 1287),
    ("sram8x8", (20.0, 90.0, 48.0, 110.0), "sram8x8_fan.png", 1000, 714),
    ("sram8x8", (8.0, 88.0, 60.0, 98.0), "sram8x8_channel.png", 1000, 192),
]


def render(gds, cell, window, out, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(layers)
    for layer in view.each_layer():
        layer.visible = layer.source.split("@")[0] in SHOWN
    view.select_cell(view.cellview(index).layout().cell(cell).cell_index(), 0)
    view.max_hier()
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    view.save_image(out, width, height)


def main():
    for cell, window, name, width, height in PICTURES:
        gds = os.path.join("build", "gds", f"{cell}.gds")
        if not os.path.isfile(gds):
            sys.exit(f"{gds} is not built; run make build first")
        render(gds, cell, window, os.path.join(HERE, name), width, height)
        print(f"wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
