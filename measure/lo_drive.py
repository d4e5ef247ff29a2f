"""Conversion gain against LO drive, one window for each LO level of a staircase."""

from __future__ import annotations

import math
from dataclasses import dataclass

from .spectrum import MeasurementError, amplitude, check_window, decibels, if_frequency

# Two levels count as the same within this share
LEVEL_TOLERANCE = 0.01


@dataclass(frozen=True)
class DriveLevel:
    emf: float
    gain_db: float


def staircase_windows(t_start: float, t_stop: float, step: float, count: int) -> list[tuple[float, float]]:
    """The first window, then count - 1 more, each step later."""
    if not all(math.isfinite(value) for value in (t_start, t_stop, step)):
        raise MeasurementError("staircase times must be finite")
    if t_stop <= t_start:
        raise MeasurementError(f"window {t_start:g} to {t_stop:g} s is empty")
    if count < 1:
        raise MeasurementError("a staircase needs at least one level")
    if count > 1 and step < t_stop - t_start:
        raise MeasurementError(f"step {step:g} s is shorter than the window, so the windows overlap")
    return [(t_start + index * step, t_stop + index * step) for index in range(count)]


def drive_gains(time, pin, output, f_rf: float, f_lo: float, emfs, windows) -> list[DriveLevel]:
    """Gain from the RF pin tone to the IF output tone in each window, paired with that window's LO EMF."""
    emfs = [float(value) for value in emfs]
    if not emfs:
        raise MeasurementError("no LO levels")
    if len(emfs) != len(windows):
        raise MeasurementError(f"{len(emfs)} LO levels against {len(windows)} windows")
    if any(not math.isfinite(value) or value <= 0 for value in emfs):
        raise MeasurementError("LO levels must be positive and finite")
    if any(later <= earlier for earlier, later in zip(emfs, emfs[1:])):
        raise MeasurementError("LO levels must rise")
    check_window(time, windows[0][0], windows[-1][1])

    f_if = if_frequency(f_rf, f_lo)
    levels = []
    for emf, (start, stop) in zip(emfs, windows):
        pin_peak = amplitude(time, pin, f_rf, start, stop)
        output_peak = amplitude(time, output, f_if, start, stop)
        if pin_peak == 0 or output_peak == 0:
            raise MeasurementError(f"no RF or IF tone in the window at {start:.6e} s (LO {emf:g} V)")
        levels.append(DriveLevel(emf, decibels(output_peak / pin_peak)))
    return levels


def find_level(levels: list[DriveLevel], emf: float) -> DriveLevel:
    matches = [level for level in levels if abs(level.emf - emf) <= LEVEL_TOLERANCE * emf]
    if len(matches) != 1:
        found = ", ".join(f"{level.emf:g}" for level in levels)
        raise MeasurementError(f"need exactly one LO level at {emf:.4g} V, found {len(matches)} among {found}")
    return matches[0]


def drive_loss_db(levels: list[DriveLevel], nominal: float, step_db: float = 3.0) -> float:
    """Gain at the nominal LO minus gain at step_db less LO, so a positive figure is a loss."""
    lower = nominal * 10.0 ** (-step_db / 20.0)
    return find_level(levels, nominal).gain_db - find_level(levels, lower).gain_db
