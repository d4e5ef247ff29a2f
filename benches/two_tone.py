#!/usr/bin/env python3
"""Intercepts of the two-tone bench from the params.txt and waves of $SIGNOFF_DIR."""

from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.post import report  # noqa: E402
from measure.spectrum import MeasurementError, read_text, read_wave  # noqa: E402
from measure.two_tone import check_slopes, level  # noqa: E402

KEYS = ("f_lo", "f_one", "f_two", "t_start", "t_stop")


def read_params(path: Path) -> tuple[dict[str, float], list[tuple[float, str]]]:
    values: dict[str, float] = {}
    levels: list[tuple[float, str]] = []
    bench = None
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "bench" and len(fields) == 2:
            bench = fields[1]
            continue
        if fields[0] == "level" and len(fields) == 3:
            try:
                levels.append((float(fields[1]), fields[2]))
            except ValueError:
                raise MeasurementError(f"{path}: line {number}, level is not a number: '{fields[1]}'") from None
            continue
        if len(fields) != 2 or fields[0] not in KEYS:
            raise MeasurementError(f"{path}: line {number} is not understood: '{line.strip()[:60]}'")
        if fields[0] in values:
            raise MeasurementError(f"{path}: {fields[0]} given twice")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}: line {number}, {fields[0]} is not a number") from None
    if bench != "two_tone":
        raise MeasurementError(f"{path}: bench is {bench!r}, not two_tone")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasurementError(f"{path}: {', '.join(missing)} missing")
    if len(levels) < 2:
        raise MeasurementError(f"{path}: {len(levels)} tone levels, need two")
    return values, levels


def name(dbm: float) -> str:
    return f"{abs(dbm):g}".replace(".", "p")


def measure(folder: Path) -> list[tuple[str, float]]:
    values, levels = read_params(folder / "params.txt")
    found = []
    for dbm, wave_name in levels:
        wave = read_wave(folder / wave_name)
        output = wave.differential("v(if_p)", "v(if_n)")
        found.append(level(wave.time, output, values["f_one"], values["f_two"], values["f_lo"],
                           values["t_start"], values["t_stop"], dbm))
    slopes = check_slopes(found)

    figures = []
    for entry in found:
        tag = name(entry.dbm)
        figures += [
            (f"iip3_{tag}_dbm", entry.result.iip3_dbm),
            (f"iip3_lower_{tag}_dbm", entry.result.iip3_lower_dbm),
            (f"iip3_upper_{tag}_dbm", entry.result.iip3_upper_dbm),
            (f"floor_margin_{tag}_db", entry.smaller_margin_db),
        ]
    figures += [("slope_lower", slopes["lower"]), ("slope_upper", slopes["upper"])]
    # The worst side at the highest level, the one the review compares with the model
    highest = max(found, key=lambda entry: entry.dbm)
    figures.append(("iip3_dbm", highest.result.iip3_dbm))
    return figures


def main() -> int:
    return report(measure, "two_tone.py")


if __name__ == "__main__":
    sys.exit(main())
