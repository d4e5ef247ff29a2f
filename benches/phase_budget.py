#!/usr/bin/env python3
"""I/Q phase per percent of the Q quad's switch current, from iq_phase_step runs at each corner."""

from __future__ import annotations

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.spectrum import MeasurementError  # noqa: E402
from measure.statistics import read_figure  # noqa: E402

# run folders are named CORNER_q_sink_SINK_x_added_ADDED by signoff's --at
FOLDER = re.compile(r"^(?P<corner>.+)_q_sink_(?P<sink>[^_]+)_x_added_(?P<added>[^_]+)$")


def runs(root: Path) -> dict[tuple[str, str], list[tuple[float, float]]]:
    """(corner, added) to a list of (switch current in mA, signed phase in degrees)."""
    found: dict[tuple[str, str], list[tuple[float, float]]] = {}
    for folder in sorted(root.glob("*/spec/iq_phase_step/*")):
        match = FOLDER.match(folder.name)
        if not match:
            raise MeasurementError(f"{folder}: not a run of q_sink and x_added")
        current = read_figure(folder / "run.log", "i_sw_qp_ma")
        phase = read_figure(folder / "post.log", "phase_signed_deg")
        found.setdefault((match["corner"], match["added"]), []).append((current, phase))
    if not found:
        raise MeasurementError(f"{root}: no iq_phase_step runs")
    return found


def farads(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12}
    try:
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
    except ValueError:
        raise MeasurementError(f"x_added of '{text}' is not a capacitance") from None


def slope(points: list[tuple[float, float]]) -> tuple[float, float]:
    """Degrees per percent of the mean switch current, and that current, from the two steps."""
    if len(points) != 2:
        raise MeasurementError(f"{len(points)} runs of one corner and capacitance, expected 2")
    (low_current, low_phase), (high_current, high_phase) = sorted(points)
    if high_current - low_current <= 0:
        raise MeasurementError("both steps give the same switch current")
    middle = (low_current + high_current) / 2
    return (high_phase - low_phase) / (high_current - low_current) * middle / 100, middle


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: phase_budget.py RUN_ROOT", file=sys.stderr)
        return 2
    try:
        table = {key: slope(points) for key, points in runs(Path(argv[1])).items()}
    except MeasurementError as error:
        print(f"phase_budget.py: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':<10} {'added at X':>10} {'I_sw (mA)':>10} {'degree per 1%':>14}")
    for (corner, added), (degrees, current) in sorted(table.items(), key=lambda item: (item[0][0], farads(item[0][1]))):
        print(f"{corner:<10} {farads(added) * 1e15:>7.0f} fF {current:>10.3f} {degrees:>14.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
