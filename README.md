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

The drawn core (transconductor, bleed source, switching pair and loads) is simulated from its extraction, and the bias and buffer from their schematics. The sign-off run `signoff run signoff/downmixer.toml` of a clean clone's `.ci/run` ends in SIGNOFF PASS, and every row of the specification holds at tt, ss_cold and ff_hot. The worst corner gives 15.93 dB of conversion gain (at least 12), 0.87 dB of IF droop (at most 3), -12.3 dB of S11 (at most -8), -39.5 dBV of LO leakage (at most -25) and -7.49 dBm of two-tone IIP3 from the model (at least -10), and the model's gain lies within 0.19 dB of the transistors' (at most 1). The supply current is 5.23 mA at tt (at most 6). The project's own stretch row on LO drive is missed at ff_hot.

The datasheet, doc/datasheet.md, gives the full table with the limit beside each figure, the operating point, the model's terms, the curves and the schematic figures beside the extracted ones, and marks each figure as model, schematic or extracted. signoff's own table labels every downmixer row "met on the schematic", because bias and buffer have no layout, and the datasheet takes its marks from the netlists that each bench used instead. `make plots` draws its plots and prints its tables from the last sign-off run.

The core's own configuration, `signoff run signoff/core.toml` in the same `.ci/run`, also ends in SIGNOFF PASS: zero DRC errors, an LVS match, the layout fault caught, and conversion gain of 16.58, 16.26 and 15.93 dB with the extracted core at tt, ss_cold and ff_hot. The crossings of the specification's ranges, the model included, are in the Crossings document, before and after extraction. The offset record over 300 samples is below.

