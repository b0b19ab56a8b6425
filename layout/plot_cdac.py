# ==============================================================================
# plot_cdac.py    Generates doc/cdac_layout.png from the drawn array
# ==============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------- layers
# GDS layer, datatype, colour, dither pattern (0 solid, 1 hollow)
LAYERS = [
    ("met2",  69, 20, 0xd08040, 5),
    ("met3",  70, 20, 0x3070ff, 9),
    ("capm",  89, 44, 0xe03030, 2),
    ("met4",  71, 20, 0x30b040, 5),
    ("via4",  71, 44, 0x000000, 0),
    ("met5",  72, 20, 0xa040c0, 9),
]


def main(gds, png, width=1200, height=620):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    for name, layer, datatype, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_cdac.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
