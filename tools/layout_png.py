"""Layout picture: render a GDS to a small PNG with KLayout's Python module (doc/ht_ring_layout.png).

Usage: python tools/layout_png.py LAYOUT.gds OUT.png
"""
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layers drawn, with their colours: (layer, datatype, colour, name)
LAYERS = [
    (64, 20, 0x40c040, "nwell"), (65, 20, 0x208020, "diff"), (66, 20, 0xc04040, "poly"),
    (67, 20, 0x8080ff, "li1"), (68, 20, 0x4060ff, "met1"), (69, 20, 0xff40ff, "met2"),
    (70, 20, 0x40ffff, "met3"), (71, 20, 0xffc040, "met4"), (89, 44, 0xffffff, "capm"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, dtype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{dtype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#000000")
    view.zoom_fit()
    view.save_image(png, 1000, 220)
    bbox = view.active_cellview().layout().top_cell().dbbox()
    print(f"{png}: {bbox.width():.1f} x {bbox.height():.1f} um = {bbox.width() * bbox.height():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
