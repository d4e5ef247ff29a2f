#!/usr/bin/env python3
"""Port labels of a built layout's top cell, for the IP's assembly script."""

# One line a label: name, Magic layer, the label's point, and the box of the metal shape under it.

import sys

import klayout.db as db

LAYERS = {(8, 25): ("metal1", 8), (10, 25): ("metal2", 10), (30, 25): ("metal3", 30), (50, 25): ("metal4", 50),
          (67, 25): ("metal5", 67), (126, 25): ("metal6", 126), (134, 25): ("metal7", 134)}


class PinError(Exception):
    pass


def pins(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise PinError(f"{path} can't be read as a layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PinError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in LAYERS:
            continue
        name, drawing = LAYERS[(info.layer, info.datatype)]
        metal = layout.find_layer(drawing, 0)
        shapes = db.Region(top.begin_shapes_rec(metal)).merged() if metal is not None else db.Region()
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            under = [polygon for polygon in shapes.each() if polygon.inside(point) or polygon.bbox().contains(point)]
            if not under:
                raise PinError(f"{path}: label {shape.text.string} on {name} lies on no {name} shape")
            box = under[0].bbox()
            found.append((shape.text.string, name, point, box))
    if not found:
        raise PinError(f"{path} has no port labels")
    unit = layout.dbu
    for label, name, point, box in sorted(found, key=lambda entry: entry[0]):
        print(label, name, *(f"{value * unit:.3f}" for value in (point.x, point.y, box.left, box.bottom, box.right, box.top)))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pins.py LAYOUT.gds")
    try:
        pins(sys.argv[1])
    except PinError as error:
        sys.exit(f"pins.py: {error}")
