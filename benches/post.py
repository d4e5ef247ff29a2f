#!/usr/bin/env python3
"""Figures of the transient benches from the wave.txt and params.txt of $SIGNOFF_DIR."""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.lo_drive import drive_gains, drive_loss_db, staircase_windows  # noqa: E402
from measure.quadrature import Pair, lo_leak_dbv, offset_mv, pair_conversion, worse_channel  # noqa: E402
from measure.spectrum import (  # noqa: E402
    MeasurementError, amplitude, check_periods, check_window, dbv_rms, decibels, if_frequency, mean, read_text, read_wave,
)

SINGLE_KEYS = ("bench", "f_lo", "t_start", "t_stop")
STAIRCASE_KEYS = ("t_step", "lo_emf")
LIST_KEYS = ("f_rf", "lo_emf")
RF_TONES = {
    "conversion": 1, "if_response": 2, "quiescent": 0, "lo_drive": 1,
    "iq_conversion": 1, "iq_mismatch": 1, "iq_phase_step": 1, "iq_if_response": 2, "iq_quiescent": 0,
}
STAIRCASES = ("lo_drive",)

# The specification's LO, peak differential EMF
NOMINAL_LO_EMF = 0.4


def read_params(path: Path) -> dict:
    text = read_text(path)

    params: dict = {key: [] for key in LIST_KEYS}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path}: line {number} is not 'key value': '{line.strip()[:60]}'")
        key, value = fields
        if key == "bench":
            if key in params:
                raise MeasurementError(f"{path}: bench given twice")
            params[key] = value
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: line {number}, {key} is not a number: '{value}'") from None
        if not math.isfinite(number_value):
            raise MeasurementError(f"{path}: line {number}, {key} is not finite")
        if key in LIST_KEYS:
            params[key].append(number_value)
        elif key in SINGLE_KEYS + STAIRCASE_KEYS:
            if key in params:
                raise MeasurementError(f"{path}: {key} given twice")
            params[key] = number_value
        else:
            raise MeasurementError(f"{path}: line {number}, unknown key '{key}'")

    missing = [key for key in SINGLE_KEYS if key not in params]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    if params["bench"] not in RF_TONES:
        raise MeasurementError(f"{path}: unknown bench '{params['bench']}' (known: {', '.join(RF_TONES)})")
    tones = RF_TONES[params["bench"]]
    if len(params["f_rf"]) != tones:
        raise MeasurementError(
            f"{path}: bench {params['bench']} needs {tones} f_rf lines, found {len(params['f_rf'])}")
    if params["f_lo"] <= 0 or any(frequency <= 0 for frequency in params["f_rf"]):
        raise MeasurementError(f"{path}: frequencies must be positive")

    staircase = params["bench"] in STAIRCASES
    given = [key for key in STAIRCASE_KEYS if params.get(key)]
    if staircase and len(given) != len(STAIRCASE_KEYS):
        missing = [key for key in STAIRCASE_KEYS if key not in given]
        raise MeasurementError(f"{path}: bench {params['bench']} needs {', '.join(missing)}")
    if not staircase and given:
        raise MeasurementError(f"{path}: bench {params['bench']} takes no {', '.join(given)}")
    return params


def conversion_gain(wave, params, f_rf: float) -> tuple[float, float]:
    """Gain in dB from the RF pin tone to the differential IF tone, and the IF frequency."""
    f_if = if_frequency(f_rf, params["f_lo"])
    window = (params["t_start"], params["t_stop"])
    pin = amplitude(wave.time, wave["v(rf)"], f_rf, *window)
    output = amplitude(wave.time, wave.differential("v(if_p)", "v(if_n)"), f_if, *window)
    if pin == 0:
        raise MeasurementError(f"no RF tone at {f_rf:.6e} Hz on the pin")
    if output == 0:
        raise MeasurementError(f"no IF tone at {abs(f_if):.6e} Hz")
    return decibels(output / pin), abs(f_if)


def conversion(wave, params) -> list[tuple[str, float]]:
    gain, _ = conversion_gain(wave, params, params["f_rf"][0])
    return [("gain_db", gain)]


def if_response(wave, params) -> list[tuple[str, float]]:
    gains = {}
    for f_rf in params["f_rf"]:
        gain, f_if = conversion_gain(wave, params, f_rf)
        gains[round(f_if / 1e6)] = gain
    if sorted(gains) != [10, 150]:
        raise MeasurementError(f"if_response expects IF tones at 10 and 150 MHz, found {sorted(gains)} MHz")
    return [
        ("gain_10_db", gains[10]),
        ("gain_150_db", gains[150]),
        ("droop_db", abs(gains[10] - gains[150])),
    ]


def quiescent(wave, params) -> list[tuple[str, float]]:
    window = (params["t_start"], params["t_stop"])
    output = wave.differential("v(if_p)", "v(if_n)")
    leak = amplitude(wave.time, output, params["f_lo"], *window)
    if leak == 0:
        raise MeasurementError("differential IF is exactly zero at the LO frequency")
    return [
        ("lo_leak_dbv", dbv_rms(leak)),
        ("offset_mv", abs(mean(wave.time, output, *window)) * 1e3),
    ]


