"""Block runs on transistors that give the model its terms, at the corner of $SIGNOFF_HEADER.

Each deck wires the mixer's own subcircuit body at its top level, so that the core's pins
(x, gate_p, gate_n, out_p, out_n, vdd_bleed) are nets that sources can reach on the schematic
and on the extracted core alike. No deck names a device inside the core.
"""

from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.spectrum import MeasurementError, dbm_to_emf, parse_wave, phasor, read_text
from model.sweep import F_LO, LEVELS_DBM, LO_PEAK

ROOT = Path(__file__).resolve().parent.parent
MIXER = ROOT / "netlist" / "downmixer.spice"
IP = ROOT / "netlist" / "ip.spice"
COIL = ROOT / "netlist" / "coil.spice"

F_RF = 2.40e9
F_IF = abs(F_RF - F_LO)
LOAD_START = 1e6
LOAD_STOP = 3e9
FIT_STOP = 1e9
FIT_STARTS = (1e8, 3e8, 1e9)
FIT_STEPS = 200

# Differential gate sweep and the step of X's current for the incremental steering
GATE_SPAN = 0.6
GATE_STEP = 0.01
CURRENT_STEP = 50e-6

# LO at the gates for the switch current: settling periods, then the averaged ones
SETTLE_PERIODS = 10
AVERAGE_PERIODS = 10
STEPS_PER_PERIOD = 64

# A live reference draws 4 to 6 mA; a dead one about 0.2 mA
LIVE_CURRENT = 1e-3

# ngspice can print these and still exit 0. A redefined subcircuit is ignored, so the deck would
# simulate whichever copy came first.
FAILURE_MARKS = ("timestep too small", "simulation(s) aborted", "error:", "singular matrix", "no such file",
                 "redefinition")

# Cells that signoff supplies through $SIGNOFF_NETLIST, and the project's levels above them
LISTED_CELLS = ("bias", "core", "buffer")
LEVELS = {"coil": COIL, "ip": IP, "mixer": MIXER, "downmixer": MIXER}

# IF runs with the LO at the gates: settling, then one IF period
IF_SETTLE = 100e-9
IF_STEP = 5e-12
IF_CURRENT = 50e-6
IF_GATE = 5e-3
# RF tone of the conversion runs, the staircase's first level
RF_EMF = dbm_to_emf(LEVELS_DBM[0])

# Next-stage load and terminations, as in the benches
NEXT_STAGE = """rload_p if_p 0 10k
cload_p if_p 0 200f
rload_n if_n 0 10k
cload_n if_n 0 200f
"""
TERMINATIONS = """rlop lo_p 0 50
rlon lo_n 0 50
rload_p if_p 0 10k
cload_p if_p 0 200f
rload_n if_n 0 10k
cload_n if_n 0 200f
"""


