# Layout pictures of the drawn core
#
# Run under KLayout: klayout -zz -r doc/layout_plot.py -rd gds=build/layout/mixint.gds -rd png=doc/layout_mixint.png

import sys

import pya

# Kit layers worth seeing, with fill colours, drawn bottom to top
LAYERS = [
    ("NWell", 31, 0, 0x80a0ff),
    ("Activ", 1, 0, 0x00c000),
    ("pSD", 14, 0, 0xe0c080),
    ("GatPoly", 5, 0, 0xff0000),
    ("PolyRes", 128, 0, 0xc06000),
    ("Metal1", 8, 0, 0x0000ff),
    ("Metal2", 10, 0, 0xc000c0),
    ("Metal3", 30, 0, 0x00a0a0),
    ("Metal4", 50, 0, 0xa0a000),
    ("Metal5", 67, 0, 0x808080),
    ("MIM", 36, 0, 0xff8000),
    ("TopMetal1", 126, 0, 0xffd000),
]


def main():
    gds = globals().get("gds")
    png = globals().get("png")
    if not gds or not png:
        sys.exit("layout_plot: give -rd gds=FILE -rd png=FILE")
    width = int(globals().get("width", "900"))

    # Open the built layout
    print(f"layout_plot: reading {gds}")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    # Show the chosen layers with half-transparent fills
    view.clear_layers()
    layout = view.cellview(0).layout()
    for name, layer, datatype, colour in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = pya.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer in (67, 126, 36) else 2
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    # Frame the top cell with a small margin
    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)

    # Write the picture at a fixed width, height from the aspect ratio
    height = int(width * box.height() / box.width()) + 1
    view.save_image(png, width, height)
    print(f"layout_plot: wrote {png} ({width} x {height})")


main()
