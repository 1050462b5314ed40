"""Generates doc/cp_layout.png, the pump's layout plot, from the GDS that `make layout` writes.

Usage: plot_layout.py build/layout/cp.gds doc/cp_layout.png (run with KLayout's Python, $PYTHON_EXE).
"""
import os
import sys

import klayout.lay as lay

# drawing layers shown, as GDS layer/datatype (the kit's map)
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (66, 13): "poly resistor",
    (67, 20): "li",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (89, 44): "capm",
    (71, 20): "met4",
}


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)

    # only the drawing layers above, so the plot stays readable and small
    shown = 0
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        shown += props.visible
        view.set_layer_properties(it, props)
        it.next()
    if shown == 0:
        sys.exit("plot_layout: none of the drawing layers is in the layer properties")

    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = 1100
    width = max(400, int(height * box.width() / box.height()) + 40)
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