def subcircuit_body(text: str, name: str, source: str) -> tuple[list[str], list[str]]:
    """Pins and instance lines of one subcircuit, comments left out."""
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"{source}: no {name} subcircuit")
    lines = [line for line in match.group(2).splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return match.group(1).split(), lines


def mixer_body(path: Path = MIXER, ip_path: Path = IP) -> str:
    """The mixer's instances, with the IP's own instances in place of the IP, its pins as top-level
    nets, vss as ground and trims low."""
    pins, lines = subcircuit_body(read_text(path), "mixer", str(path))
    if pins != ["vdd", "vss", "vdd_bleed", "rf", "lo_p", "lo_n", "if_p", "if_n", "trim0", "trim1"]:
        raise MeasurementError(f"{path}: mixer pins changed to {' '.join(pins)}")
    ip_pins, ip_lines = subcircuit_body(read_text(ip_path), "ip", str(ip_path))
    body, placed = [], False
    for line in lines:
        fields = line.split()
        if fields[-1].lower() != "ip":
            body.append(line)
            continue
        # The IP's inner nets keep their names, so its pins must reach nets of the same names.
        if fields[1:-1] != ip_pins:
            raise MeasurementError(f"{path}: {fields[0]} wires the IP's pins {' '.join(ip_pins)} to {' '.join(fields[1:-1])}")
        body.extend(ip_lines)
        placed = True
    if not placed:
        raise MeasurementError(f"{path}: the mixer has no IP instance")
    text = "\n".join(body)
    for net, replacement in (("vss", "0"), ("trim0", "0"), ("trim1", "0")):
        text = re.sub(rf"(?<=\s){net}(?=\s|$)", replacement, text)
    return text + "\n"


def subcircuits(text: str, source: str) -> dict[str, str]:
    """Each .subckt of a netlist by name, from its .subckt line to its .ends."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        name = match.group(1).lower()
        if name in found:
            raise MeasurementError(f"{source}: .subckt {name} defined twice")
        found[name] = match.group(0)
    return found


def levels(netlist: str, names: tuple[str, ...]) -> str:
    """The project's levels named, for a deck that takes the listed cells from netlist alone."""
    supplied = subcircuits(read_text(netlist), netlist)
    missing = [cell for cell in LISTED_CELLS if cell not in supplied]
    if missing:
        raise MeasurementError(f"{netlist}: no .subckt {', '.join(missing)}")
    parts = []
    for name in names:
        if name in supplied:
            raise MeasurementError(f"{netlist}: defines {name}, a level that the project supplies")
        path = LEVELS[name]
        found = subcircuits(read_text(path), str(path))
        if name not in found:
            raise MeasurementError(f"{path}: no .subckt {name}")
        parts.append(f"* {name}, from {path.relative_to(ROOT)}\n{found[name]}")
    return "\n\n".join(parts) + "\n"


def header(corner_header: str, netlist: str) -> str:
    return f""".include {corner_header}
.include {netlist}
{levels(netlist, ("coil",))}
{mixer_body()}
* The bleed source's supply through a sense source
vbleed vdd vdd_bleed 0
vsupply vdd 0 {{vdd}}
"""


def live_check(name: str) -> str:
    """Control lines that stop a deck whose operating point has a dead reference."""
    return f"""op
let idd = -vsupply#branch
if idd < {LIVE_CURRENT}
  echo "Error: the operating point of the {name} run draws $&idd A, so the bias reference is dead"
  quit 1
end
"""


def transconductance_deck(corner_header: str, netlist: str) -> str:
    """Gm from the RF pin to the pair's drains at the RF, with the switches balanced and the drains
    held at AC ground by 1 F, so that the current at X splits as the switches' impedance sets it."""
    return f"""* Greenband Downmixer block run, transconductance into the pair
{header(corner_header, netlist)}
vrf emf 0 dc 0 ac 1
rrf emf rf 50
vshort_p out_p short_p 0
cshort_p short_p 0 1
vshort_n out_n short_n 0
cshort_n short_n 0 1
{TERMINATIONS}
.control
{live_check("transconductance")}
print v(x) v(out_p) v(out_n) v(gate_p) v(gate_n)
ac lin 1 {F_RF:.6e} {F_RF:.6e}
let pin_re = real(v(rf))
let pin_im = imag(v(rf))
let pair_re = real(vshort_p#branch + vshort_n#branch)
let pair_im = imag(vshort_p#branch + vshort_n#branch)
print pin_re pin_im pair_re pair_im
.endc
.end
"""


def switching_deck(corner_header: str, netlist: str, gate_dc: float, out_dc: float, gate_peak: float) -> str:
    """Switch current with the LO's sine at the gates and the drains held at their bias.

    The LO lifts X above its balanced level, and the transconductor's drain with it, so the
    switches carry more current than at balance (about 9% more at tt). The model's LO leakage
    scales with this current, so it is averaged here over whole LO periods.
    """
    period = 1 / F_LO
    start = SETTLE_PERIODS * period
    stop = (SETTLE_PERIODS + AVERAGE_PERIODS) * period
    drive = f"vdrive drive 0 dc 0 sin(0 {gate_peak:.6f} {F_LO:.6e})\n"
    return f"""* Greenband Downmixer block run, switch current with the LO at the gates
{header(corner_header, netlist)}
rrf rf 0 50
{split_gates(gate_dc, drive)}{drain_holds("held", out_dc)}{TERMINATIONS}
.control
{live_check("switching")}
tran {period / STEPS_PER_PERIOD:.6e} {stop:.6e} 0 {period / STEPS_PER_PERIOD:.6e}
let switching = l.xls.l1#branch - vbleed#branch
meas tran switch_average avg switching from={start:.6e} to={stop:.6e}
print switch_average
.endc
.end
"""


def switch_current(folder: Path, corner_header: str, netlist: str, bias: "Bias", gate_peak: float) -> float:
    log = simulate(folder, "switching", switching_deck(corner_header, netlist, bias.gate, bias.out, gate_peak))
    current = printed(log, ("switch_average",), "switching run")["switch_average"]
    if current <= 0:
        raise MeasurementError(f"switching run: the switches carry {current:.3e} A with the LO running")
    return current


def coupling_deck(corner_header: str, netlist: str) -> str:
    """IF current into the drains with the LO at its pins, for the IF voltage that reaches the gates.

    The gates are AC-coupled, so the drains' IF swing reaches them through the switches'
    gate-drain capacitance, and the switching pair turns that gate voltage into IF current
    against the drain swing. No other block run has IF at both the drains and the gates.
    """
    stop = IF_SETTLE + 1 / F_IF
    return f"""* Greenband Downmixer block run, drain-to-gate coupling at the IF with the LO running
{header(corner_header, netlist)}
rrf rf 0 50
vlo_p lo_emf_p 0 sin(0 {LO_PEAK} {F_LO:.6e})
vlo_n lo_emf_n 0 sin(0 {-LO_PEAK} {F_LO:.6e})
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50
iinject_p 0 out_p dc 0 sin(0 {IF_CURRENT / 2:.6e} {F_IF:.6e})
iinject_n 0 out_n dc 0 sin(0 {-IF_CURRENT / 2:.6e} {F_IF:.6e})
{NEXT_STAGE}
.control
{live_check("coupling")}
tran {IF_STEP:.3e} {stop:.6e} 0 {IF_STEP:.3e}
let gate = v(gate_p) - v(gate_n)
let drain = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata coupling.txt gate drain
.endc
.end
"""


def gate_deck(corner_header: str, netlist: str, gate_dc: float, out_dc: float, gate_peak: float) -> str:
    """Drain current from an IF voltage at the gates, with the LO's sine at the gates and the drains held."""
    stop = IF_SETTLE + 1 / F_IF
    drive = (f"vlo lo 0 dc 0 sin(0 {gate_peak:.6f} {F_LO:.6e})\n"
             f"vintermediate drive lo dc 0 sin(0 {IF_GATE:.6e} {F_IF:.6e})\n")
    return f"""* Greenband Downmixer block run, gate-to-drain IF transconductance with the LO running
{header(corner_header, netlist)}
rrf rf 0 50
{split_gates(gate_dc, drive)}{drain_holds("held", out_dc)}{TERMINATIONS}
.control
{live_check("gate")}
tran {IF_STEP:.3e} {stop:.6e} 0 {IF_STEP:.3e}
let gate = v(gate_p) - v(gate_n)
let difference = vhold_n#branch - vhold_p#branch
set wr_singlescale
set wr_vecnames
wrdata gate.txt gate difference
.endc
.end
"""


def in_phase(ratio: complex, what: str) -> float:
    if ratio.real <= 0 or abs(math.atan2(ratio.imag, ratio.real)) > math.pi / 3:
        raise MeasurementError(f"{what} is {abs(ratio):.3e} at {math.degrees(math.atan2(ratio.imag, ratio.real)):.0f} "
                               f"degrees, not in phase")
    return abs(ratio)


def if_ratio(path: Path, numerator: str, denominator: str, run: str) -> complex:
    """IF phasor of one column over another in the last IF period of a run."""
    wave = parse_wave(read_text(path), source=str(path))
    window = (IF_SETTLE, IF_SETTLE + 1 / F_IF)
    below = phasor(wave.time, wave[denominator], F_IF, *window)
    if abs(below) == 0:
        raise MeasurementError(f"{run} run: no IF in {denominator}")
    ratio = phasor(wave.time, wave[numerator], F_IF, *window) / below
    # both paths are capacitive dividers or transconductances of a fixed sign
    in_phase(ratio, f"{run} run: {numerator} over {denominator}")
    return ratio


def gate_coupling(folder: Path, corner_header: str, netlist: str) -> float:
    simulate(folder, "coupling", coupling_deck(corner_header, netlist))
    return abs(if_ratio(folder / "coupling.txt", "gate", "drain", "coupling"))


def gate_transconductance(folder: Path, corner_header: str, netlist: str, bias: "Bias", gate_peak: float) -> float:
    simulate(folder, "gate", gate_deck(corner_header, netlist, bias.gate, bias.out, gate_peak))
    return abs(if_ratio(folder / "gate.txt", "difference", "gate", "gate"))


def ideal_gates(gate_dc: float, gate_peak: float, gate_common: complex = 0j) -> str:
    """The LO's sine at the gates about their bias, with an RF common mode if one is given."""
    # The common mode source has no dc value, so that the operating point takes its value at t = 0
    # and the run starts without a step.
    phase = math.degrees(math.atan2(gate_common.imag, gate_common.real)) + 90
    return f"""vcommon base 0 dc {gate_dc:.6f}
vgate_common common base sin(0 {abs(gate_common):.6e} {F_RF:.6e} 0 0 {phase:.4f})
vlo lo 0 dc 0 sin(0 {gate_peak:.6f} {F_LO:.6e})
egate_p gate_p common lo 0 0.5
egate_n gate_n common lo 0 -0.5
"""


def split_gates(gate_dc: float, drive: str) -> str:
    """Each gate at its bias plus half of the differential drive, which the given lines set on net drive."""
    return f"""vcommon common 0 dc {gate_dc:.6f}
{drive}egate_p gate_p common drive 0 0.5
egate_n gate_n common drive 0 -0.5
"""


def drain_holds(drains: str, out_dc: float) -> str:
    """Drains held one by one at their bias, or tied to each other and free in common mode."""
    if drains == "held":
        return f"vhold_p out_p 0 dc {out_dc:.6f}\nvhold_n out_n 0 dc {out_dc:.6f}\n"
    if drains == "tied":
        return "vhold_p out_p tie 0\nvhold_n out_n tie 0\n"
    raise ValueError(f"drains must be held or tied, not {drains}")


def conversion_deck(corner_header: str, netlist: str, bias: "Bias", gate_peak: float, drains: str, name: str,
                    gate_common: complex = 0j) -> str:
    """IF current into the drains from a small RF tone at the pin, with the LO's sine at the gates.

    Tied drains keep the differential IF at zero but let the RF common mode that the pair's own
    current raises at the drains act on the switches, as it does in the circuit.
    """
    stop = IF_SETTLE + 1 / F_IF
    return f"""* Greenband Downmixer block run, conversion into {drains} drains
{header(corner_header, netlist)}
vrf emf 0 sin(0 {RF_EMF:.6e} {F_RF:.6e})
rrf emf rf 50
{ideal_gates(bias.gate, gate_peak, gate_common)}{drain_holds(drains, bias.out)}{TERMINATIONS}
.control
{live_check("conversion")}
tran {IF_STEP:.3e} {stop:.6e} 0 {IF_STEP:.3e}
let pin = v(rf)
let current = vhold_n#branch - vhold_p#branch
set wr_singlescale
set wr_vecnames
wrdata {name}.txt pin current
.endc
.end
"""


def gate_common_deck(corner_header: str, netlist: str) -> str:
    """RF common mode at the gates from the pin, with the LO at its pins and the drains tied.

    The RF reaches the AC-coupled gates from X through the switches' gate-source capacitance and
    from the drains through their gate-drain capacitance. Tied drains keep their RF common mode
    and hold the drains' IF, which would otherwise come back to the gates as well. The LO at the
    gates comes out about 9% larger than in the whole circuit with the drains tied, so only the
    RF common mode is taken from this run.
    """
    stop = IF_SETTLE + 1 / F_IF
    return f"""* Greenband Downmixer block run, RF common mode at the AC-coupled gates
{header(corner_header, netlist)}
vrf emf 0 sin(0 {RF_EMF:.6e} {F_RF:.6e})
rrf emf rf 50
vlo_p lo_emf_p 0 sin(0 {LO_PEAK} {F_LO:.6e})
vlo_n lo_emf_n 0 sin(0 {-LO_PEAK} {F_LO:.6e})
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50
{drain_holds("tied", 0)}{NEXT_STAGE}
.control
{live_check("gate common mode")}
tran {IF_STEP:.3e} {stop:.6e} 0 {IF_STEP:.3e}
let pin = v(rf)
let common = (v(gate_p) + v(gate_n)) / 2
set wr_singlescale
set wr_vecnames
wrdata gate_common.txt pin common
.endc
.end
"""


def rf_phasor(path: Path, column: str) -> complex:
    """RF phasor of one column in the last IF period of a run."""
    wave = parse_wave(read_text(path), source=str(path))
    return phasor(wave.time, wave[column], F_RF, IF_SETTLE, IF_SETTLE + 1 / F_IF)


def conversion(folder: Path, corner_header: str, netlist: str, bias: "Bias", gate_peak: float, drains: str,
               name: str, gate_common: complex = 0j) -> complex:
    """IF current per pin voltage, the pin's RF phasor under the current's IF phasor."""
    simulate(folder, name, conversion_deck(corner_header, netlist, bias, gate_peak, drains, name, gate_common))
    path = folder / f"{name}.txt"
    wave = parse_wave(read_text(path), source=str(path))
    window = (IF_SETTLE, IF_SETTLE + 1 / F_IF)
    pin = phasor(wave.time, wave["pin"], F_RF, *window)
    if abs(pin) == 0:
        raise MeasurementError(f"{name} run: no RF at the pin")
    return phasor(wave.time, wave["current"], F_IF, *window) / pin


@dataclass(frozen=True)
class CommonMode:
    drain: float
    gate: float
    gate_amplitude: float


def common_mode(folder: Path, corner_header: str, netlist: str, bias: "Bias", gate_peak: float) -> CommonMode:
    """The pair's conversion with the RF common mode at its drains and then at its gates, each over
    the run before it. Ideal gate drive keeps the LO's amplitude at the whole circuit's in all three."""
    held = conversion(folder, corner_header, netlist, bias, gate_peak, "held", "conversion_held")
    tied = conversion(folder, corner_header, netlist, bias, gate_peak, "tied", "conversion_tied")
    simulate(folder, "gate_common", gate_common_deck(corner_header, netlist))
    gate_common = rf_phasor(folder / "gate_common.txt", "common")
    gates = conversion(folder, corner_header, netlist, bias, gate_peak, "tied", "conversion_gates", gate_common)
    return CommonMode(drain=in_phase(tied / held, "conversion into tied drains over held ones"),
                      gate=in_phase(gates / tied, "conversion with the gates' RF common mode over without"),
                      gate_amplitude=abs(gate_common))


def switching_load_deck(corner_header: str, netlist: str, bias: "Bias", gate_peak: float) -> str:
    """IF current into the drains with the LO's sine at the gates, for the loads as the LO sees them.

    At each crossing both switches conduct and join the drains through X, so the drains' IF
    impedance with the LO running is lower than with the gates held at the LO's peak.
    """
    stop = IF_SETTLE + 1 / F_IF
    return f"""* Greenband Downmixer block run, load and buffer at the IF with the LO at the gates
{header(corner_header, netlist)}
rrf rf 0 50
{ideal_gates(bias.gate, gate_peak)}iinject_p 0 out_p dc 0 sin(0 {IF_CURRENT / 2:.6e} {F_IF:.6e})
iinject_n 0 out_n dc 0 sin(0 {-IF_CURRENT / 2:.6e} {F_IF:.6e})
* the injected current in volts, one volt an ampere
vreference reference 0 dc 0 sin(0 {IF_CURRENT:.6e} {F_IF:.6e})
rreference reference 0 1k
{TERMINATIONS}
.control
{live_check("switching load")}
tran {IF_STEP:.3e} {stop:.6e} 0 {IF_STEP:.3e}
let drain = v(out_p) - v(out_n)
let response = v(if_p) - v(if_n)
let injected = v(reference)
set wr_singlescale
set wr_vecnames
wrdata switching_load.txt drain response injected
.endc
.end
"""


def switching_load(folder: Path, corner_header: str, netlist: str, bias: "Bias",
                   gate_peak: float) -> tuple[complex, complex]:
    """Drain and IF output impedance at the IF with the LO running."""
    simulate(folder, "switching_load", switching_load_deck(corner_header, netlist, bias, gate_peak))
    path = folder / "switching_load.txt"
    return (if_ratio(path, "drain", "injected", "switching load"),
            if_ratio(path, "response", "injected", "switching load"))


def load_deck(corner_header: str, netlist: str, bias: "Bias", switching: float, gate_peak: float) -> str:
    """Loads and buffer, from a differential current at the pair's drains to the IF output.

    The gates are held at the LO's peak, one switch on and one off, so that the switch that is on
    is a cascode on X as it is for most of each LO period. Balanced gates would set the pair's
    sources at a virtual ground and load the drains with the switches' short-channel output
    resistance, 3 dB below the transistors' gain. Each drain gets half the switch current with the
    LO running, which is what the LO's average gives it, or the switch that is on would fall into
    triode.
    """
    half = switching / 2
    return f"""* Greenband Downmixer block run, load and buffer response
{header(corner_header, netlist)}
rrf rf 0 50
vhold_p gate_p 0 dc {bias.gate + gate_peak / 2:.6f}
vhold_n gate_n 0 dc {bias.gate - gate_peak / 2:.6f}
* half the differential current into each drain, in opposite phase
iinject_p 0 out_p dc {half:.6e} ac 0.5
iinject_n 0 out_n dc {-half:.6e} ac 0.5 180
{TERMINATIONS}
.control
{live_check("load")}
print v(out_p) v(out_n)
ac dec 40 {LOAD_START:.6e} {LOAD_STOP:.6e}
let response = v(if_p) - v(if_n)
let response_re = real(response)
let response_im = imag(response)
let drain = v(out_p) - v(out_n)
let drain_re = real(drain)
let drain_im = imag(drain)
set wr_singlescale
set wr_vecnames
wrdata load.txt response_re response_im drain_re drain_im
.endc
.end
"""


def pair_deck(corner_header: str, netlist: str, gate_dc: float, out_dc: float) -> str:
    """DC commutation of the pair: gates forced about their bias, drains held at their bias, and
    X's current stepped by a source at x for the incremental steering."""
    drive = "vdrive drive 0 dc 0\n"
    return f"""* Greenband Downmixer block run, DC commutation of the switching pair
{header(corner_header, netlist)}
rrf rf 0 50
{split_gates(gate_dc, drive)}{drain_holds("held", out_dc)}istep x 0 dc 0
{TERMINATIONS}
.control
dc vdrive {-GATE_SPAN} {GATE_SPAN} {GATE_STEP} istep 0 {CURRENT_STEP} {CURRENT_STEP}
let difference = vhold_n#branch - vhold_p#branch
let gm_current = l.xls.l1#branch
let bleed_current = vbleed#branch
set wr_singlescale
set wr_vecnames
wrdata pair.txt difference gm_current bleed_current
.endc
.end
"""


def simulate(folder: Path, name: str, text: str) -> str:
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    marks = [line.strip() for line in log.splitlines() if any(mark in line.lower() for mark in FAILURE_MARKS)]
    if result.returncode != 0 or marks:
        detail = "; ".join(marks[:3]) or f"exit status {result.returncode}"
        raise MeasurementError(f"ngspice {name} run failed ({detail}), see {folder / (name + '.log')}")
    return log


def read_table(path: Path, columns: tuple[str, ...]) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file, checked for its header, field count and numbers."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != columns:
        found = lines[0].strip()[:80] if lines else "nothing"
        raise MeasurementError(f"{path}: header is '{found}', expected '{' '.join(columns)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: line {number} has {len(values)} fields or a non-finite one")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(columns)}


