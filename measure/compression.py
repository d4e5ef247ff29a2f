"""Compression of a tone sweep and its odd cubic fit."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .spectrum import MeasurementError, decibels

# Fraction of gain lost at the 1 dB point
ONE_DB_LOSS = 1.0 - 10.0 ** (-1.0 / 20.0)


@dataclass(frozen=True)
class OddCubic:
    """y = a1 x + a3 x^3, whose fundamental for a sine of peak A is a1 A + (3/4) a3 A^3."""
    a1: float
    a3: float

    @property
    def a3_relative(self) -> float:
        return self.a3 / self.a1

    def fundamental(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        return self.a1 * amplitude + 0.75 * self.a3 * amplitude ** 3

    @property
    def iip3_amplitude(self) -> float:
        """Peak input of each tone at the third-order intercept."""
        return math.sqrt(4.0 / 3.0 / abs(self.a3_relative))

    @property
    def p1db_amplitude(self) -> float:
        if self.a3_relative >= 0:
            raise MeasurementError("the fitted cubic expands, so it has no 1 dB compression point")
        return math.sqrt(ONE_DB_LOSS * 4.0 / 3.0 / abs(self.a3_relative))


def fit_odd_cubic(amplitudes, outputs) -> OddCubic:
    """Least squares on the gain, output/input = a1 + (3/4) a3 A^2, so every level counts alike."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != outputs.shape or amplitudes.size < 2:
        raise MeasurementError("a cubic fit needs at least two input and output amplitudes of equal count")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(outputs))):
        raise MeasurementError("NaN or infinite amplitude in the fit")
    if np.any(amplitudes <= 0):
        raise MeasurementError("input amplitudes must be positive")
    if np.unique(amplitudes).size < 2:
        raise MeasurementError("a cubic fit needs two distinct input amplitudes")

    basis = np.column_stack([np.ones_like(amplitudes), 0.75 * amplitudes ** 2])
    (a1, a3), *_ = np.linalg.lstsq(basis, outputs / amplitudes, rcond=None)
    if not a1 > 0:
        raise MeasurementError(f"fitted linear gain {a1:.3e} is not positive")
    return OddCubic(a1=float(a1), a3=float(a3))


@dataclass(frozen=True)
class Level:
    dbm: float
    pin: float
    output: float

    @property
    def gain(self) -> float:
        return self.output / self.pin


@dataclass(frozen=True)
class Compression:
    levels: tuple[Level, ...]
    p1db_dbm: float | None
    fitted: int
    cubic: OddCubic

    @property
    def reference_gain(self) -> float:
        return self.levels[0].gain

    def drop_db(self, level: Level) -> float:
        return decibels(self.reference_gain / level.gain)


def compression_sweep(levels_dbm, pins, outputs, drop_db: float = 1.0, require_point: bool = True) -> Compression:
    """Input power where the gain output/pin falls drop_db below that of the lowest level, and the cubic fit.

    levels_dbm are the available powers, rising; pins and outputs the measured peak amplitudes. Without
    require_point, a sweep that never drops by drop_db gives p1db_dbm None and a cubic over every level.
    """
    levels_dbm = [float(value) for value in levels_dbm]
    pins = [float(value) for value in pins]
    outputs = [float(value) for value in outputs]
    if not len(levels_dbm) == len(pins) == len(outputs):
        raise MeasurementError("levels, pin and output amplitudes differ in count")
    if len(levels_dbm) < 3:
        raise MeasurementError(f"{len(levels_dbm)} levels, need at least 3")
    if any(not math.isfinite(value) for value in levels_dbm + pins + outputs):
        raise MeasurementError("NaN or infinite value in the sweep")
    if any(later <= earlier for earlier, later in zip(levels_dbm, levels_dbm[1:])):
        raise MeasurementError("sweep levels must rise")
    if any(value <= 0 for value in pins + outputs):
        raise MeasurementError("a level has no pin or output tone")

    levels = tuple(Level(dbm, pin, output) for dbm, pin, output in zip(levels_dbm, pins, outputs))
    reference = levels[0].gain
    drops = [decibels(reference / level.gain) for level in levels]
    first = next((index for index, drop in enumerate(drops) if drop >= drop_db), None)
    if first is None and not require_point:
        # A circuit that barely converts still gets its cubic, fitted over every level
        cubic = fit_odd_cubic([level.pin for level in levels], [level.output for level in levels])
        return Compression(levels=levels, p1db_dbm=None, fitted=len(levels), cubic=cubic)
    if first is None:
        raise MeasurementError(
            f"gain falls by at most {max(drops):.3f} dB up to {levels_dbm[-1]:.1f} dBm, "
            f"so the sweep never reaches its {drop_db:g} dB point")

    # Interpolated in dBm between the levels either side of the point
    below, above = levels[first - 1], levels[first]
    share = (drop_db - drops[first - 1]) / (drops[first] - drops[first - 1])
    p1db_dbm = below.dbm + share * (above.dbm - below.dbm)

    # The level that first reaches the point stays in the fit, so the cubic spans it
    fitted = levels[:first + 1]
    cubic = fit_odd_cubic([level.pin for level in fitted], [level.output for level in fitted])
    return Compression(levels=levels, p1db_dbm=p1db_dbm, fitted=len(fitted), cubic=cubic)
