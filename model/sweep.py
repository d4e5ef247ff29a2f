"""Whole-circuit compression sweep on transistors, one RF staircase in one transient.

Its first window, -40 dBm after 200 ns, is the conversion bench's transient, so the model bench
takes the transistors' conversion gain and LO leakage from it too.
"""

from __future__ import annotations

import cmath
import math

from measure.compression import compression_sweep
from measure.spectrum import check_window, dbm_to_emf, decibels, if_frequency, phasor

F_LO = 2.30e9
F_RF = 2.40e9
LO_PEAK = 0.2

# Staircase, available power from 50 ohm
LEVELS_DBM = (-40, -30, -25, -20, -18, -16, -14, -12, -10, -8, -6)
# The cubic is fitted up to the first level whose gain has fallen this far. Fitted up to the 1 dB
# point, the fifth order of the upper levels bent the third-order term by up to 0.4 dB of intercept.
FIT_DROP_DB = 0.25
FIRST_WINDOW = 200e-9
WINDOW = 10e-9
SETTLE = 5e-9
RAMP = 1e-9
MAX_STEP = 5e-12

WAVE_NAME = "sweep.txt"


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


def deck(header: str, netlist: str, levels: str) -> str:
    """The staircase deck, with the listed cells from netlist and the levels above them inline."""
    t_stop = windows()[-1][1]
    return f"""* Greenband Downmixer compression sweep
.include {header}
.include {netlist}
{levels}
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
save v(rf) v(if_p) v(if_n) v(xdut.xmixer.xip.gate_p) v(xdut.xmixer.xip.gate_n)
run
set wr_singlescale
set wr_vecnames
wrdata {WAVE_NAME} v(rf) v(if_p) v(if_n) v(xdut.xmixer.xip.gate_p) v(xdut.xmixer.xip.gate_n)
.endc
.end
"""


def measure(wave):
    """Each level's IF phasor against its pin's phase. Under the low-side LO the IF keeps the RF's
    phase, so the phase that the IF loses with level is the transconductor's AM-PM."""
    check_window(wave.time, FIRST_WINDOW, windows()[-1][1], source="compression sweep")
    output = wave.differential("v(if_p)", "v(if_n)")
    f_if = if_frequency(F_RF, F_LO)
    pins = [phasor(wave.time, wave["v(rf)"], F_RF, *window) for window in windows()]
    outputs = [phasor(wave.time, output, f_if, *window) * abs(pin) / pin for pin, window in zip(pins, windows())]
    return compression_sweep(LEVELS_DBM, [abs(pin) for pin in pins], outputs, require_point=False,
                             fit_drop_db=FIT_DROP_DB)


def report(sweep) -> list[tuple[str, float]]:
    """Prints the staircase table and returns its figures."""
    print(f"compression sweep, RF {F_RF / 1e9:.2f} GHz, LO {F_LO / 1e9:.2f} GHz, transistors")
    print(f"{'level dBm':>10} {'pin mV':>10} {'IF mV':>10} {'gain dB':>9} {'drop dB':>8} {'phase deg':>10}")
    reference = sweep.levels[0].gain
    for index, level in enumerate(sweep.levels):
        mark = " fitted" if index < sweep.fitted else ""
        turn = math.degrees(cmath.phase(level.gain / reference))
        print(f"{level.dbm:10.1f} {level.pin * 1e3:10.3f} {abs(level.output) * 1e3:10.3f} "
              f"{decibels(abs(level.gain)):9.3f} {sweep.drop_db(level):8.3f} {turn:10.2f}{mark}")
    lowest = sweep.levels[0]
    figures = [] if sweep.p1db_dbm is None else [("p1db_dbm", sweep.p1db_dbm)]
    if sweep.p1db_dbm is None:
        print(f"the gain never falls by 1 dB up to {sweep.levels[-1].dbm:.1f} dBm, so no p1db_dbm is given")
    return figures + [
        ("a1_gain_db", decibels(abs(sweep.cubic.a1))),
        ("a3_in_phase_per_v2", sweep.cubic.a3_relative.real),
        ("a3_quadrature_per_v2", sweep.cubic.a3_relative.imag),
        ("a3_magnitude_per_v2", abs(sweep.cubic.a3_relative)),
        ("pin_to_emf_db", decibels(lowest.pin / dbm_to_emf(lowest.dbm))),
    ]
