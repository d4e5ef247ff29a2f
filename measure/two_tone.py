"""Transistor two-tone intercept at several tone levels, with the products' height over the IF floor."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .spectrum import MeasurementError, TwoTone, decibels, resample, two_tone

# A product closer than this to the floor gives no trustworthy intercept
FLOOR_MARGIN_DB = 20.0
# Bins of the IF spectrum that the floor is the median of
FLOOR_BAND = (5e6, 500e6)
# Third-order products rise 3 dB for each dB of tone; outside this the two levels left that regime
SLOPE_RANGE = (2.5, 3.5)


@dataclass(frozen=True)
class Level:
    dbm: float
    result: TwoTone
    floor: float

    def margin_db(self, side: str) -> float:
        return decibels(getattr(self.result, side).amplitude / self.floor)

    @property
    def smaller_margin_db(self) -> float:
        return min(self.margin_db("lower"), self.margin_db("upper"))


def spectrum_floor(time, output, t_start: float, t_stop: float, occupied) -> float:
    """Median peak amplitude of the window's DFT bins in FLOOR_BAND, the occupied frequencies left out."""
    grid, values = resample(time, output, t_start, t_stop)
    spectrum = np.fft.rfft(values - values.mean())
    frequencies = np.arange(spectrum.size) / (t_stop - t_start)
    peaks = 2.0 * np.abs(spectrum) / grid.size
    resolution = 1.0 / (t_stop - t_start)
    keep = (frequencies >= FLOOR_BAND[0]) & (frequencies <= FLOOR_BAND[1])
    for frequency in occupied:
        keep &= np.abs(frequencies - frequency) > 0.5 * resolution
    if np.count_nonzero(keep) < 5:
        raise MeasurementError(f"only {np.count_nonzero(keep)} free bins for the floor, window too short")
    floor = float(np.median(peaks[keep]))
    if not floor > 0:
        raise MeasurementError("the IF spectrum has no floor to set the products against")
    return floor


def level(time, output, f_one: float, f_two: float, f_lo: float, t_start: float, t_stop: float,
          tone_dbm: float) -> Level:
    result = two_tone(time, output, f_one, f_two, f_lo, t_start, t_stop, tone_dbm)
    occupied = [product.if_hz for product in (result.f1, result.f2, result.lower, result.upper)]
    floor = spectrum_floor(time, output, t_start, t_stop, occupied)
    found = Level(dbm=tone_dbm, result=result, floor=floor)
    for side in ("lower", "upper"):
        if found.margin_db(side) < FLOOR_MARGIN_DB:
            raise MeasurementError(
                f"at {tone_dbm:g} dBm the {side} product is {found.margin_db(side):.1f} dB over the floor, "
                f"under {FLOOR_MARGIN_DB:g} dB")
    return found


def product_slope(levels: list[Level], side: str) -> float:
    """dB of the product for each dB of tone, from the highest and lowest level."""
    high = max(levels, key=lambda entry: entry.dbm)
    low = min(levels, key=lambda entry: entry.dbm)
    if high.dbm == low.dbm:
        raise MeasurementError("a slope needs two tone levels")
    rise = decibels(getattr(high.result, side).amplitude / getattr(low.result, side).amplitude)
    return rise / (high.dbm - low.dbm)


def check_slopes(levels: list[Level]) -> dict[str, float]:
    slopes = {side: product_slope(levels, side) for side in ("lower", "upper")}
    for side, slope in slopes.items():
        if not (SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]) or not math.isfinite(slope):
            raise MeasurementError(
                f"the {side} product rises {slope:.2f} dB a dB between the levels, outside "
                f"{SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g}, so the intercept is not third-order")
    return slopes
