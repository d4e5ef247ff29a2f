#!/usr/bin/env python3
"""Worst, mean and sigma of a bench's figures over its mismatch samples."""

from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.spectrum import MeasurementError  # noqa: E402
from measure.statistics import read_figure, summary  # noqa: E402

# figure, unit, log that prints it, and whether its row is a lower limit
FIGURES = {
    "quiescent": (("offset_mv", "mV", "post.log", False), ("idd_ma", "mA", "run.log", False)),
    "iq_mismatch": (
        ("offset_mv", "mV", "post.log", False),
        ("lo_leak_dbv", "dBV", "post.log", False),
        ("idd_ma", "mA", "run.log", False),
        ("gain_balance_db", "dB", "post.log", False),
        ("phase_error_deg", "degree", "post.log", False),
        ("image_rejection_db", "dB", "post.log", True),
    ),
}


def collect(folder: Path, count: int, figures) -> dict[str, list[float]]:
    samples = sorted(folder.glob("*_sample_*"))
    if len(samples) != count:
        raise MeasurementError(f"{folder}: {len(samples)} sample folders, expected {count}")
    return {name: [read_figure(sample / log, name) for sample in samples] for name, _, log, _ in figures}


def main(argv: list[str]) -> int:
    if len(argv) not in (3, 4) or not argv[2].isdigit() or (len(argv) == 4 and argv[3] not in FIGURES):
        print(f"usage: mismatch.py RUN_FOLDER SAMPLES [{' | '.join(FIGURES)}]", file=sys.stderr)
        return 2
    figures = FIGURES[argv[3] if len(argv) == 4 else "quiescent"]
    try:
        values = collect(Path(argv[1]), int(argv[2]), figures)
        summaries = {name: summary(values[name], lowest) for name, _, _, lowest in figures}
    except MeasurementError as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':<18} {'samples':>7} {'worst':>9} {'mean':>9} {'sigma':>9}")
    for name, unit, _, _ in figures:
        result = summaries[name]
        print(f"{name:<18} {result.count:>7} {result.worst:>9.4g} {result.mean:>9.4g} {result.sigma:>9.4g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
