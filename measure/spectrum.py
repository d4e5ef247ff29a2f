"""Tone amplitudes of the mixer's transient waveforms."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Uniform grid for projection
GRID_STEP = 1e-12

# Allowed slack on the window edges and on whole periods
EDGE_TOLERANCE = 1e-6
PERIOD_TOLERANCE = 1e-6

SOURCE_RESISTANCE = 50.0


class MeasurementError(ValueError):
    """A waveform or a request that cannot give a trustworthy figure."""


@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    signals: dict[str, np.ndarray]
    source: str = "waveform"

    def __getitem__(self, name: str) -> np.ndarray:
        if name not in self.signals:
            known = " ".join(self.signals) or "none"
            raise MeasurementError(f"{self.source}: no column {name} (columns: {known})")
        return self.signals[name]

    def differential(self, positive: str, negative: str) -> np.ndarray:
        return self[positive] - self[negative]


def parse_wave(text: str, source: str = "waveform") -> Waveform:
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{source}: empty")
    if not text.endswith("\n"):
        raise MeasurementError(f"{source}: last line is incomplete (truncated)")

    names = lines[0][1].split()
    if names[0].lower() != "time":
        raise MeasurementError(f"{source}: header must start with 'time', found '{lines[0][1].strip()[:60]}'")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{source}: repeated column in header")
    if len(names) < 2:
        raise MeasurementError(f"{source}: header names no signal")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{source}: line {number} has {len(fields)} fields, header has {len(names)} (truncated or wrong columns)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{source}: line {number} is not numeric: '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise MeasurementError(f"{source}: {len(rows)} data rows, need at least 2")

    data = np.array(rows)
    signals = {name: data[:, column] for column, name in enumerate(names[1:], start=1)}
    waveform = Waveform(time=data[:, 0], signals=signals, source=source)
    for values in signals.values():
        check_trace(waveform.time, values, source)
    return waveform


def read_text(path: str | Path) -> str:
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None


def read_wave(path: str | Path) -> Waveform:
    return parse_wave(read_text(path), str(path))


def check_trace(time, values, source: str = "waveform") -> None:
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError(f"{source}: need at least 2 time points")
    if values.shape != time.shape:
        raise MeasurementError(f"{source}: {values.size} values against {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{source}: NaN or infinite sample")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasurementError(f"{source}: time does not increase after {time[index]:.6e} s")


def check_window(time, t_start: float, t_stop: float, source: str = "waveform") -> None:
    if not (math.isfinite(t_start) and math.isfinite(t_stop)) or t_stop <= t_start:
        raise MeasurementError(f"{source}: window {t_start:g} to {t_stop:g} s is empty")
    slack = EDGE_TOLERANCE * (t_stop - t_start)
    if time[0] > t_start + slack or time[-1] < t_stop - slack:
        raise MeasurementError(
            f"{source}: data spans {time[0]:.6e} to {time[-1]:.6e} s and does not cover the window "
            f"{t_start:.6e} to {t_stop:.6e} s (truncated)")


def check_periods(frequencies, t_start: float, t_stop: float) -> None:
    span = t_stop - t_start
    for frequency in frequencies:
        cycles = abs(frequency) * span
        if frequency != 0 and (round(cycles) < 1 or abs(cycles - round(cycles)) > PERIOD_TOLERANCE * max(cycles, 1)):
            raise MeasurementError(
                f"window of {span:.6e} s holds {cycles:.6f} periods of {abs(frequency):.6e} Hz, not a whole number")


def resample(time, values, t_start: float, t_stop: float, step: float = GRID_STEP):
    """Linear interpolation onto N points over [t_start, t_stop), N chosen so the grid step is at most step."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    check_trace(time, values)
    check_window(time, t_start, t_stop)
    count = max(int(math.ceil((t_stop - t_start) / step)), 16)
    grid = t_start + (t_stop - t_start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def phasor(time, values, frequency: float, t_start: float, t_stop: float) -> complex:
    """Complex peak amplitude A, with values ~ Re(A exp(j 2 pi f t)); the mean for f = 0.

    A negative frequency gives the conjugate, which is the phase an IF tone has under a high-side LO.
    """
    check_periods([frequency], t_start, t_stop)
    grid, samples = resample(time, values, t_start, t_stop)
    if abs(frequency) >= 0.5 / (grid[1] - grid[0]):
        raise MeasurementError(f"{abs(frequency):.6e} Hz is above the grid's Nyquist frequency")
    if frequency == 0:
        return complex(np.mean(samples))
    rotation = np.exp(-2j * np.pi * frequency * grid)
    return complex(2.0 * np.mean(samples * rotation))


def amplitude(time, values, frequency: float, t_start: float, t_stop: float) -> float:
    return abs(phasor(time, values, frequency, t_start, t_stop))


def mean(time, values, t_start: float, t_stop: float) -> float:
    return phasor(time, values, 0.0, t_start, t_stop).real


def if_frequency(f_rf: float, f_lo: float) -> float:
    """Signed IF of an RF frequency, negative where the LO lies above it."""
    return f_rf - f_lo


def decibels(ratio: float) -> float:
    if not ratio > 0 or not math.isfinite(ratio):
        raise MeasurementError(f"ratio {ratio!r} has no decibel value")
    return 20.0 * math.log10(ratio)


def dbv_rms(peak: float) -> float:
    return decibels(peak / math.sqrt(2.0))


def dbm_to_emf(dbm: float, resistance: float = SOURCE_RESISTANCE) -> float:
    """Peak EMF of a source whose available power is dbm."""
    return math.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (dbm / 10.0))


