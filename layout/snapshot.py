# klayout -zz -r layout/snapshot.py -rd gds=build/gds/out_pair.gds -rd png=doc/img/out_pair_layout.png -rd width=1400

import pya

# layer: colour, stipple (0 solid, 1 hollow, others hatched)
SHOWN = {
    (1, 0): (0x30A030, 0),
    (5, 0): (0xD02020, 0),
    (128, 0): (0x802000, 0),
    (8, 0): (0x3050E0, 1),
    (10, 0): (0xC030C0, 1),
    (30, 0): (0x20B0B0, 1),
    (50, 0): (0x909000, 1),
    (67, 0): (0xE08000, 1),
    (36, 0): (0x404040, 5),
    (126, 0): (0x8B4513, 5),
}

width = int(globals().get("width", "1400"))
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    style = SHOWN.get((properties.source_layer, properties.source_datatype))
    properties.visible = style is not None
    if style:
        properties.fill_color = properties.frame_color = style[0]
        properties.dither_pattern = style[1]
    view.set_layer_properties(layers, properties)
    layers.next()

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = round(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
