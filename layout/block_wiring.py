#!/usr/bin/env python3
"""Wiring capacitance that the IP's assembly adds to the nets between its blocks."""

# Each net's capacitance in the IP's extraction is set beside the sum of the same net in the
# blocks' own extractions. The difference is the wiring between the blocks, together with any
# coupling between blocks that sit side by side.

from __future__ import annotations

import sys
from pathlib import Path

from net_balance import BalanceError, capacitors, difference_percent, net_totals

# Net of the IP, and the blocks' own names for it
NETS = {
    "vgm": {"bias": "vgm", "core": "vgm"},
    "vbp": {"bias": "vbp", "core": "vbp"},
    "vbn": {"bias": "vbn", "buffer": "vbn"},
    "out_p": {"core": "out_p", "buffer": "in_p"},
    "out_n": {"core": "out_n", "buffer": "in_n"},
    "vdd": {"bias": "vdd", "core": "vdd", "buffer": "vdd"},
    "vss": {"bias": "vss", "core": "vss", "buffer": "vss"},
}
BLOCKS = ("bias", "core", "buffer")


def totals(path: Path) -> dict[str, float]:
    try:
        text = path.read_text()
    except OSError as error:
        raise BalanceError(f"{path} can't be read: {error.strerror}") from None
    return net_totals(capacitors(text, str(path)))


def wiring(ip: dict[str, float], blocks: dict[str, dict[str, float]]) -> list[tuple[str, float]]:
    """Figures as (name, value) in fF: each net in the IP, and what the assembly adds to it."""
    figures = []
    for net, names in NETS.items():
        if ip.get(net, 0.0) <= 0.0:
            raise BalanceError(f"the IP's netlist has no wiring capacitance on {net}")
        own = 0.0
        for block, name in names.items():
            if blocks[block].get(name, 0.0) <= 0.0:
                raise BalanceError(f"the {block} netlist has no wiring capacitance on {name}")
            own += blocks[block][name]
        added = ip[net] - own
        figures += [(f"{net}_ff", ip[net] * 1e15), (f"{net}_added_ff", added * 1e15)]
    figures.append(("out_pair_percent", difference_percent(ip["out_p"], ip["out_n"])))
    return figures


def main(argv: list[str]) -> int:
    if len(argv) != 1 + 1 + len(BLOCKS):
        print("usage: block_wiring.py IP.spice BIAS.spice CORE.spice BUFFER.spice", file=sys.stderr)
        return 2
    try:
        ip = totals(Path(argv[1]))
        blocks = {block: totals(Path(path)) for block, path in zip(BLOCKS, argv[2:])}
        figures = wiring(ip, blocks)
    except BalanceError as error:
        print(f"block_wiring: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
