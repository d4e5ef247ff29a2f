# Greenband Downmixer

Greenband Downmixer is a 2.4 GHz receive mixer IP for a ZigBee and Bluetooth low-energy radio in IHP SG13G2. It is a single-balanced active down-converter from the 2.400 to 2.4835 GHz band to a 100 MHz IF, driven by a 2.30 GHz low-side LO, and runs from 1.08 to 1.32 V over -40 to 85 C.

A common-source NMOS with inductive degeneration turns the RF pin voltage into current at node X. A PMOS bleed source feeds about half of that current into X, so the switching pair and its rsil loads carry only 1.7 mA of the transconductor's 3.5 mA. This keeps the LO fundamental at the IF output low and leaves headroom at 1.08 V. The pair biases itself from a replica, and a differential long-channel source follower drives the next stage's 10 kOhm in parallel with 200 fF per side. A beta-multiplier reference with start-up sets every current. Its two trim pins are static levels and every figure below holds at the default code (both low).

```
        vdd ─┬──────────────────┬───────────────────┬─────────────────────────
             │               Rd (rsil) ×2        bleed PMOS (vbp)
 trim0/1 ─ bias ─ vgm ─┐        │ out_p/out_n       │
             │ vbp vbn │     switch pair ◄── lo_p/lo_n (MIM coupled, replica-biased gates)
  rf ─ 6 pF ─ rfb ─ Lg ─ gate ─ gm NMOS ─ x ────────┘
                              │
                          src ─ Ls ─ vss      out_p/out_n ─ R2/C2 ─ follower ─ C3 ─ if_p/if_n
```

## Results

All figures below are from the schematic (transistors with estimated wire loads, no layout), from the run `signoff run signoff/downmixer.toml` made before the core was drawn. The extracted core's figures are in the Layout section below.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| Conversion gain, -40 dBm at 2.40 GHz (dB) | at least 12 | 15.3 | 15.4 | 13.8 | schematic |
| IF droop, 10 to 150 MHz (dB) | at most 3 | 1.24 | 1.39 | 0.89 | schematic |
| S11, worst over the band (dB) | at most -8 | -16.8 | -17.3 | -12.8 | schematic |
| LO leakage at the IF output (dBV rms) | at most -25 | -48.2 | -48.8 | -46.0 | schematic |
| IF offset, worst of 30 mismatch samples (mV) | at most 30 | 11.8 | | | schematic |
| Supply current (mA) | at most 6 | 4.99 | | | schematic |
| Supply current after a 10 us ramp (mA) | at least 1 | 4.90 | 4.22 | 5.95 | schematic |
| DSB noise figure, estimate (dB) | at most 12 (stretch) | 6.8 | 5.3 | 8.2 | schematic |
| Input 1 dB compression (dBm) | at least -20 (stretch) | -16.8 | -16.7 | -14.2 | schematic |
| Two-tone IIP3 from the model (dBm) | at least -10 | not built | | | model, not built |
| Model against transistors (dB) | at most 1 | not built | | | model, not built |

The noise figure is an estimate from .noise with the pair frozen at the LO peak. The output is taken at the pair's drains, the excess noise is scaled by pi squared over 8 for commutation and double-sideband detection, and the buffer's own noise is left out. The compression sweep also fits a third-order coefficient a3/a1 of -86, -89 and -48 per volt squared at the pin (tt, ss_cold, ff_hot), which the model will take for the two-tone run.

![Conversion gain against RF level at the three corners, schematic, from the same sign-off run](doc/compression.png)

## Layout

The core (transconductor, bleed source, switching pair, loads and their capacitors) is drawn by `layout/core.tcl` in Magic with the kit's device generators, and `make layout` writes `build/layout/core.gds`. All device sizes sit in one table at the top of the script.

![The drawn core, from build/layout/core.gds](doc/layout.png)

