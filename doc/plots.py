#!/usr/bin/env python3
"""Draws doc/compression.png from the compression tables of the last sign-off run."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/downmixer/spec/model"
CORNERS = ("ss_cold", "tt", "ff_hot")
ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)")


def table(corner):
    log = RUN / corner / "command.log"
    rows = [ROW.match(line) for line in log.read_text().splitlines()]
    rows = [[float(value) for value in match.groups()] for match in rows if match]
    if len(rows) < 8:
        sys.exit(f"plots.py: no compression table in {log}")
    return rows


figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
for corner in CORNERS:
    rows = table(corner)
    axis.plot([row[0] for row in rows], [row[3] for row in rows], marker="o", markersize=3, label=corner)
axis.set_xlabel("RF available power (dBm)")
axis.set_ylabel("conversion gain (dB)")
axis.set_title("Compression sweep, schematic", fontsize=10)
axis.grid(True, alpha=0.3)
axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig(ROOT / "doc/compression.png")
