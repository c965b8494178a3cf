import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, fill colour, drawn as a frame only)
STYLE = [
    ((64, 20), 0x8080ff, True),
    ((65, 20), 0x40c040, False),
    ((65, 44), 0x208020, False),
    ((66, 20), 0xff4040, False),
    ((67, 20), 0xc080ff, False),
    ((68, 20), 0x4060ff, False),
    ((69, 20), 0xff80ff, False),
    ((70, 20), 0x40c0c0, False),
    ((89, 44), 0xa0a000, False),
    ((71, 20), 0xffa040, False),
    ((72, 20), 0x808080, True),
]


def main(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    for (layer, datatype), colour, frame in STYLE:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if frame else 5
        properties.transparent = frame
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1000)
