# ==============================================================================
# render.py : PNG of the QUARTET layout from its GDS
# ==============================================================================

# Run with the klayout module of $PYTHON_EXE: render.py build/layout/quartet.gds doc/plots/quartet_layout.png

import sys

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------------------
# Layers drawn, as GDS layer/datatype: colour and stipple
# ------------------------------------------------------------------------------

STYLE = {
    "64/20": (0xffdd00, 1),    # n-well
    "65/20": (0x00b000, 3),    # diffusion
    "66/20": (0xff0000, 0),    # poly
    "67/20": (0xc8a0ff, 2),    # local interconnect
    "68/20": (0x3050ff, 5),    # metal 1
    "69/20": (0xff30ff, 9),    # metal 2
    "70/20": (0x00b0b0, 1),    # metal 3
    "71/20": (0xff8000, 2),    # metal 4
}
WIDTH, HEIGHT = 1800, 640


def main(source, target):
    view = lay.LayoutView()
    view.load_layout(source, 0)
    view.max_hier()
    layers = view.begin_layers()
    shown = 0
    while not layers.at_end():
        properties = layers.current()
        key = f"{properties.source_layer}/{properties.source_datatype}"
        properties.visible = key in STYLE
        if properties.visible:
            colour, stipple = STYLE[key]
            properties.fill_color = properties.frame_color = colour
            properties.dither_pattern = stipple
            shown += 1
        view.set_layer_properties(layers, properties)
        layers.next()
    if not shown:
        raise SystemExit(f"{source} has none of the drawn layers")
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: render.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