def printed(log: str, names: tuple[str, ...], source: str) -> dict[str, float]:
    """Values of ngspice 'print' lines, 'name = value'."""
    found = {}
    for line in log.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name in names:
            try:
                found[name] = float(value.split()[0])
            except (ValueError, IndexError):
                raise MeasurementError(f"{source}: unreadable value in '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{source}: no {', '.join(missing)} printed")
    return found


@dataclass(frozen=True)
class Bias:
    x: float
    out: float
    gate: float


@dataclass(frozen=True)
class Transconductance:
    pin_ratio: float
    transconductance: float


def transconductance(folder: Path, corner_header: str, netlist: str) -> tuple[Bias, Transconductance]:
    log = simulate(folder, "transconductance", transconductance_deck(corner_header, netlist))
    names = ("v(x)", "v(out_p)", "v(out_n)", "v(gate_p)", "v(gate_n)")
    values = printed(log, names, "transconductance run")
    bias = Bias(x=values["v(x)"], out=0.5 * (values["v(out_p)"] + values["v(out_n)"]),
                gate=0.5 * (values["v(gate_p)"] + values["v(gate_n)"]))
    ac = printed(log, ("pin_re", "pin_im", "pair_re", "pair_im"), "transconductance run")
    pin = complex(ac["pin_re"], ac["pin_im"])
    pair = complex(ac["pair_re"], ac["pair_im"])
    if abs(pin) == 0:
        raise MeasurementError("transconductance run: no RF at the pin")
    return bias, Transconductance(pin_ratio=abs(pin), transconductance=abs(pair) / abs(pin))


