# ==================================================================================================
# layout/png.py -- A GDS drawn to a PNG in kit colours
# ==================================================================================================
"""Draw a GDS file to a small PNG with the kit's layer colours (KLayout's Python, $PYTHON_EXE).

    $PYTHON_EXE layout/png.py IN.gds OUT.png
"""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():                      # the kit cells' own device texts (layers 51 and 63) hidden
        if it.current().source_layer in (51, 63):
            props = it.current().dup()
            props.visible = False
            view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 900, 700)


if __name__ == "__main__":
    main()
