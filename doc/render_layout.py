"""Draw a GDS cell into a small PNG with KLayout, without a GUI."""

import os

import pya

HOLLOW = 1

# GDS layer and datatype, with the fill pattern that replaces the kit's one.
# li and metal1 are drawn as outlines, because their fill hides the taps and wells.
SHOWN = {
    (64, 20): None,      # nwell, the base well
    (82, 44): None,      # pnp marker
    (65, 20): None,      # diff, the emitter
    (65, 44): None,      # tap, base ring and collector
    (66, 20): None,      # poly, the resistor units
    (66, 13): None,      # poly resistor body
    (67, 20): HOLLOW,    # li
    (68, 20): HOLLOW,    # metal1
    (68, 44): None,      # via
    (69, 20): None,      # metal2
    (89, 44): HOLLOW,    # capm, the MiM top plates
    (71, 20): None,      # metal4
    (68, 5): None,       # metal1 label
    (69, 5): None,       # metal2 label
}
OUTLINE_WIDTH = {(68, 20): 2, (89, 44): 2}
SIZE = 800
MARGIN = 0.04


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's layer colours cannot be read")
    path = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(path):
        raise RuntimeError(f"no layer properties file at {path}")
    return path


def render(gds_path, png_path, window=None):
    view = pya.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("text-color", "#000000"), ("text-font", "0")):
        view.set_config(key, value)
    view.load_layout(gds_path, True)
    view.load_layer_props(layer_properties(), True)
    view.max_hier()

    # layers
    cursor = view.begin_layers()
    while not cursor.at_end():
        node = cursor.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
        if SHOWN.get(key) is not None:
            node.dither_pattern = SHOWN[key]
        if key in OUTLINE_WIDTH:
            node.width = OUTLINE_WIDTH[key]
        cursor.next()

    # whole cell, or the window asked for, with a margin so that labels on the edge stay inside
    box = view.active_cellview().cell.dbbox()
    if window:
        box = pya.DBox(*(float(value) for value in window.split(",")))
    side = max(box.width(), box.height()) * (1 + 2 * MARGIN)
    centre = box.center()
    view.zoom_box(pya.DBox(centre.x - side / 2, centre.y - side / 2,
                           centre.x + side / 2, centre.y + side / 2))
    view.save_image(png_path, SIZE, SIZE)


# klayout -zz -r doc/render_layout.py -rd gds=CELL.gds -rd png=CELL.png [-rd window=X0,Y0,X1,Y1]
window = globals().get("window")
render(gds, png, window)  # noqa: F821