The pair is drawn as dummy, A, B, B, A, dummy in one row, each switch split into two halves of 15 fingers, with its replica and the long diode at the row's end. The transconductor and the bleed source sit in the row below, and node X is a 5 um Metal3 bus between the two rows. The loads are three rsil segments each, interdigitated as p, n, p, n, p, n, and the gate-bias and bias resistors beside them take an odd number of segments no longer than a load's (three each at today's sizes). The 63 um DC block is ten 19.92 um units in parallel, in two columns beside the rows, because the kit's MIM generator stops at 30 um, and any other capacitor above 30 um is drawn as a square array of equal units. No MIM lies over active area, and every resistor has `bar 0`.

| Figure | Value | From |
|---|---|---|
| Size | 149.6 um by 120.8 um (18,062 um2) | `make layout` |
| Largest distance from N+ active to a substrate tie | 10.1 um (limit 20 um) | `tie_distance` bench |
| DRC (kit deck, recommended rules) and LVS | clean, match | `signoff run signoff/core.toml` |
| Wiring capacitance of the extracted core | 494 fF | the same run |
| Conversion gain, extracted core (tt, ss_cold, ff_hot) | 15.40, 15.54, 13.78 dB | the same run |
| Conversion gain at tt, schematic with wire loads | 15.28 dB | `signoff sim` of the conversion bench with gm, bleed and switch as cells |

Wires that carry DC are drawn at 1 mA per um of width or less (X 3.5 mA on 5 um, vdd_bleed 1.8 mA on 3 um, each load 0.9 mA on 1.2 to 1.5 um, and each finger's Metal2 strip 0.7 um wide outside the device), and 0.6 um is kept beside every line wider than 1 um. The kit's LU.b rule flags only an N+ area with no part within 20 um of a tie, while the specification asks it of every part, so `layout/tie_distance.py` measures the largest distance from any point of N+ active outside NWell to contacted P+ active outside NWell on the built GDS. It runs as the `tie_distance` bench of `signoff/core.toml`, where it also checks that the GDS holds the cell of the extracted netlist, and has its own pytest cases. The wide-metal spacing rules are judged by the kit's deck.

`signoff/core.toml` checks the core alone (DRC, LVS, extraction and the conversion gain with the extracted core at every corner). Its LVS schematic, `build/lvs/core.spice`, is the three leaves without their estimated wire loads (`cparasitic`, which signoff would take as ideal capacitors), and `signoff/downmixer.toml` simulates every row with that extracted core in place of gm, bleed and switch.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| rf | input | RF from a 50 Ohm source, DC blocked on chip |
| lo_p, lo_n | input | 2.30 GHz differential LO, 400 mV peak EMF from 100 Ohm, AC coupled |
| if_p, if_n | output | Differential IF at about 0.38 V DC, for 10 kOhm in parallel with 200 fF per side |
| trim0, trim1 | input | Static bias trim, default both at vss. trim0 raises the transconductor current by about 3% and trim1 by about 6% |

## Operating point

The quiescent bench prints the DC levels and branch currents at each corner. The values below are from the same sign-off run, beside the plan's headroom and switch-current budget.

| Quantity | ss_cold | tt | ff_hot | Budget (ss_cold, tt, ff_hot) |
|---|---|---|---|---|
| Switch gates (V) | 0.97 | 0.88 | 0.76 | 1.05, 0.87, 0.67 |
| X (V) | 0.34 | 0.32 | 0.28 | 0.35, 0.32, 0.25 |
| Load outputs out_p (V) | 0.73 | 0.76 | 0.78 | |
| IF DC (V) | 0.29 | 0.38 | 0.46 | 0.25, 0.40, 0.55 (follower output) |
| Transconductor current (mA) | 3.04 | 3.50 | 4.28 | 3.4 at tt |
| Bleed current (mA) | 1.53 | 1.80 | 2.23 | 1.8 at tt |
| Switch current, both switches (mA) | 1.50 | 1.70 | 2.05 | at least 1.3 everywhere |
| Supply current (mA) | 4.29 | 4.99 | 6.09 | 4.55 at tt |

The supply row is stated at tt only. The ff_hot figure of 6.09 mA follows from the constant-gm reference, whose current rises with temperature as rsil does.

## Using it

Required tools are GNU make, ngspice, xschem, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off command. The Python packages (numpy, pytest, matplotlib and the klayout module) are listed in `requirements.txt`. Each make target that runs Python installs them first with `python3 -m pip install -r requirements.txt`, and again after that file changes. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Today the run ends in `SIGNOFF OPEN`, because the open items in `signoff/pending` (the model and the rows that need it) are still listed there.

The main job simulates the whole circuit at the typical corner and prints its figures:

    make tt

It runs every bench and then names those with a missed or unmeasured row, and exits with an error if there are any. Today that is the model bench, whose two rows are open in `signoff/pending`.

The tests build the netlists from the xschem sources, run the pytest cases of the measurement code, run `signoff run` on every configuration in `signoff/` and print the pending list. `.ci/run` installs make, patch, gawk and git with apt where they are missing, then the Python packages, and calls this:

    make check

The offset record runs the quiescent bench over 300 fixed-seed mismatch samples at tt, which is too long for CI, and prints the worst, mean and sigma of the IF offset and of the supply current:

    make mismatch

A shorter draw, for trying the target, is `make mismatch SAMPLES=10`.

The bench `operating` prints the currents of the transconductor, bleed and switch devices by their instance names. It carries no row, and its probes exist only in the schematic:

    signoff sim signoff/downmixer.toml operating --corner tt --schematic

## Files

| Path | Contents |
|---|---|
| `cells/` | xschem leaf schematics: bias, gm, bleed, switch, buffer |
| `netlist/` | hand-written SPICE above the leaves: core, downmixer, and the lumped Q = 8 coil |
| `benches/` | ngspice decks, one a bench, and `post.py`, which turns their waveforms into figures |
| `measure/` | tone, two-tone and compression measurement code |
| `model/sweep.py` | the transistor compression sweep run by the model bench |
| `signoff/` | the sign-off configuration, its copy of the locked limits, and the pending list |
| `layout/` | the Magic script that draws the core, and the tie-distance measurement |
| `tests/` | pytest cases and the planted faults |
| `doc/` | the design review table and the design failures met so far |
