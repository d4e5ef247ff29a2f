"""Balance, quadrature and image rejection of the double-balanced I/Q pair."""

from __future__ import annotations

import cmath
import math
from dataclasses import dataclass

from .spectrum import MeasurementError, amplitude, dbv_rms, decibels, if_frequency, mean, phasor

# Wanted Q IF ahead of the I IF
QUADRATURE_DEG = 90.0


@dataclass(frozen=True)
class Pair:
    """Conversion of one RF tone through both channels."""
    gain_i_db: float
    gain_q_db: float
    # Q IF peak over I IF peak
    ratio: float
    phase_signed_deg: float

    @property
    def gain_balance_db(self) -> float:
        return gain_balance_db(self.gain_i_db, self.gain_q_db)

    @property
    def phase_error_deg(self) -> float:
        return abs(self.phase_signed_deg)

    @property
    def image_rejection_db(self) -> float:
        return image_rejection_db(self.ratio, math.radians(self.phase_signed_deg))


def if_phasor(time, output, f_rf: float, f_lo: float, t_start: float, t_stop: float) -> complex:
    """One channel's differential IF at the signed IF of f_rf.

    Under a high-side LO the negative IF conjugates the phasor, so the tone given reads as the wanted
    sideband on either side of the LO and only a reversed quadrature reads near 180 degrees.
    """
    f_if = if_frequency(f_rf, f_lo)
    if f_if == 0:
        raise MeasurementError(f"RF tone at {f_rf:.6e} Hz sits on the LO, so it has no IF")
    found = phasor(time, output, f_if, t_start, t_stop)
    if found == 0:
        raise MeasurementError(f"no IF tone at {abs(f_if):.6e} Hz")
    return found


def wrap_degrees(angle: float) -> float:
    """Angle folded into (-180, 180], so a half turn reads +180."""
    if not math.isfinite(angle):
        raise MeasurementError(f"angle {angle!r} is not finite")
    folded = math.remainder(angle, 360.0)
    return 180.0 if folded == -180.0 else folded


def phase_error_deg(if_i: complex, if_q: complex) -> float:
    """Q IF phase less I IF phase less 90 degrees, signed. The RF source's own phase cancels."""
    if if_i == 0 or if_q == 0:
        raise MeasurementError("a channel has no IF tone, so the pair has no phase")
    return wrap_degrees(math.degrees(cmath.phase(if_q * if_i.conjugate())) - QUADRATURE_DEG)


def gain_balance_db(gain_i_db: float, gain_q_db: float) -> float:
    return abs(gain_i_db - gain_q_db)


def image_rejection_db(ratio: float, phase_error: float) -> float:
    """10 log10((1 + 2g cos p + g^2) / (1 - 2g cos p + g^2)) for amplitude ratio g and phase error p in radians.

    Negative where the image is the sideband kept. An exactly balanced pair in exact quadrature gives
    math.inf, and the same pair with its quadrature reversed gives -math.inf; the caller decides what
    an unbounded figure means.
    """
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasurementError(f"amplitude ratio {ratio!r} must be positive and finite")
    if not math.isfinite(phase_error):
        raise MeasurementError(f"phase error {phase_error!r} is not finite")
    # The same two sums as sums of squares, which rounding cannot take below zero
    spread = 4.0 * ratio * math.sin(0.5 * phase_error) ** 2
    wanted = (1.0 + ratio) ** 2 - spread
    image = (1.0 - ratio) ** 2 + spread
    if image == 0:
        return math.inf
    if wanted == 0:
        return -math.inf
    return 10.0 * math.log10(wanted / image)


def pair_conversion(time, pin, output_i, output_q, f_rf: float, f_lo: float,
                    t_start: float, t_stop: float) -> Pair:
    """Gain of each channel from the RF pin tone to its IF tone, and the pair's phase error."""
    pin_peak = amplitude(time, pin, f_rf, t_start, t_stop)
    if pin_peak == 0:
        raise MeasurementError(f"no RF tone at {f_rf:.6e} Hz on the pin")
    if_i = if_phasor(time, output_i, f_rf, f_lo, t_start, t_stop)
    if_q = if_phasor(time, output_q, f_rf, f_lo, t_start, t_stop)
    return Pair(
        gain_i_db=decibels(abs(if_i) / pin_peak),
        gain_q_db=decibels(abs(if_q) / pin_peak),
        ratio=abs(if_q) / abs(if_i),
        phase_signed_deg=phase_error_deg(if_i, if_q),
    )


def offset_mv(time, output, t_start: float, t_stop: float) -> float:
    """Magnitude of one channel's mean differential IF."""
    return abs(mean(time, output, t_start, t_stop)) * 1e3


def lo_leak_dbv(time, output, f_lo: float, t_start: float, t_stop: float) -> float:
    leak = amplitude(time, output, f_lo, t_start, t_stop)
    if leak == 0:
        raise MeasurementError("differential IF is exactly zero at the LO frequency")
    return dbv_rms(leak)


def worse_channel(value_i: float, value_q: float) -> tuple[str, float]:
    """The channel with the larger figure, for rows with an upper limit; I on a tie."""
    if not (math.isfinite(value_i) and math.isfinite(value_q)):
        raise MeasurementError(f"channel figures {value_i!r} and {value_q!r} must be finite")
    return ("Q", value_q) if value_q > value_i else ("I", value_i)