def lo_drive(wave, params) -> list[tuple[str, float]]:
    emfs = params["lo_emf"]
    windows = staircase_windows(params["t_start"], params["t_stop"], params["t_step"], len(emfs))
    # The run ends with the last window, so a run that goes on has lost a level line
    slack = 0.01 * (params["t_stop"] - params["t_start"])
    if wave.time[-1] > windows[-1][1] + slack:
        raise MeasurementError(
            f"the run goes on to {wave.time[-1]:.6e} s, past the last of {len(emfs)} windows at {windows[-1][1]:.6e} s")
    output = wave.differential("v(if_p)", "v(if_n)")
    levels = drive_gains(wave.time, wave["v(rf)"], output, params["f_rf"][0], params["f_lo"], emfs, windows)
    figures = [(f"gain_{round(level.emf * 1e3)}_db", level.gain_db) for level in levels]
    return figures + [("lo_loss_db", drive_loss_db(levels, NOMINAL_LO_EMF))]


# I/Q pair

def iq_outputs(wave) -> tuple:
    return wave.differential("v(if_i_p)", "v(if_i_n)"), wave.differential("v(if_q_p)", "v(if_q_n)")


def iq_pair(wave, params, f_rf: float) -> Pair:
    output_i, output_q = iq_outputs(wave)
    pin = wave.differential("v(rf_p)", "v(rf_n)")
    window = (params["t_start"], params["t_stop"])
    return pair_conversion(wave.time, pin, output_i, output_q, f_rf, params["f_lo"], *window)


def bounded_rejection(pair: Pair) -> float:
    """Image rejection, refused where unbounded, as a real simulation never gives that."""
    rejection = pair.image_rejection_db
    if math.isinf(rejection):
        arrangement = "quadrature" if rejection > 0 else "reversed quadrature"
        raise MeasurementError(
            f"image rejection is unbounded: the I and Q IF tones are in exact balance and exact {arrangement}, "
            "which no simulation gives, so check the IF columns")
    return rejection


def iq_quiescent(wave, params) -> list[tuple[str, float]]:
    window = (params["t_start"], params["t_stop"])
    output_i, output_q = iq_outputs(wave)
    leak_i = lo_leak_dbv(wave.time, output_i, params["f_lo"], *window)
    leak_q = lo_leak_dbv(wave.time, output_q, params["f_lo"], *window)
    offset_i = offset_mv(wave.time, output_i, *window)
    offset_q = offset_mv(wave.time, output_q, *window)
    return [
        ("lo_leak_dbv", worse_channel(leak_i, leak_q)[1]),
        ("offset_mv", worse_channel(offset_i, offset_q)[1]),
        ("lo_leak_i_dbv", leak_i),
        ("lo_leak_q_dbv", leak_q),
        ("offset_i_mv", offset_i),
        ("offset_q_mv", offset_q),
    ]


def iq_conversion(wave, params) -> list[tuple[str, float]]:
    pair = iq_pair(wave, params, params["f_rf"][0])
    return [
        ("gain_i_db", pair.gain_i_db),
        ("gain_q_db", pair.gain_q_db),
        ("gain_balance_db", pair.gain_balance_db),
        ("phase_signed_deg", pair.phase_signed_deg),
        ("phase_error_deg", pair.phase_error_deg),
        ("image_rejection_db", bounded_rejection(pair)),
    ] + iq_quiescent(wave, params)


def iq_if_response(wave, params) -> list[tuple[str, float]]:
    pairs = {}
    for f_rf in params["f_rf"]:
        pairs[round(abs(if_frequency(f_rf, params["f_lo"])) / 1e6)] = iq_pair(wave, params, f_rf)
    if sorted(pairs) != [10, 150]:
        raise MeasurementError(f"iq_if_response expects IF tones at 10 and 150 MHz, found {sorted(pairs)} MHz")
    droop_i = abs(pairs[10].gain_i_db - pairs[150].gain_i_db)
    droop_q = abs(pairs[10].gain_q_db - pairs[150].gain_q_db)
    return [
        ("gain_i_10_db", pairs[10].gain_i_db),
        ("gain_i_150_db", pairs[150].gain_i_db),
        ("gain_q_10_db", pairs[10].gain_q_db),
        ("gain_q_150_db", pairs[150].gain_q_db),
        ("droop_i_db", droop_i),
        ("droop_q_db", droop_q),
        ("droop_db", worse_channel(droop_i, droop_q)[1]),
    ]


BENCHES = {
    "conversion": conversion, "if_response": if_response, "quiescent": quiescent, "lo_drive": lo_drive,
    "iq_conversion": iq_conversion, "iq_mismatch": iq_conversion, "iq_phase_step": iq_conversion,
    "iq_if_response": iq_if_response,
    "iq_quiescent": iq_quiescent,
}


def measure(folder: Path) -> list[tuple[str, float]]:
    params = read_params(folder / "params.txt")
    wave = read_wave(folder / "wave.txt")

    # Every tone projected must fit the window whole, the LO included
    window = (params["t_start"], params["t_stop"])
    check_window(wave.time, *window, source=str(folder / "wave.txt"))
    tones = [params["f_lo"]] + params["f_rf"] + [if_frequency(f, params["f_lo"]) for f in params["f_rf"]]
    check_periods(tones, *window)

    figures = BENCHES[params["bench"]](wave, params)
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}")
    return figures


def report(measure_folder, program: str) -> int:
    """Prints the figures that measure_folder takes from $SIGNOFF_DIR, or the reason it could not."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure_folder(Path(folder))
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"{program}: {name} came out as {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


def main() -> int:
    return report(measure, "post.py")


if __name__ == "__main__":
    sys.exit(main())
