#!/usr/bin/env python3
"""Offset and supply current over the quiescent bench's mismatch samples: worst, mean and sigma."""

from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.spectrum import MeasurementError  # noqa: E402
from measure.statistics import read_figure, summary  # noqa: E402

# figure, unit, log that prints it
FIGURES = (("offset_mv", "mV", "post.log"), ("idd_ma", "mA", "run.log"))


def collect(folder: Path, count: int) -> dict[str, list[float]]:
    samples = sorted(folder.glob("*_sample_*"))
    if len(samples) != count:
        raise MeasurementError(f"{folder}: {len(samples)} sample folders, expected {count}")
    return {name: [read_figure(sample / log, name) for sample in samples] for name, _, log in FIGURES}


def main(argv: list[str]) -> int:
    if len(argv) != 3 or not argv[2].isdigit():
        print("usage: mismatch.py RUN_FOLDER SAMPLES", file=sys.stderr)
        return 2
    try:
        values = collect(Path(argv[1]), int(argv[2]))
        summaries = {name: summary(values[name]) for name, _, _ in FIGURES}
    except MeasurementError as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':<10} {'samples':>7} {'worst':>9} {'mean':>9} {'sigma':>9}")
    for name, unit, _ in FIGURES:
        result = summaries[name]
        print(f"{name:<10} {result.count:>7} {result.worst:>9.4g} {result.mean:>9.4g} {result.sigma:>9.4g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
