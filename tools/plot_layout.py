"""Draw a GDS into a small PNG for the README: plot_layout.py IN.gds OUT.png"""

import sys

import klayout.lay as lay

# gds layer, datatype, colour, stipple (0 solid, 1 hollow, others hatched)
LAYERS = [
    ("nwell", 64, 20, 0x8fbc8f, 1),
    ("diff", 65, 20, 0x2e8b57, 5),
    ("tap", 65, 44, 0x9acd32, 5),
    ("poly", 66, 20, 0xd03030, 5),
    ("rpm", 86, 20, 0xff8c00, 1),
    ("li", 67, 20, 0xb0a0e0, 9),
    ("met1", 68, 20, 0x4060ff, 9),
    ("met2", 69, 20, 0xe040e0, 13),
    ("met3", 70, 20, 0x20b0b0, 13),
    ("mim", 89, 44, 0x606060, 1),
    ("met4", 71, 20, 0xc0a000, 1),
]


def main(gds, png, width=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(gds, True)
    view.max_hier()
    for name, layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    # room for the port labels beyond the cell edge
    box = view.cellview(index).layout().top_cell().dbbox()
    box = box.enlarged(0.08 * box.width(), 0.02 * box.height())
    view.zoom_box(box)
    view.save_image(png, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
