#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layer, datatype, fill colour, KLayout stipple
# Upper metals are hatched so the devices stay visible under the buses.
LAYERS = [
    ("nwell", 64, 20, 0xd8d8d8, 0),
    ("diff", 65, 20, 0x38b000, 0),
    ("tap", 65, 44, 0x8ccf5a, 0),
    ("poly", 66, 20, 0xd02020, 0),
    ("li1", 67, 20, 0x9a60d0, 0),
    ("met1", 68, 20, 0x2f7fff, 0),
    ("met2", 69, 20, 0xe040c0, 0),
    ("met3", 70, 20, 0x00a0b0, 5),
    ("capm", 89, 44, 0x606000, 9),
    ("met4", 71, 20, 0xe09000, 9),
    ("met5", 72, 20, 0xb06020, 13),
]


def scale_length(span_um):
    """Round ruler length, about a fifth of the drawing's width."""
    target = span_um / 5
    power = 10 ** math.floor(math.log10(target))
    for step in (5, 2, 1):
        if step * power <= target:
            return step * power
    return power


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: expected one top cell, found {len(tops)}")
    top = tops[0]
    box = top.dbbox()
    if box.empty():
        raise ValueError(f"{gds}: top cell {top.name} is empty")

    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)

    # Scale bar under the cell
    length = scale_length(box.width())
    margin = 0.06 * box.height() + 1
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - margin)
    ruler.p2 = db.DPoint(box.left + length, box.bottom - margin)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)

    frame = box.enlarged(0.04 * box.width() + 1, 0.04 * box.height() + 1)
    frame += db.DPoint(box.left, box.bottom - 2.5 * margin)
    height = max(200, int(width * frame.height() / frame.width()))
    view.max_hier()
    view.zoom_box(frame)
    view.save_image(png, width, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    try:
        plot(args.gds, args.png, args.width)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
