import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS, FROM THE BOTTOM
# Each layer gets its own colour and a sparse pattern, so the lower ones show through.
LAYERS = [
    ("NWell", 31, 0, 0x8fb3d9, 13),
    ("Activ", 1, 0, 0x2e9e44, 5),
    ("GatPoly", 5, 0, 0xd62728, 5),
    ("PolyRes", 128, 0, 0xff9896, 9),
    ("Cont", 6, 0, 0x111111, 0),
    ("Metal1", 8, 0, 0x1f5fbf, 9),
    ("Metal2", 10, 0, 0xc71585, 10),
    ("Metal3", 30, 0, 0xe6a100, 11),
    ("Metal4", 50, 0, 0x17becf, 12),
    ("Metal5", 67, 0, 0x8c564b, 13),
    ("MIM", 36, 0, 0x6a3d9a, 14),
    ("TopMetal1", 126, 0, 0x7f7f7f, 14),
]
LABEL_DATATYPE = 25
LABEL_LAYERS = [(layer, LABEL_DATATYPE) for layer in (8, 10, 30, 50, 67, 126)]
MAX_WIDTH = 1800
MAX_HEIGHT = 1200
MAX_BYTES = 150_000
MARGIN = 0.015  # of the longer side, room for the labels at the edges


def image_size(box):
    scale = min(MAX_WIDTH / box.width(), MAX_HEIGHT / box.height())
    return round(box.width() * scale), round(box.height() * scale)


def add_layer(view, name, layer, datatype, colour, pattern):
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.width = 1
    view.insert_layer(view.end_layers(), node)


def port_labels_only(gds):
    """Reads the layout and drops the PCells' own texts, which would clutter the picture."""
    layout = db.Layout()
    layout.read(gds)
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == LABEL_DATATYPE:
            continue
        for cell in layout.each_cell():
            shapes = cell.shapes(index)
            for shape in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(shape)
    return layout


def render(gds, png, width=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    view.set_config("text-color", "#000000")
    view.show_layout(port_labels_only(gds), False)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        add_layer(view, name, layer, datatype, colour, pattern)
    for layer, datatype in LABEL_LAYERS:
        add_layer(view, f"{layer}/{datatype}", layer, datatype, 0x000000, 1)
    view.max_hier()

    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise ValueError(f"{gds} holds no shapes")
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    size_x, size_y = image_size(box)
    if width:
        size_y = round(size_y * width / size_x)
        size_x = width
    view.save_image_with_options(png, size_x, size_y, 0, 0, 0, box, False)
    return size_x


def main():
    parser = argparse.ArgumentParser(description="Writes a PNG picture of a GDS layout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        print(f"layout_png: no such file {args.gds}", file=sys.stderr)
        return 1

    try:
        width = render(args.gds, args.png)
    except (RuntimeError, ValueError) as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    # A denser layout compresses less well: shrink the picture until it fits.
    while os.path.getsize(args.png) > MAX_BYTES:
        width = int(0.85 * width)
        if width < 400:
            print(f"layout_png: {args.png} stays over {MAX_BYTES} bytes", file=sys.stderr)
            return 1
        render(args.gds, args.png, width)
    print(f"{args.png}: {os.path.getsize(args.png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
