#!/usr/bin/env python3
"""Wiring capacitance of a drawn cell's differential nets, from its extracted netlist."""

# LO self-mixing through unequal wiring on the two sides of the pair gives the IF a DC offset,
# and unequal wiring in the buffer sets its two halves' poles apart, so each side of a pair is
# set beside the other, and so are the couplings that cross over. The cell comes from the
# netlist's .subckt line. The merge's Cfringe_ capacitors are left out: they are the devices'
# own fringe, which the kit's model loses when fingers merge, and they are equal on both sides
# by construction.

from __future__ import annotations

import re
import sys
from pathlib import Path

# Pairs, and the couplings set side by side, by cell
CELLS = {
    # couplings that carry the LO to the outputs or back to the other gate
    "core": (
        (("gate_p", "gate_n"), ("out_p", "out_n"), ("lo_p", "lo_n")),
        (
            (("gate_p", "out_p"), ("gate_n", "out_n")),
            (("gate_p", "out_n"), ("gate_n", "out_p")),
            (("gate_p", "x"), ("gate_n", "x")),
            (("out_p", "x"), ("out_n", "x")),
            (("lo_p", "gate_n"), ("lo_n", "gate_p")),
            (("lo_p", "gate"), ("lo_n", "gate")),
        ),
    ),
    # every differential pair and every I/Q pair of the same net; couplings that carry the LO
    # to the outputs or onto an X node unequally from the two gates
    "iq_core": (
        (
            ("x_ip", "x_in"), ("x_qp", "x_qn"), ("out_i_p", "out_i_n"), ("out_q_p", "out_q_n"),
            ("gate_i_p", "gate_i_n"), ("gate_q_p", "gate_q_n"), ("lo_i_p", "lo_i_n"),
            ("lo_q_p", "lo_q_n"), ("gate_p", "gate_n"),
            ("x_ip", "x_qp"), ("x_in", "x_qn"), ("out_i_p", "out_q_p"), ("out_i_n", "out_q_n"),
            ("gate_i_p", "gate_q_p"), ("gate_i_n", "gate_q_n"), ("lo_i_p", "lo_q_p"),
            ("lo_i_n", "lo_q_n"),
        ),
        tuple(
            coupling
            for channel in ("i", "q")
            for coupling in (
                ((f"gate_{channel}_p", f"out_{channel}_p"), (f"gate_{channel}_n", f"out_{channel}_n")),
                ((f"gate_{channel}_p", f"out_{channel}_n"), (f"gate_{channel}_n", f"out_{channel}_p")),
                ((f"lo_{channel}_p", f"out_{channel}_p"), (f"lo_{channel}_n", f"out_{channel}_n")),
                ((f"lo_{channel}_p", f"out_{channel}_n"), (f"lo_{channel}_n", f"out_{channel}_p")),
                ((f"gate_{channel}_p", f"x_{channel}p"), (f"gate_{channel}_n", f"x_{channel}p")),
                ((f"gate_{channel}_p", f"x_{channel}n"), (f"gate_{channel}_n", f"x_{channel}n")),
            )
        ),
    ),
    # couplings that bypass the poles, cross to the other half or reach the shared bias
    "buffer": (
        (("in_p", "in_n"), ("gate_p", "gate_n"), ("if_p", "if_n")),
        (
            (("in_p", "if_p"), ("in_n", "if_n")),
            (("gate_p", "if_n"), ("gate_n", "if_p")),
            (("in_p", "if_n"), ("in_n", "if_p")),
            (("in_p", "vbn"), ("in_n", "vbn")),
            (("gate_p", "vbn"), ("gate_n", "vbn")),
            (("if_p", "vbn"), ("if_n", "vbn")),
        ),
    ),
}

MERGE_FRINGE = "cfringe_"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)$", re.IGNORECASE)


class BalanceError(Exception):
    pass


def capacitors(text: str, source: str = "netlist") -> dict[frozenset, float]:
    """Wiring capacitance in F between each pair of nets."""
    between: dict[frozenset, float] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc" or fields[0].lower().startswith(MERGE_FRINGE):
            continue
        if len(fields) < 4:
            raise BalanceError(f"{source}: line {number}, capacitor {fields[0]} has no value")
        match = NUMBER.match(fields[3])
        if not match:
            raise BalanceError(f"{source}: line {number}, capacitor {fields[0]} has value '{fields[3]}'")
        farads = float(match.group(1)) * SCALE[match.group(2).lower()]
        if farads < 0:
            raise BalanceError(f"{source}: line {number}, capacitor {fields[0]} is negative")
        nets = frozenset((fields[1], fields[2]))
        between[nets] = between.get(nets, 0.0) + farads
    if not between:
        raise BalanceError(f"{source} holds no wiring capacitors")
    return between


def cell(text: str, source: str = "netlist") -> str:
    """The one cell of CELLS that the netlist defines."""
    defined = [line.split()[1].lower() for line in text.splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1]
    known = [name for name in defined if name in CELLS]
    if len(known) != 1:
        found = ", ".join(defined) if defined else "no subcircuit"
        raise BalanceError(f"{source} must define exactly one of {', '.join(CELLS)}, and defines {found}")
    return known[0]


def net_totals(between: dict[frozenset, float]) -> dict[str, float]:
    totals: dict[str, float] = {}
    for nets, farads in between.items():
        for net in nets:
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def pair_name(first: str, second: str) -> str:
    """gate for gate_p and gate_n; both names where the pair is not the two sides of one net."""
    if first.endswith("_p") and second == first[:-2] + "_n":
        return first[:-2]
    return f"{first}_{second}"


def difference_percent(first: float, second: float) -> float:
    """Difference of the two sides against their mean."""
    return 200.0 * abs(first - second) / (first + second)


def balance(text: str, source: str = "netlist") -> tuple[list[tuple[str, float]], list[str]]:
    """Figures as (name, value), and lines for the reader."""
    pairs, couplings = CELLS[cell(text, source)]
    between = capacitors(text, source)
    totals = net_totals(between)
    missing = [net for pair in pairs for net in pair if totals.get(net, 0.0) <= 0.0]
    if missing:
        raise BalanceError(f"{source} has no wiring capacitance on {', '.join(missing)}")
    figures, lines = [], []
    worst = 0.0
    for net in dict.fromkeys(net for pair in pairs for net in pair):
        figures.append((f"{net}_ff", totals[net] * 1e15))
    for first, second in pairs:
        percent = difference_percent(totals[first], totals[second])
        worst = max(worst, percent)
        figures.append((f"{pair_name(first, second)}_pair_percent", percent))
        lines.append(f"{first} {totals[first] * 1e15:.2f} fF, {second} {totals[second] * 1e15:.2f} fF, "
                     f"{percent:.2f} % apart")
    for left, right in couplings:
        left_ff = between.get(frozenset(left), 0.0) * 1e15
        right_ff = between.get(frozenset(right), 0.0) * 1e15
        figures += [(f"{left[0]}_{left[1]}_ff", left_ff), (f"{right[0]}_{right[1]}_ff", right_ff)]
        lines.append(f"{left[0]} to {left[1]} {left_ff:.2f} fF, {right[0]} to {right[1]} {right_ff:.2f} fF")
    figures.append(("worst_pair_percent", worst))
    return figures, lines


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: net_balance.py EXTRACTED.spice", file=sys.stderr)
        return 2
    path = Path(argv[1])
    try:
        text = path.read_text()
        figures, lines = balance(text, str(path))
    except OSError as error:
        print(f"net_balance: {path} can't be read: {error.strerror}", file=sys.stderr)
        return 1
    except BalanceError as error:
        print(f"net_balance: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
