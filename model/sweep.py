#!/usr/bin/env python3
"""Whole-circuit compression sweep on transistors, one RF staircase in one transient."""

from __future__ import annotations

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.compression import compression_sweep  # noqa: E402
from measure.spectrum import (  # noqa: E402
    MeasurementError, amplitude, check_window, dbm_to_emf, decibels, if_frequency, read_wave,
)

F_LO = 2.30e9
F_RF = 2.40e9
LO_PEAK = 0.2

# Staircase, available power from 50 ohm
LEVELS_DBM = (-40, -30, -25, -20, -18, -16, -14, -12, -10, -8, -6)
FIRST_WINDOW = 200e-9
WINDOW = 10e-9
SETTLE = 5e-9
RAMP = 1e-9
MAX_STEP = 5e-12

DECK_NAME = "sweep.sp"
WAVE_NAME = "sweep.txt"
LOG_NAME = "sweep.log"

# ngspice can print these and still exit 0
FAILURE_MARKS = ("timestep too small", "simulation(s) aborted", "error:", "singular matrix", "no such file")


def windows() -> list[tuple[float, float]]:
    starts = [FIRST_WINDOW + index * (WINDOW + SETTLE) for index in range(len(LEVELS_DBM))]
    return [(start, start + WINDOW) for start in starts]


def envelope() -> str:
    """PWL of the RF EMF: each new level ramps in right after the previous window closes."""
    points = [(0.0, dbm_to_emf(LEVELS_DBM[0]))]
    for (_, stop), level in zip(windows(), LEVELS_DBM[1:]):
        points.append((stop, points[-1][1]))
        points.append((stop + RAMP, dbm_to_emf(level)))
    return " ".join(f"{moment:.6e} {value:.6e}" for moment, value in points)


def deck(header: str, netlist: str, top: Path) -> str:
    t_stop = windows()[-1][1]
    return f"""* Greenband Downmixer compression sweep
.include {header}
.include {netlist}
.include {top}

* Supply, trims at vss
vsupply vdd 0 pwl(0 0 20n {{vdd}})
xdut vdd 0 rf lo_p lo_n if_p if_n 0 0 downmixer

* RF staircase from 50 ohm
venvelope envelope 0 pwl({envelope()})
vcarrier carrier 0 sin(0 1 {F_RF:.6e})
brf rf_emf 0 v = v(envelope) * v(carrier)
rrf rf_emf rf 50

* LO, 400 mV peak differential EMF from 100 ohm
vlo_p lo_emf_p 0 sin(0 {LO_PEAK} {F_LO:.6e})
vlo_n lo_emf_n 0 sin(0 {-LO_PEAK} {F_LO:.6e})
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50

* Next-stage loads
rload_p if_p 0 10k
cload_p if_p 0 200f
rload_n if_n 0 10k
cload_n if_n 0 200f

.option method=gear reltol=1e-4
.tran {MAX_STEP:.3e} {t_stop:.6e} 0 {MAX_STEP:.3e}

.control
save v(rf) v(if_p) v(if_n)
run
set wr_singlescale
set wr_vecnames
wrdata {WAVE_NAME} v(rf) v(if_p) v(if_n)
.endc
.end
"""


def simulate(folder: Path, text: str) -> None:
    (folder / DECK_NAME).write_text(text)
    (folder / WAVE_NAME).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", DECK_NAME], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / LOG_NAME).write_text(log)

    marks = [line.strip() for line in log.splitlines() if any(mark in line.lower() for mark in FAILURE_MARKS)]
    if result.returncode != 0 or marks:
        detail = "; ".join(marks[:3]) or f"exit status {result.returncode}"
        raise MeasurementError(f"ngspice failed ({detail}), see {folder / LOG_NAME}")
    if not (folder / WAVE_NAME).exists():
        raise MeasurementError(f"ngspice wrote no {WAVE_NAME}, see {folder / LOG_NAME}")


def measure(folder: Path):
    wave = read_wave(folder / WAVE_NAME)
    check_window(wave.time, FIRST_WINDOW, windows()[-1][1], source=str(folder / WAVE_NAME))
    output = wave.differential("v(if_p)", "v(if_n)")
    f_if = if_frequency(F_RF, F_LO)
    pins = [amplitude(wave.time, wave["v(rf)"], F_RF, *window) for window in windows()]
    outputs = [amplitude(wave.time, output, f_if, *window) for window in windows()]
    return compression_sweep(LEVELS_DBM, pins, outputs)


def report(sweep, corner: str) -> None:
    print(f"compression sweep at corner {corner}, RF {F_RF / 1e9:.2f} GHz, LO {F_LO / 1e9:.2f} GHz")
    print(f"{'level dBm':>10} {'pin mV':>10} {'IF mV':>10} {'gain dB':>9} {'drop dB':>8}")
    for index, level in enumerate(sweep.levels):
        mark = " fitted" if index < sweep.fitted else ""
        print(f"{level.dbm:10.1f} {level.pin * 1e3:10.3f} {level.output * 1e3:10.3f} "
              f"{decibels(level.gain):9.3f} {sweep.drop_db(level):8.3f}{mark}")

    lowest = sweep.levels[0]
    figures = [
        ("p1db_dbm", sweep.p1db_dbm),
        ("a1_gain_db", decibels(sweep.cubic.a1)),
        ("a3_rel_per_v2", sweep.cubic.a3_relative),
        ("pin_to_emf_db", decibels(lowest.pin / dbm_to_emf(lowest.dbm))),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(argv: list[str]) -> int:
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"sweep.py: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    if len(argv) > 2:
        print("usage: sweep.py [top netlist]", file=sys.stderr)
        return 2
    top = Path(argv[1]).resolve() if len(argv) == 2 else ROOT / "netlist" / "downmixer.spice"
    folder = Path(os.environ["SIGNOFF_DIR"])
    for path in (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), top, folder):
        if not path.exists():
            print(f"sweep.py: {path} does not exist", file=sys.stderr)
            return 2

    started = time.monotonic()
    try:
        simulate(folder, deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], top))
        sweep = measure(folder)
    except MeasurementError as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        return 1
    report(sweep, os.environ.get("SIGNOFF_CORNER", "unnamed"))
    print(f"transient of {windows()[-1][1] * 1e9:.0f} ns took {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