@dataclass(frozen=True)
class Response:
    frequency: np.ndarray
    value: np.ndarray

    @property
    def low_frequency(self) -> float:
        return float(abs(self.value[0]))

    def bandwidth(self) -> float:
        """-3 dB frequency against the lowest frequency, interpolated in log frequency."""
        relative = np.abs(self.value) / self.low_frequency
        below = np.nonzero(relative < 10 ** (-3 / 20))[0]
        if below.size == 0:
            raise MeasurementError(f"the response stays within 3 dB up to {self.frequency[-1]:.3e} Hz")
        index = int(below[0])
        if index == 0:
            raise MeasurementError("the response is 3 dB down at its first frequency")
        level = 20 * np.log10(relative[index - 1:index + 1])
        position = (-3 - level[0]) / (level[1] - level[0])
        logs = np.log10(self.frequency[index - 1:index + 1])
        return float(10 ** (logs[0] + position * (logs[1] - logs[0])))


def load_response(folder: Path, corner_header: str, netlist: str, bias: Bias, switching: float,
                  gate_peak: float) -> tuple[Response, Response]:
    """Responses at the IF output and at the drains to the differential drain current."""
    simulate(folder, "load", load_deck(corner_header, netlist, bias, switching, gate_peak))
    table = read_table(folder / "load.txt", ("frequency", "response_re", "response_im", "drain_re", "drain_im"))
    responses = []
    for name, where in (("response", "IF output"), ("drain", "drains")):
        value = table[f"{name}_re"] + 1j * table[f"{name}_im"]
        if abs(value[0]) == 0:
            raise MeasurementError(f"load run: no response at the {where}")
        responses.append(Response(frequency=table["frequency"], value=value))
    return responses[0], responses[1]


