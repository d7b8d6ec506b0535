import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000  # pixels
MARGIN = 2.0  # um around the cell
TEXT_LAYER = (1000, 0)

# (layer, datatype, name, colour, stipple); drawn bottom first, the upper metals hatched so
# that what lies below shows through
LAYERS = [
    (64, 20, "nwell", 0xcfe3f3, 0),
    (65, 20, "diff", 0x30a040, 0),
    (66, 20, "poly", 0xe03030, 0),
    (68, 20, "metal1", 0x3050e0, 0),
    (69, 20, "metal2", 0xe09020, 0),
    (70, 20, "metal3", 0x20b0b0, 0),
    (89, 44, "mim", 0x8a5a30, 0),
    (71, 20, "metal4", 0xa0a000, 5),
    (72, 20, "metal5", 0xd040a0, 9),
]


def add_text(layout, cell, text, x, y, height):
    generator = db.TextGenerator.default_generator()
    region = generator.text(text, layout.dbu, height / generator.dheight())
    region.move(int(x / layout.dbu), int(y / layout.dbu))
    cell.shapes(layout.layer(*TEXT_LAYER)).insert(region)
    return region.bbox().width() * layout.dbu


def main(gds_path, png_path, pixels_wide=WIDTH):
    layout = db.Layout()
    layout.read(gds_path)
    top = layout.top_cell()
    box = top.dbbox()
    width, height = box.width(), box.height()

    # title and legend above the drawing, each legend entry in its layer's colour
    line = width / 58.0
    title = f"{top.name}  {width:.1f} x {height:.1f} um = {width * height:.0f} um2"
    add_text(layout, top, title, box.left, box.top + 2.6 * line, 1.6 * line)
    x = box.left
    swatches = {}
    for layer, datatype, name, _, _ in LAYERS:
        swatch = db.DBox(x, box.top + line * 0.9, x + line * 0.8, box.top + line * 1.7)
        swatches[(layer, datatype)] = swatch
        x += line * 1.1
        x += add_text(layout, top, name, x, box.top + line * 0.9, line * 0.8) + line * 0.6
    for (layer, datatype), swatch in swatches.items():
        top.shapes(layout.layer(layer, datatype)).insert(swatch)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, name, colour, stipple in LAYERS + [(*TEXT_LAYER, "text", 0x000000, 0)]:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)

    full = top.dbbox().enlarged(MARGIN, MARGIN)
    view.zoom_box(full)
    pixels_high = int(pixels_wide * full.height() / full.width())
    view.save_image_with_options(png_path, pixels_wide, pixels_high, 0, 0, 0, full, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:4]))