def emf_to_dbm(emf: float, resistance: float = SOURCE_RESISTANCE) -> float:
    if not emf > 0:
        raise MeasurementError(f"EMF {emf!r} has no power")
    return 10.0 * math.log10(emf * emf / (8.0 * resistance) / 1e-3)


# Two-tone intermodulation

@dataclass(frozen=True)
class Product:
    """One tone at IF, named by the RF tone that produced it."""
    name: str
    rf_hz: float
    if_hz: float
    amplitude: float


@dataclass(frozen=True)
class TwoTone:
    f1: Product
    f2: Product
    lower: Product
    upper: Product
    iip3_lower_dbm: float
    iip3_upper_dbm: float

    @property
    def worst_side(self) -> str:
        return worst({"lower": self.iip3_lower_dbm, "upper": self.iip3_upper_dbm})[0]

    @property
    def iip3_dbm(self) -> float:
        return min(self.iip3_lower_dbm, self.iip3_upper_dbm)


def worst(values: dict[str, float]) -> tuple[str, float]:
    """Lowest of named figures, for rows with a lower limit."""
    if not values:
        raise MeasurementError("nothing to pick a worst from")
    name = min(values, key=values.get)
    return name, values[name]


def iip3_dbm(tone_dbm: float, fundamental: float, product: float) -> float:
    """Input intercept from the tone power and the output fundamental over its neighbouring third-order product.

    With unequal tones, tone_dbm is the mean of the two powers in dBm, which keeps the cubic's intercept exact.
    """
    return tone_dbm + 0.5 * decibels(fundamental / product)


def two_tone(time, output, tone_a: float, tone_b: float, f_lo: float,
             t_start: float, t_stop: float, tone_dbm) -> TwoTone:
    """Fundamentals and third-order products at IF for RF tones a and b, given in either order.

    tone_dbm is the available power of each tone, one value for both or a pair in the order of the tones.
    """
    if isinstance(tone_dbm, (int, float)):
        powers = {tone_a: float(tone_dbm), tone_b: float(tone_dbm)}
    else:
        if len(tone_dbm) != 2:
            raise MeasurementError("tone_dbm needs one value or two")
        powers = {tone_a: float(tone_dbm[0]), tone_b: float(tone_dbm[1])}
    if not tone_a > 0 or not tone_b > 0 or tone_a == tone_b:
        raise MeasurementError(f"two distinct positive tones needed, got {tone_a!r} and {tone_b!r}")
    f1, f2 = sorted((tone_a, tone_b))

    rf = {"f1": f1, "f2": f2, "lower": 2 * f1 - f2, "upper": 2 * f2 - f1}
    signed = {name: if_frequency(frequency, f_lo) for name, frequency in rf.items()}
    magnitudes = [abs(frequency) for frequency in signed.values()]
    if min(magnitudes) == 0 or len(set(np.round(magnitudes))) != len(magnitudes):
        raise MeasurementError(
            "two of the tones or products fall on the same IF: "
            + ", ".join(f"{name} {abs(frequency):.6e} Hz" for name, frequency in signed.items()))
    check_periods(list(signed.values()), t_start, t_stop)

    products = {
        name: Product(name, rf[name], abs(signed[name]),
                      amplitude(time, output, signed[name], t_start, t_stop))
        for name in rf
    }
    average_dbm = 0.5 * (powers[f1] + powers[f2])
    return TwoTone(
        f1=products["f1"],
        f2=products["f2"],
        lower=products["lower"],
        upper=products["upper"],
        iip3_lower_dbm=iip3_dbm(average_dbm, products["f1"].amplitude, products["lower"].amplitude),
        iip3_upper_dbm=iip3_dbm(average_dbm, products["f2"].amplitude, products["upper"].amplitude),
    )
