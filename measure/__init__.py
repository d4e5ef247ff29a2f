"""Measurement code for the mixer's benches."""

from .spectrum import MeasurementError

__all__ = ["MeasurementError"]
