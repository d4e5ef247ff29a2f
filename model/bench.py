#!/usr/bin/env python3
"""The model bench: block runs on transistors give the model its terms at this corner, and the
model's gain is set beside the whole circuit's from the same corner's transient."""

from __future__ import annotations

import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spectrum import (  # noqa: E402
    MeasurementError, amplitude, dbv_rms, decibels, if_frequency, parse_wave, read_text,
)
from model import blocks, sweep  # noqa: E402

MODEL = ROOT / "build" / "model" / "downmixer"
PARAMETERS = "parameters.txt"
SPECTRUM = "twotone.csv"
RESPONSE = "if_response.txt"

# A whole number of samples per LO period, so that the sampled LO's aliases stay off the IF bins
SAMPLE_RATE = 32 * sweep.F_LO
SECOND_TONE = 2.41e9
TWO_TONE_LEVEL = -30
LO_EMF = 2 * sweep.LO_PEAK


def transistor_figures(wave) -> dict[str, float]:
    """Gain, LO leakage and gate drive in the staircase's first window, the conversion bench's set-up."""
    window = sweep.windows()[0]
    output = wave.differential("v(if_p)", "v(if_n)")
    gate = wave.differential("v(xdut.xmixer.xip.gate_p)", "v(xdut.xmixer.xip.gate_n)")
    pin = amplitude(wave.time, wave["v(rf)"], sweep.F_RF, *window)
    tone = amplitude(wave.time, output, if_frequency(sweep.F_RF, sweep.F_LO), *window)
    return {
        "gain_db": decibels(tone / pin),
        "lo_leak_dbv": dbv_rms(amplitude(wave.time, output, sweep.F_LO, *window)),
        "gate_amplitude": amplitude(wave.time, gate, sweep.F_LO, *window),
    }


def parameter_text(corner, transconductance, a3_relative, gate_ratio, switch_current, gain, poles, pair,
                   feedback, common, load_ratio) -> str:
    lines = [
        f"# model parameters at corner {corner}, from transistor block runs",
        f"sample_rate {SAMPLE_RATE:.6e}",
        f"rf_frequency {sweep.F_RF:.6e}",
        f"second_frequency {SECOND_TONE:.6e}",
        f"lo_frequency {sweep.F_LO:.6e}",
        f"rf_level {sweep.LEVELS_DBM[0]}",
        f"two_tone_level {TWO_TONE_LEVEL}",
        f"lo_emf {LO_EMF:.6e}",
        f"pin_ratio {transconductance.pin_ratio:.9e}",
        f"transconductance {transconductance.transconductance:.9e}",
        f"a3_in_phase {a3_relative.real:.9e}",
        f"a3_quadrature {a3_relative.imag:.9e}",
        f"gate_ratio {gate_ratio:.9e}",
        f"switch_current {switch_current:.9e}",
        f"transimpedance {gain:.9e}",
        f"drain_resistance {feedback.drain_resistance:.9e}",
        f"drain_pole {feedback.drain_pole:.9e}",
        f"gate_coupling {feedback.gate_coupling:.9e}",
        f"gate_transconductance {feedback.gate_transconductance:.9e}",
        f"drain_common_mode {common.drain:.9e}",
        f"gate_common_mode {common.gate:.9e}",
        f"switching_load {load_ratio:.9e}",
    ]
    lines += [f"pole {pole:.9e}" for pole in poles]
    lines += [f"table {gate:.6f} {steering:.9e} {incremental:.9e}"
              for gate, steering, incremental in zip(pair.gate, pair.steering, pair.incremental)]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Feedback:
    drain_resistance: float
    drain_pole: float
    gate_coupling: float
    gate_transconductance: float

    @property
    def loop_gain(self) -> float:
        return self.drain_resistance * self.gate_coupling * self.gate_transconductance


def at_intermediate(gain: float, poles) -> float:
    return float(abs(blocks.pole_response([blocks.F_IF], gain, poles)[0]))


def run_model(folder: Path) -> dict[str, float]:
    if not MODEL.exists():
        raise MeasurementError(f"{MODEL} is not built (make model)")
    result = subprocess.run([str(MODEL), PARAMETERS, SPECTRUM], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"the model stopped with status {result.returncode}: {result.stderr.strip()[:200]}")
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"the model printed an unreadable figure: '{line.strip()}'") from None
    needed = ("gain_db", "lo_leak_dbv", "pole1_mhz", "pole2_mhz", "pole3_mhz", "bandwidth_mhz",
              "iip3_lower_dbm", "iip3_upper_dbm", "iip3_dbm")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasurementError(f"the model did not print {', '.join(missing)}")
    return figures


def write_response(folder: Path, response, gain, poles) -> None:
    model = blocks.pole_response(response.frequency, gain, poles)
    with open(folder / RESPONSE, "w") as handle:
        handle.write("frequency_hz transistor_db model_db\n")
        for frequency, transistor, fitted in zip(response.frequency, response.value, model):
            handle.write(f"{frequency:.6e} {decibels(abs(transistor) / response.low_frequency):.4f} "
                         f"{decibels(abs(fitted) / abs(model[0])):.4f}\n")


