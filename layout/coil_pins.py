#!/usr/bin/env python3
"""Places of the IP's RF and coil pins in its LEF: the edge each leaves on, and their span."""

# The gate and source coils sit beside the IP, so rf, rfb, gate and src must leave on one edge
# close together. A pin lies on an edge where one of its shapes touches the macro's boundary.

from __future__ import annotations

import sys
from pathlib import Path

PINS = ("rf", "rfb", "gate", "src")
EDGES = ("left", "bottom", "right", "top")
# LEF coordinates are written on a 0.005 um grid
TOUCH = 0.0025


class LefError(Exception):
    pass


def numbers(words: list[str], count: int, line: int) -> list[float]:
    if len(words) != count:
        raise LefError(f"line {line}: expected {count} numbers, found {' '.join(words) or 'none'}")
    try:
        return [float(word) for word in words]
    except ValueError:
        raise LefError(f"line {line}: {' '.join(words)} is not a list of numbers") from None


def read(text: str) -> tuple[str, tuple[float, float, float, float], dict[str, list[tuple[float, ...]]]]:
    """The macro's name, its boundary and each pin's rectangles, in the LEF's own frame."""
    origin = None
    size = None
    macros = 0
    macro = ""
    pins: dict[str, list[tuple[float, ...]]] = {}
    pin = None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.replace(";", " ; ").split()
        if not words:
            continue
        key = words[0].upper()
        body = [word for word in words[1:] if word != ";"]
        if key == "MACRO":
            macros += 1
            macro = body[0] if body else ""
        elif key == "ORIGIN":
            origin = numbers(body, 2, number)
        elif key == "SIZE":
            if len(body) != 3 or body[1].upper() != "BY":
                raise LefError(f"line {number}: SIZE is not 'width BY height'")
            size = numbers([body[0], body[2]], 2, number)
        elif key == "PIN":
            if pin is not None:
                raise LefError(f"line {number}: PIN {' '.join(body)} opens inside PIN {pin}")
            if len(body) != 1:
                raise LefError(f"line {number}: PIN without one name")
            pin = body[0]
            if pin in pins:
                raise LefError(f"line {number}: PIN {pin} appears twice")
            pins[pin] = []
        elif key == "END" and pin is not None and body == [pin]:
            pin = None
        elif key == "RECT" and pin is not None:
            if body and body[0].upper() == "MASK":
                body = body[2:]
            x1, y1, x2, y2 = numbers(body, 4, number)
            pins[pin].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        elif key == "POLYGON" and pin is not None:
            if len(body) < 6 or len(body) % 2:
                raise LefError(f"line {number}: POLYGON needs pairs of at least three points")
            points = numbers(body, len(body), number)
            xs, ys = points[0::2], points[1::2]
            pins[pin].append((min(xs), min(ys), max(xs), max(ys)))
    if pin is not None:
        raise LefError(f"PIN {pin} has no END")
    if macros != 1:
        raise LefError(f"the LEF holds {macros} macros, not one")
    if size is None:
        raise LefError("the macro has no SIZE")
    if size[0] <= 0 or size[1] <= 0:
        raise LefError(f"the macro's SIZE {size[0]} by {size[1]} is empty")
    left, bottom = (-origin[0], -origin[1]) if origin is not None else (0.0, 0.0)
    return macro, (left, bottom, left + size[0], bottom + size[1]), pins


def edges_of(shape: tuple[float, ...], boundary: tuple[float, float, float, float]) -> set[str]:
    x1, y1, x2, y2 = shape
    left, bottom, right, top = boundary
    touched = set()
    if abs(x1 - left) <= TOUCH:
        touched.add("left")
    if abs(y1 - bottom) <= TOUCH:
        touched.add("bottom")
    if abs(x2 - right) <= TOUCH:
        touched.add("right")
    if abs(y2 - top) <= TOUCH:
        touched.add("top")
    return touched


def subcircuit_ports(text: str) -> dict[str, list[str]]:
    """Each subcircuit of a SPICE netlist with its ports, continuation lines joined."""
    ports = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            words += following[1:].split()
        ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def place(text: str, netlist: str | None = None) -> tuple[str, dict[str, tuple[float, float]], float]:
    """The common edge, each pin's extent along it, and the span from the first pin to the last.
    With a netlist, the macro must be one of its subcircuits and each pin one of that one's ports."""
    macro, boundary, pins = read(text)
    if netlist is not None:
        ports = subcircuit_ports(netlist)
        if macro.lower() not in ports:
            raise LefError(f"the netlist defines no subcircuit {macro}, the LEF's macro")
        for name in PINS:
            if name not in ports[macro.lower()]:
                raise LefError(f"{name} is not a port of subcircuit {macro} in the netlist")
    edge_of = {}
    extent = {}
    for name in PINS:
        if name not in pins:
            raise LefError(f"no PIN {name}")
        if not pins[name]:
            raise LefError(f"PIN {name} has no shape")
        touched = set()
        for shape in pins[name]:
            touched |= edges_of(shape, boundary)
        if not touched:
            raise LefError(f"PIN {name} touches no edge of the macro")
        if len(touched) > 1:
            raise LefError(f"PIN {name} touches the {' and '.join(sorted(touched))} edges")
        edge_of[name] = touched.pop()
    found = sorted(set(edge_of.values()), key=EDGES.index)
    if len(found) > 1:
        where = ", ".join(f"{name} {edge_of[name]}" for name in PINS)
        raise LefError(f"the pins leave on {len(found)} edges: {where}")
    edge = found[0]
    along = (1, 3) if edge in ("left", "right") else (0, 2)
    for name in PINS:
        shapes = [shape for shape in pins[name] if edges_of(shape, boundary)]
        extent[name] = (min(shape[along[0]] for shape in shapes), max(shape[along[1]] for shape in shapes))
    span = max(high for _, high in extent.values()) - min(low for low, _ in extent.values())
    return edge, extent, span


def main(argv: list[str]) -> int:
    if len(argv) not in (2, 3):
        print("usage: coil_pins.py IP.lef [NETLIST.spice]", file=sys.stderr)
        return 2
    texts = []
    for path in map(Path, argv[1:]):
        try:
            texts.append(path.read_text())
        except (OSError, UnicodeDecodeError) as error:
            print(f"coil_pins: {path} can't be read: {error}", file=sys.stderr)
            return 1
    path = Path(argv[1])
    try:
        edge, extent, span = place(texts[0], texts[1] if len(texts) == 2 else None)
    except LefError as error:
        print(f"coil_pins: {path}: {error}", file=sys.stderr)
        return 1
    axis = "y" if edge in ("left", "right") else "x"
    for name in PINS:
        low, high = extent[name]
        print(f"{name}: {edge} edge, {axis} from {low:.3f} to {high:.3f} um")
    print(f"span_um = {span:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