def pole_response(frequency, gain: float, poles) -> np.ndarray:
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    value = np.full(s.shape, gain, dtype=complex)
    for pole in poles:
        value = value / (1 + s / (2 * np.pi * pole))
    return value


def fit_poles(response: Response, count: int = 3) -> tuple[float, list[float]]:
    """Gain and real poles of K / prod(1 + s/p) by Levenberg-Marquardt on the log of the response.

    The fit stops at FIT_STOP. The follower's output is inductive and its load capacitive, so the
    response above that falls faster than real poles can follow, while the IF band, which is what
    the model is for, fits to about 0.1 dB. Starts on a fixed grid and a fixed count of steps.
    """
    inside = response.frequency <= FIT_STOP
    frequency, value = response.frequency[inside], response.value[inside]
    if frequency.size < 2 * (count + 1):
        raise MeasurementError(f"load run: {frequency.size} points below {FIT_STOP:.3e} Hz")

    def residual(x):
        ratio = pole_response(frequency, math.exp(x[0]), np.exp(x[1:])) / value
        error = np.log(ratio)
        return np.concatenate([error.real, error.imag])

    best = None
    for start in FIT_STARTS:
        x = np.log([abs(value[0])] + [start * 2 ** index for index in range(count)])
        damping = 1e-2
        for _ in range(FIT_STEPS):
            error = residual(x)
            jacobian = np.column_stack([(residual(x + step) - error) / 1e-6 for step in 1e-6 * np.eye(count + 1)])
            normal = jacobian.T @ jacobian
            move = np.linalg.solve(normal + damping * np.diag(np.diag(normal)) + 1e-12 * np.eye(count + 1),
                                   -jacobian.T @ error)
            if np.sum(residual(x + move) ** 2) < np.sum(error ** 2):
                x, damping = x + move, damping * 0.3
            else:
                damping *= 10
        cost = float(np.sum(residual(x) ** 2))
        if best is None or cost < best[0]:
            best = (cost, x)
    _, x = best
    return math.exp(x[0]), sorted(float(pole) for pole in np.exp(x[1:]))