![Conversion gain against RF level at the three corners, extracted core with schematic bias and buffer, from the sign-off run's compression sweep](doc/datasheet_compression.png)

## Model

`model/downmixer.sv` is a real-number SystemVerilog model of the whole mixer, and `model/testbench.cpp` drives it in Verilator (`make model`). It steps at 32 samples per LO period. The RF pin voltage drives an odd cubic transconductor, the switching pair multiplies the RF current and the switch DC current by its commutation curves, and three first-order IF sections with the load transimpedance give the IF output. The testbench prints the model's gain at -40 dBm, its LO leakage, its IF poles and the two-tone IIP3 of both sides.

The model bench, `model/bench.py`, gives the model its terms at its corner. Its decks (`model/blocks.py`) wire the mixer's own subcircuit body at their top level, so the core's pins x, gate_p, gate_n, out_p, out_n and vdd_bleed are nets that sources reach on the schematic and on the extracted core alike. The transconductance comes from an AC run at 2.40 GHz with the drains held at AC ground, the commutation curves from a DC sweep of the gates with a step of the current at X, the switch current from a transient with the LO's sine at the gates, the load and buffer response from an AC run with the gates at the LO's peak, and the third-order coefficient from the whole-circuit compression staircase. The model's gain is the product of these terms and is set beside the transistors' gain from the staircase's first window, which is the conversion bench's transient.

| Figure | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|
| Two-tone IIP3, worse side (dBm) | -6.65 | -7.49 | -4.98 | model |
| Conversion gain (dB) | 16.56 | 16.07 | 15.82 | model |
| Conversion gain (dB) | 16.58 | 16.26 | 15.93 | transistors, extracted core |
| Model against transistors (dB) | 0.02 | 0.19 | 0.10 | both |
| LO leakage (dBV rms) | -41.3 | -41.5 | -39.4 | model |
| LO leakage (dBV rms) | -41.3 | -41.5 | -39.5 | transistors, extracted core |
| IF bandwidth, -3 dB (MHz) | 299 | 318 | 303 | model |
| IF bandwidth of the load and buffer run (MHz) | 343 | 372 | 347 | transistors, extracted core |

The figures are from the sign-off run above, with bias and buffer from their schematics. The three fitted poles come out at one frequency (586, 623 and 595 MHz at the three corners), because the follower gives the buffer a complex pair (Design failures, "Buffer poles came out complex"). They match the transistor response within 0.16 dB from 10 to 150 MHz. The model's LO leakage scales with the switch current, which its bench takes from a block run with the LO's sine at the gates, and lies within 0.11 dB of the transistors'.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| The start-up device's drain on ngate instead of pgate, so the reference stays dead | `tests/faults/startup_gate.patch` | spec:startup |
| The bias cell's vbp diode with six fingers instead of three, so the switches and loads carry current that the bleed should take and the pair compresses early | `tests/faults/bleed_diode.patch` | spec:iip3, through the model's third-order coefficient |
| One load segment of `layout/core.tcl` wired to the other side | `tests/faults/load_side.patch` | lvs of the core |

The plan's bias fault was the vbp diode with two thirds of its fingers. In `signoff run signoff/downmixer.toml --only faults` with the earlier 520 Ohm loads, it left the switches 0.94, 0.90 and 1.10 mA and raised the intercept to -6.75, -7.38 and -6.39 dBm at tt, ss_cold and ff_hot, because the loads then drop less and the drains keep more headroom. No row failed, so the planted slip is the same diode with twice its fingers. On a patched copy with the present loads, `signoff sim` of the model bench gave -9.40, -11.35 and -5.63 dBm, so the iip3 row fails at ss_cold.

## Offset over 300 samples

`make mismatch` ran the quiescent bench over 300 fixed-seed mismatch samples at tt on commit 89680a7, with the 126 um loads, the extracted core and schematic bias and buffer, outside CI. The CI figure beside it is the sign-off run's 30 samples.

| Figure | Samples | Worst | Mean | Sigma |
|---|---|---|---|---|
| IF offset, magnitude (mV) | 300 | 13.39 | 4.44 | 3.10 |
| IF offset, magnitude (mV), sign-off run | 30 | 10.71 | | |
| Supply current (mA) | 300 | 6.04 | 5.21 | 0.30 |

Every sample meets the 30 mV offset row. The nominal circuit alone has 3.39 mV of offset at tt, from LO self-mixing through the unequal wiring capacitance of the drawn pair, so the mean of the magnitudes sits above what mismatch alone would give. The switch current ranged from 1.29 to 2.17 mA over the 300 samples, and the supply current from 4.40 to 6.04 mA. The supply current row is stated at the nominal circuit, where it is 5.23 mA, but one sample of the 300 draws 6.04 mA, above its 6 mA. The nominal sits 2.6 sigma below the row, so an integrator who budgets the supply over mismatch should allow about 6.1 mA.

## Layout

The core is drawn by `layout/core.tcl` in Magic with the kit's device generators, and `make layout` writes `build/layout/core.gds` and the merged extracted netlist. All device sizes sit in one table at the top of the script.

![The drawn core, from build/layout/core.gds](doc/layout.png)

The pair is drawn as dummy, A, B, B, A, dummy in one row, each switch split into two halves of 75 fingers, with its replica and the long diode at the row's end. The transconductor and the bleed source sit in the row below, and node X is a 5 um Metal3 bus between the two rows. The loads are three rsil segments each, interdigitated as p, n, p, n, p, n, and the gate-bias and bias resistors beside them take an odd number of segments no longer than a load's. The 63 um DC block is ten 19.92 um units in parallel, in two columns beside the rows, because the kit's MIM generator stops at 30 um, and the 3 pF LO coupling capacitors are 2 by 2 arrays for the same reason. No MIM lies over active area, and every resistor has `bar 0`. The row of the 300 um pair sets the width, and the area above the transconductor is empty. A two-row cross-quad pair would make the core more compact and is not drawn yet.

| Figure | Value | From |
|---|---|---|
| Size | 307.1 um by 136.2 um (41,813 um2) | `make layout` |
| Largest distance from N+ active to a substrate tie | 10.1 um (limit 20 um) | `tie_distance` bench of `signoff run signoff/core.toml` |
| DRC (kit deck, recommended rules) and LVS | clean, match | `signoff run signoff/core.toml` |
| Wiring capacitance of the extracted core | 1.00 pF | `build/extracted/core_merged.spice` |

Wires that carry DC are drawn at 1 mA per um of width or less (X and src 3.5 mA on 5 um, vdd_bleed and vdd 1.8 mA on 3 um, each load 0.9 mA on 1.5 um), and 0.6 um is kept beside every line wider than 1 um. The 1 mA per um is our own design margin, not a figure read from the kit's documents. The kit's LU.b rule flags only an N+ area with no part within 20 um of a tie, while the specification asks it of every part, so `layout/tie_distance.py` measures the largest distance from any point of N+ active outside NWell to contacted P+ active outside NWell on the built GDS. It runs as the `tie_distance` bench of `signoff/core.toml` and has its own pytest cases. The wide-metal spacing rules of the specification (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) are judged by the kit's deck, which signoff runs with the recommended rules, so the project has no checker of its own for them.

`signoff/core.toml` checks the core alone. Its LVS schematic, `build/lvs/core.spice`, is the three leaves without their estimated wire loads (`cparasitic`, which signoff would take as ideal capacitors), and `signoff/downmixer.toml` and `crossings/downmixer.toml` simulate every row with the extracted core in place of gm, bleed and switch. The layout fault in `tests/faults/load_side.patch` ends the out_p load chain on out_n, and LVS catches it.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| rf | input | RF from a 50 Ohm source, DC blocked on chip |
| lo_p, lo_n | input | 2.30 GHz differential LO, 400 mV peak EMF from 100 Ohm, AC coupled |
| if_p, if_n | output | Differential IF at about 0.42 V DC, for 10 kOhm in parallel with 200 fF per side |
| trim0, trim1 | input | Static bias trim, default both at vss. trim0 raises the transconductor current by about 3% and trim1 by about 6% |

## Operating point

The quiescent bench prints the DC levels and branch currents at each corner. The values below are from the same sign-off run on the extracted core, beside the plan's headroom and switch-current budget. I_gm is read at the source coil and I_bleed at the core's own bleed supply pin, so the same deck serves the schematic and the extracted netlist.

| Quantity | ss_cold | tt | ff_hot | Budget (ss_cold, tt, ff_hot) |
|---|---|---|---|---|
| Switch gates (V) | 0.92 | 0.79 | 0.65 | 1.05, 0.87, 0.67 |
| X (V) | 0.40 | 0.36 | 0.31 | 0.35, 0.32, 0.25 |
| Load outputs out_p (V) | 0.77 | 0.81 | 0.83 | |
| IF DC (V) | 0.32 | 0.42 | 0.50 | 0.25, 0.40, 0.55 (follower output) |
| Transconductor current (mA) | 3.06 | 3.53 | 4.34 | 3.4 at tt |
| Bleed current (mA) | 1.53 | 1.79 | 2.22 | 1.8 at tt |
| Switch current, both switches (mA) | 1.53 | 1.74 | 2.11 | at least 1.3 everywhere |
| Supply current (mA) | 4.46 | 5.23 | 6.41 | 4.55 at tt |

The supply row is stated at tt only. The ff_hot figure of 6.41 mA follows from the constant-gm reference, whose current rises with temperature as rsil does. The switch current falls to 1.17 mA at the crossing of ss, 1.08 V, 85 C with wcs passives, under the plan's 1.3 mA. That floor is Gm times 40 mV at tt, and Gm falls with the same reference current there, so the floor falls with it (the Crossings document gives the reasoning and the model run at that crossing).

## Using it

Required tools are GNU make, ngspice, xschem, Magic, Verilator with a C++ compiler, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off command. The Python packages (numpy, pytest, matplotlib and the klayout module) are listed in `requirements.txt`. Each make target that runs Python installs them first with `python3 -m pip install -r requirements.txt`, and again after that file changes. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Both configurations end in `SIGNOFF PASS` today. `signoff/pending` still lists the missed LO-drive stretch row and one check that the sign-off command does not make as the specification asks.

The main job simulates the whole circuit at the typical corner and prints its figures:

    make tt

It builds the netlists, the layout with its extraction and the model, then runs every bench at tt with its log in `build/tt`. At the end it lists the stretch rows that were missed and prints `signoff/pending`. The verdict of each row is the one that signoff printed, and the configuration says which rows are stretch rows. The target exits with an error when a binding row is missed, when a row that the benches must judge at tt has no verdict, or when a bench prints no figure, and a missed stretch row alone leaves it at exit 0. `make tt JOBS=2` passes `-j 2` to signoff.

The tests build the netlists from the xschem sources, run the pytest cases of the measurement code, run `signoff run` on every configuration in `signoff/` and print the pending list. `.ci/run` installs make, patch, gawk, git, Verilator and g++ with apt where they are missing, then the Python packages, and calls this:

    make check

The offset record runs the quiescent bench over 300 fixed-seed mismatch samples at tt, which is too long for CI, and prints the worst, mean and sigma of the IF offset and of the supply current:

    make mismatch

A shorter draw, for trying the target, is `make mismatch SAMPLES=10`.

The crossings of the specification's ranges that the locked corners do not reach run from `crossings/downmixer.toml`, four side by side, and print a table for doc/crossings.md:

    make -j4 crossings

The bench `operating` prints the currents of the transconductor, bleed and switch devices by their instance names. It carries no row, and its probes exist only in the schematic:

    signoff sim signoff/downmixer.toml operating --corner tt --schematic

## Files

| Path | Contents |
|---|---|
| `cells/` | xschem leaf schematics: bias, gm, bleed, switch, buffer |
| `netlist/` | hand-written SPICE above the leaves: core, downmixer, and the lumped Q = 8 coil |
| `benches/` | ngspice decks, one a bench, and `post.py`, which turns their waveforms into figures |
| `measure/` | tone, two-tone and compression measurement code |
| `model/` | the real-number model and its Verilator testbench, and the model bench with its block runs and compression sweep |
| `signoff/` | the sign-off configuration, its copy of the locked limits, and the pending list |
| `layout/` | the Magic script that draws the core, the finger merge of its extraction, and the tie-distance measurement |
| `crossings/` | the configuration of the crossings, run outside CI by `make crossings` |
| `tests/` | pytest cases and the planted faults |
| `doc/` | the datasheet and its plot script, the design review table, the design failures met so far, the crossing record and the attempts at rows still missed |
