"""Worst, mean and sigma of a figure over mismatch samples."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spectrum import MeasurementError, read_text


@dataclass(frozen=True)
class Summary:
    count: int
    worst: float
    mean: float
    sigma: float


def summary(values, lowest: bool = False) -> Summary:
    """Worst is the largest value, as for a row with an upper limit, or with lowest the smallest, as
    for a row with a lower limit. Sigma is the sample deviation (N - 1)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"{values.size} values, need at least 2 samples")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("NaN or infinite value among the samples")
    return Summary(count=int(values.size), worst=float(values.min() if lowest else values.max()), mean=float(values.mean()),
                   sigma=float(values.std(ddof=1)))


def read_figure(path: str | Path, name: str) -> float:
    """The one value printed as 'name = number' in a log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(read_text(path))
    if len(found) != 1:
        raise MeasurementError(f"{path}: {name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: {name} is not a number: '{found[0][:40]}'") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: {name} is not finite")
    return value
