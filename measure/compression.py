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
    """Gain a1 + (3/4) a3 A^2 for a sine of peak A.

    a1 and a3 are phasors: where the output's phase moves with level (AM-PM), a3 has a part in
    quadrature with a1, which a two-tone's third-order products carry in full and the gain's
    magnitude barely shows.
    """
    a1: complex
    a3: complex

    @property
    def a3_relative(self) -> complex:
        return complex(self.a3 / self.a1)

    def fundamental(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        return self.a1 * amplitude + 0.75 * self.a3 * amplitude ** 3

    @property
    def iip3_amplitude(self) -> float:
        """Peak input of each tone at the third-order intercept."""
        return math.sqrt(4.0 / 3.0 / abs(self.a3_relative))

    @property
    def p1db_amplitude(self) -> float:
        """Peak input where |1 + (3/4) a3/a1 A^2| falls to -1 dB."""
        slope = 0.75 * self.a3_relative
        if slope.real >= 0:
            raise MeasurementError("the fitted cubic expands, so it has no 1 dB compression point")
        target = (1.0 - ONE_DB_LOSS) ** 2
        # |1 + slope x|^2 = target, a quadratic in x = A^2; the smaller root is the first crossing
        discriminant = slope.real ** 2 - abs(slope) ** 2 * (1.0 - target)
        if discriminant < 0:
            raise MeasurementError("the fitted cubic's gain never falls by 1 dB")
        return math.sqrt((-slope.real - math.sqrt(discriminant)) / abs(slope) ** 2)


def fit_odd_cubic(amplitudes, outputs) -> OddCubic:
    """Least squares on the gain, output/input = a1 + (3/4) a3 A^2, so every level counts alike.

    outputs may be phasors, whose phase against the input's gives a3 its quadrature part.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    outputs = np.asarray(outputs, dtype=complex)
    if amplitudes.ndim != 1 or amplitudes.shape != outputs.shape or amplitudes.size < 2:
        raise MeasurementError("a cubic fit needs at least two input and output amplitudes of equal count")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(outputs))):
        raise MeasurementError("NaN or infinite amplitude in the fit")
    if np.any(amplitudes <= 0):
        raise MeasurementError("input amplitudes must be positive")
    if np.unique(amplitudes).size < 2:
        raise MeasurementError("a cubic fit needs two distinct input amplitudes")

    basis = np.column_stack([np.ones_like(amplitudes), 0.75 * amplitudes ** 2]).astype(complex)
    (a1, a3), *_ = np.linalg.lstsq(basis, outputs / amplitudes, rcond=None)
    if not abs(a1) > 0:
        raise MeasurementError("fitted linear gain is zero")
    return OddCubic(a1=complex(a1), a3=complex(a3))


@dataclass(frozen=True)
class Level:
    dbm: float
    pin: float
    output: complex

    @property
    def gain(self) -> complex:
        return self.output / self.pin


@dataclass(frozen=True)
class Compression:
    levels: tuple[Level, ...]
    p1db_dbm: float | None
    fitted: int
    cubic: OddCubic

    @property
    def reference_gain(self) -> float:
        return abs(self.levels[0].gain)

    def drop_db(self, level: Level) -> float:
        return decibels(self.reference_gain / abs(level.gain))


def compression_sweep(levels_dbm, pins, outputs, drop_db: float = 1.0, require_point: bool = True,
                      fit_drop_db: float | None = None) -> Compression:
    """Input power where the gain output/pin falls drop_db below that of the lowest level, and the cubic fit.

    levels_dbm are the available powers, rising; pins the measured peak amplitudes and outputs the
    output phasors against each pin's phase (or their magnitudes). The cubic is fitted up to the
    first level whose gain has fallen by fit_drop_db, that level included, or by drop_db if it is
    None. Without require_point, a sweep that never drops by drop_db gives p1db_dbm None.
    """
    levels_dbm = [float(value) for value in levels_dbm]
    pins = [float(value) for value in pins]
    outputs = [complex(value) for value in outputs]
    if not len(levels_dbm) == len(pins) == len(outputs):
        raise MeasurementError("levels, pin and output amplitudes differ in count")
    if len(levels_dbm) < 3:
        raise MeasurementError(f"{len(levels_dbm)} levels, need at least 3")
    if any(not math.isfinite(value) for value in levels_dbm + pins) or any(not np.isfinite(value) for value in outputs):
        raise MeasurementError("NaN or infinite value in the sweep")
    if any(later <= earlier for earlier, later in zip(levels_dbm, levels_dbm[1:])):
        raise MeasurementError("sweep levels must rise")
    if any(value <= 0 for value in pins) or any(abs(value) == 0 for value in outputs):
        raise MeasurementError("a level has no pin or output tone")

    levels = tuple(Level(dbm, pin, output) for dbm, pin, output in zip(levels_dbm, pins, outputs))
    reference = abs(levels[0].gain)
    drops = [decibels(reference / abs(level.gain)) for level in levels]

    def reaching(threshold: float) -> int | None:
        return next((index for index, drop in enumerate(drops) if drop >= threshold), None)

    first = reaching(drop_db)
    if first is None and require_point:
        raise MeasurementError(
            f"gain falls by at most {max(drops):.3f} dB up to {levels_dbm[-1]:.1f} dBm, "
            f"so the sweep never reaches its {drop_db:g} dB point")
    p1db_dbm = None
    if first is not None:
        # Interpolated in dBm between the levels either side of the point
        below, above = levels[first - 1], levels[first]
        share = (drop_db - drops[first - 1]) / (drops[first] - drops[first - 1])
        p1db_dbm = below.dbm + share * (above.dbm - below.dbm)

    # The level that first reaches the fit's drop stays in the fit, so the cubic spans it. A
    # circuit that never gets there, such as one that barely converts, is fitted over every level.
    last = reaching(drop_db if fit_drop_db is None else fit_drop_db)
    fitted = levels[:len(levels) if last is None else max(last + 1, 3)]
    cubic = fit_odd_cubic([level.pin for level in fitted], [level.output for level in fitted])
    return Compression(levels=levels, p1db_dbm=p1db_dbm, fitted=len(fitted), cubic=cubic)
