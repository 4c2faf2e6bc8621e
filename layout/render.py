import sys

import klayout.lay as lay

# shown layers, GDS layer and datatype: nwell, poly, li, metals 1 to 4, MIM top plate
SHOWN = {(64, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def render(gds, properties, png, width):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: render.py GDS LYP PNG WIDTH")
    render(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]))
