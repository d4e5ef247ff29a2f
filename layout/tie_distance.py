"""Largest distance from N+ active outside NWell to a substrate tie, measured on a GDS.

A substrate tie is P+ active (Activ under pSD) outside NWell that carries at least one
contact. N+ active is Activ outside pSD and outside NWell, channels included. The figure
is Euclidean and covers every point of every N+ area, not only its nearest part.
"""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)

# Polygon used for a Euclidean grow; its inner radius is this share of the nominal one
CIRCLE_POINTS = 256
INNER = math.cos(math.pi / CIRCLE_POINTS)


class TieError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TieError(f"{path} can't be read as a layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TieError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def regions(layout, cell):
    def layer(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    active, select, well, contact = (layer(pair) for pair in (ACTIV, PSD, NWELL, CONT))
    outside = active - well
    ndiff = outside - select
    ptap = (outside & select).interacting(contact)
    return ndiff, ptap


def _circle(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def _uncovered(ndiff, ties, radius_dbu):
    grown = ties.minkowski_sum(_circle(radius_dbu)) + ties if radius_dbu > 0 else ties
    return ndiff - grown.merged()


def largest_distance(ndiff, ties, dbu, resolution_um=0.01):
    """Largest distance in um, with a point of the farthest N+ area, or an error for empty input."""
    if ndiff.is_empty():
        raise TieError("no N+ active outside NWell")
    if ties.is_empty():
        raise TieError("no substrate tie (contacted P+ active outside NWell)")

    box = ndiff.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    low = 0
    if _uncovered(ndiff, ties, 0).is_empty():
        return 0.0, ndiff.bbox().center()
    step = max(1, round(resolution_um / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if _uncovered(ndiff, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    # The grow polygon is inscribed in its circle, so the true figure lies between these two
    far = _uncovered(ndiff, ties, low).bbox().center()
    return high * dbu / INNER, far


def netlist_cells(path):
    """Names of the subcircuits that a SPICE netlist defines."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise TieError(f"{path} can't be read: {error.strerror}") from None
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def measure(path, netlist=None):
    layout, cell = read(path)
    # With the extracted netlist given, the layout must be the cell that it describes
    if netlist is not None and cell.name.lower() not in netlist_cells(netlist):
        raise TieError(f"{path} holds cell {cell.name}, which {netlist} does not define")
    ndiff, ties = regions(layout, cell)
    distance, far = largest_distance(ndiff, ties, layout.dbu)
    return distance, (far.x * layout.dbu, far.y * layout.dbu)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: tie_distance.py LAYOUT.gds [EXTRACTED.spice]", file=sys.stderr)
        return 2
    try:
        distance, (x, y) = measure(argv[1], argv[2] if len(argv) == 3 else None)
    except TieError as error:
        print(f"tie_distance: {error}", file=sys.stderr)
        return 1
    print(f"farthest N+ near ({x:.2f}, {y:.2f}) um")
    print(f"largest_um = {distance:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