def fit_error_db(response: Response, gain: float, poles, low: float, high: float) -> float:
    """Largest magnitude error of the fitted poles between low and high."""
    inside = (response.frequency >= low) & (response.frequency <= high)
    if not np.any(inside):
        raise MeasurementError(f"load run: no point between {low:.3e} and {high:.3e} Hz")
    ratio = np.abs(pole_response(response.frequency[inside], gain, poles) / response.value[inside])
    return float(np.max(np.abs(20 * np.log10(ratio))))


@dataclass(frozen=True)
class Commutation:
    gate: np.ndarray
    steering: np.ndarray
    incremental: np.ndarray


def commutation(folder: Path, corner_header: str, netlist: str, bias: Bias) -> Commutation:
    simulate(folder, "pair", pair_deck(corner_header, netlist, bias.gate, bias.out))
    table = read_table(folder / "pair.txt", ("v-sweep", "difference", "gm_current", "bleed_current"))
    points = int(round(2 * GATE_SPAN / GATE_STEP)) + 1
    if table["v-sweep"].size != 2 * points:
        raise MeasurementError(f"pair run: {table['v-sweep'].size} points, expected {2 * points}")
    gate = table["v-sweep"][:points]
    difference = table["difference"].reshape(2, points)
    total = (table["gm_current"] - table["bleed_current"]).reshape(2, points) + np.array([[0.0], [CURRENT_STEP]])
    if np.any(total[0] <= 0):
        raise MeasurementError("pair run: the switches carry no current at some gate voltage")
    steering = difference[0] / total[0]
    incremental = (difference[1] - difference[0]) / (total[1] - total[0])
    return Commutation(gate=gate, steering=steering, incremental=incremental)
