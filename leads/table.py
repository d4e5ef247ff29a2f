#!/usr/bin/env python3
"""Markdown table of the coil-lead runs of `make coil-leads`: S11 and gain for each lead at each corner."""

import re
import sys
from pathlib import Path

# One unit lead of leads/mixer.spice
UNIT_NH = 0.2
UNIT_FF = 40.0
CORNERS = ("tt", "ss_cold", "ff_hot")
# S11 is the worst in band, the gain at -40 dBm and 2.40 GHz
FIGURES = (("s11", "s11_db", "S11", "{:.1f}"),
           ("conversion", "gain_db", "Gain", "{:.2f}"))
LOGS = ("run.log", "post.log")
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
RUN = re.compile(r"^(\w+?)(?:_absorbed_[0-9.]+)?_lead_([0-9.]+)$")


def figures_of(folder: Path) -> dict[str, float]:
    found = {}
    for name in LOGS:
        path = folder / name
        if path.exists():
            for line in path.read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def collect(root: Path) -> dict[tuple[str, str, float], float]:
    """Each figure by bench, corner and lead, from every corner's sim folder under root."""
    values = {}
    for corner in CORNERS:
        for bench, name, _, _ in FIGURES:
            runs = root / corner / "spec" / bench
            if not runs.is_dir():
                raise SystemExit(f"table.py: no runs of {bench} at {corner} in {runs}")
            for folder in sorted(runs.iterdir()):
                match = RUN.match(folder.name)
                if not match or match.group(1) != corner:
                    continue
                found = figures_of(folder)
                if name not in found:
                    raise SystemExit(f"table.py: {folder} printed no {name}")
                values[(bench, corner, float(match.group(2)))] = found[name]
    return values


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: table.py BUILD_FOLDER", file=sys.stderr)
        return 2
    values = collect(Path(argv[1]))
    leads = sorted({lead for _, _, lead in values})
    if not leads:
        print(f"table.py: no lead runs under {argv[1]}", file=sys.stderr)
        return 1
    header = ["Lead (nH, fF)"] + [f"{title} {corner} (dB)" for _, _, title, _ in FIGURES for corner in CORNERS]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    missing = []
    for lead in leads:
        cells = [f"{lead * UNIT_NH:.2f}, {lead * UNIT_FF:.0f}"]
        for bench, _, _, form in FIGURES:
            for corner in CORNERS:
                value = values.get((bench, corner, lead))
                if value is None:
                    missing.append(f"{bench} {corner} lead {lead}")
                    cells.append("none")
                else:
                    cells.append(form.format(value))
        print("| " + " | ".join(cells) + " |")
    if missing:
        print("no figure for " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