def measure(folder: Path, corner_header: str, netlist: str) -> list[tuple[str, float]]:
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    levels = blocks.levels(netlist, ("coil", "ip", "mixer", "downmixer"))
    blocks.simulate(folder, "sweep", sweep.deck(corner_header, netlist, levels))
    wave = parse_wave(read_text(folder / sweep.WAVE_NAME), source=str(folder / sweep.WAVE_NAME))
    compression = sweep.measure(wave)
    sweep_figures = sweep.report(compression)
    transistors = transistor_figures(wave)
    gate_ratio = transistors["gate_amplitude"] / LO_EMF

    bias, transconductance = blocks.transconductance(folder, corner_header, netlist)
    switching = blocks.switch_current(folder, corner_header, netlist, bias, transistors["gate_amplitude"])
    response, drain = blocks.load_response(folder, corner_header, netlist, bias, switching,
                                           transistors["gate_amplitude"])
    gain, poles = blocks.fit_poles(response)
    drain_resistance, drain_poles = blocks.fit_poles(drain, count=1)
    # The AC load run gives the shape and the LO's own load, and the run with the LO at the gates
    # the signal's level at the IF
    drain_switching, response_switching = blocks.switching_load(folder, corner_header, netlist, bias,
                                                                 transistors["gate_amplitude"])
    drain_ratio = abs(drain_switching) / at_intermediate(drain_resistance, drain_poles)
    load_ratio = abs(response_switching) / at_intermediate(gain, poles)
    common = blocks.common_mode(folder, corner_header, netlist, bias, transistors["gate_amplitude"])
    pair = blocks.commutation(folder, corner_header, netlist, bias)
    feedback = Feedback(
        drain_resistance=drain_resistance * drain_ratio, drain_pole=drain_poles[0],
        gate_coupling=blocks.gate_coupling(folder, corner_header, netlist),
        gate_transconductance=blocks.gate_transconductance(folder, corner_header, netlist, bias,
                                                           transistors["gate_amplitude"]))

    (folder / PARAMETERS).write_text(parameter_text(
        corner, transconductance, compression.cubic.a3_relative, gate_ratio, switching, gain, poles, pair,
        feedback, common, load_ratio))
    write_response(folder, response, gain, poles)
    model = run_model(folder)

    return sweep_figures + [
        ("pin_ratio_db", decibels(transconductance.pin_ratio)),
        ("transconductance_ms", 1e3 * transconductance.transconductance),
        ("gate_amplitude_mv", 1e3 * transistors["gate_amplitude"]),
        ("switch_current_ma", 1e3 * switching),
        ("transimpedance_ohm", gain),
        ("drain_resistance_ohm", drain_resistance),
        ("drain_switching_db", decibels(drain_ratio)),
        ("load_switching_db", decibels(load_ratio)),
        ("drain_common_mode_db", decibels(common.drain)),
        ("gate_common_mode_db", decibels(common.gate)),
        ("gate_common_mv", 1e3 * common.gate_amplitude),
        ("drain_pole_mhz", feedback.drain_pole / 1e6),
        ("drain_fit_error_db", blocks.fit_error_db(drain, drain_resistance, drain_poles, 10e6, 150e6)),
        ("gate_coupling", feedback.gate_coupling),
        ("gate_transconductance_ms", 1e3 * feedback.gate_transconductance),
        ("gate_loop_gain", feedback.loop_gain),
        ("pole1_mhz", model["pole1_mhz"]),
        ("pole2_mhz", model["pole2_mhz"]),
        ("pole3_mhz", model["pole3_mhz"]),
        ("model_bandwidth_mhz", model["bandwidth_mhz"]),
        ("transistor_bandwidth_mhz", response.bandwidth() / 1e6),
        ("pole_fit_error_db", blocks.fit_error_db(response, gain, poles, 10e6, 150e6)),
        ("model_lo_leak_dbv", model["lo_leak_dbv"]),
        ("transistor_lo_leak_dbv", transistors["lo_leak_dbv"]),
        ("model_gain_db", model["gain_db"]),
        ("transistor_gain_db", transistors["gain_db"]),
        ("gain_error_db", abs(model["gain_db"] - transistors["gain_db"])),
        ("iip3_lower_dbm", model["iip3_lower_dbm"]),
        ("iip3_upper_dbm", model["iip3_upper_dbm"]),
        ("iip3_dbm", model["iip3_dbm"]),
    ]


def main(argv: list[str]) -> int:
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"bench.py: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    if len(argv) != 1:
        print("usage: bench.py (settings come from the SIGNOFF_ variables)", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    for path in (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), folder):
        if not path.exists():
            print(f"bench.py: {path} does not exist", file=sys.stderr)
            return 2

    started = time.monotonic()
    try:
        figures = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except MeasurementError as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"bench.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    print(f"block runs, staircase and model took {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
