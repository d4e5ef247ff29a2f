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

| Row | Limit | Worst over tt, ss_cold and ff_hot | Corner | From |
|---|---|---|---|---|
| Whole circuit converts after power-up | at least 12 dB | 16.23 dB | tt only | extracted core |
| Conversion gain, -40 dBm at 2.40 GHz | at least 12 dB | 15.62 dB | ff_hot | extracted core |
| IF droop, 10 to 150 MHz | at most 3 dB | 1.64 dB | ss_cold | extracted core |
| RF S11, 2.40 to 2.4835 GHz | at most -8 dB | -15.27 dB | ff_hot | extracted core |
| LO leakage at the IF output | at most -25 dBV | -41.18 dBV | ff_hot | extracted core |
| IF offset, worst of 30 samples | at most 30 mV | 9.03 mV | tt only | extracted core |
| Supply current | at most 6 mA | 5.21 mA | tt only | extracted core |
| Supply current after a 10 us ramp | at least 1 mA | 4.38 mA | ss_cold | extracted core |
| Two-tone IIP3 | at least -10 dBm | -6.25 dBm | ss_cold | model |
| Model against transistors, gain | at most 1 dB | 0.35 dB | ss_cold | model and extracted core |
| DSB noise figure, estimate (stretch) | at most 12 dB | 7.94 dB | ff_hot | extracted core, .noise with the switches frozen |
| Input 1 dB compression (stretch) | at least -20 dBm | -16.03 dBm | ss_cold | extracted core |
| Gain lost for 3 dB less LO (stretch, the project's own) | at most 1 dB | 1.94 dB, missed | ff_hot | extracted core |

The figures are from `signoff run signoff/downmixer.toml` in a clean clone's `.ci/run` on commit 843ff9b, which ends in SIGNOFF PASS. "Extracted core" means the drawn core (transconductor, bleed source, switching pair and loads) simulated from its extraction, with the bias and buffer from their schematics, because those two cells are not drawn yet. signoff's own table labels every downmixer row "met on the schematic" for that reason, and its run note names bias and buffer as the only cells simulated from SPICE. The datasheet, doc/datasheet.md, gives every row at every corner with its limit, the operating point, the model's terms and the curves, and `make plots` prints its tables from the last sign-off run. The core's own configuration, `signoff run signoff/core.toml`, also ends in SIGNOFF PASS with zero DRC errors, an LVS match, the layout fault caught and conversion gain of 16.23, 15.93 and 15.62 dB at tt, ss_cold and ff_hot.

Every row stated at every corner also holds at the nine crossings of the specification's ranges that the locked corners do not reach, where the lowest gain is 14.44 dB and the lowest intercept -6.59 dBm, both at ss, 1.08 V, -40 C with bcs passives (Crossings document). The supply current is stated at tt, but it reaches 6.38 mA at ff_hot and 8.34 mA at fs, 1.32 V, -40 C with bcs passives, so an integrator should budget 8.4 mA.

![Conversion gain against RF level at the three corners, extracted core with schematic bias and buffer, from the sign-off run's compression sweep](doc/datasheet_compression.png)

### Extracted and schematic figures

The table sets the sign-off run's extracted figures beside a run of the same benches on the schematics of every cell with the leaves' estimated wire loads. `signoff sim --schematic` takes the core from its LVS schematic, which leaves those loads out, so the schematic run used a scratch copy of commit f777d58 (the circuit of aaf9ede) whose core schematic keeps them, with `signoff sim signoff/downmixer.toml conversion if_response s11 quiescent startup noise lo_drive model --corner tt,ss_cold,ff_hot --schematic --samples 0`.

| Figure | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain (dB) | extracted | 16.23 | 15.93 | 15.62 |
| | schematic | 16.49 | 16.20 | 15.66 |
| IF droop (dB) | extracted | 1.33 | 1.64 | 0.95 |
| | schematic | 0.78 | 1.12 | 0.40 |
| S11, worst in band (dB) | extracted | -19.82 | -16.36 | -15.27 |
| | schematic | -19.05 | -16.89 | -14.22 |
| LO leakage (dBV rms) | extracted | -42.70 | -42.72 | -41.18 |
| | schematic | -39.73 | -40.11 | -37.84 |
| Supply current after the ramp (mA) | extracted | 5.12 | 4.38 | 6.23 |
| | schematic | 5.12 | 4.38 | 6.23 |
| Two-tone IIP3, model (dBm) | extracted | -5.59 | -6.25 | -4.47 |
| | schematic | -6.73 | -7.29 | -4.64 |
| Input 1 dB compression (dBm) | extracted | -15.27 | -16.03 | -13.96 |
| | schematic | -15.86 | -16.90 | -14.10 |
| DSB noise figure, estimate (dB) | extracted | 7.03 | 5.01 | 7.94 |
| | schematic | 6.91 | 4.87 | 7.86 |
| Gain lost for 3 dB less LO (dB) | extracted | 1.33 | 0.80 | 1.94 |
| | schematic | 1.30 | 0.75 | 1.93 |

The extraction costs gain, droop, noise and LO drive everywhere, as it should. Three figures come out better than on the schematic by more than 0.2 dB, and each has its cause in capacitance that the extraction adds and the schematic's estimate understates, not in capacitance that it drops.

- LO leakage is 2.6 to 3.3 dB lower. Each extracted load output carries about 171 fF of wiring against the 10 fF that the schematic estimates, which lowers the load impedance at 2.30 GHz.
- The intercept is 0.2 to 1.1 dB higher and P1dB 0.1 to 0.9 dB higher. The drains' headroom under their swing sets the compression at 1.08 V (Design failures, "Intercept short at ff, 1.08 V, 85 C"), and the same output capacitance lowers the LO's swing at the drains.
- S11 is 0.8 dB better at tt and 1.1 dB better at ff_hot, and 0.5 dB worse at ss_cold, because the input's resonance moved down. The switches' per-finger fringe, which the schematic's ng = 150 devices keep only once, adds about 120 fF at X, and the transconductor's gate-drain capacitance carries it to the input.

Each cause was tried on scratch copies outside CI. With the schematic's estimated loads of out_p and out_n raised from 10 to 170 fF, the LO leakage came out at -42.04 and -42.51 dBV and the intercept at -5.19 and -6.13 dBm at tt and ss_cold, close to the extracted figures. With the switches' added fringe capacitors taken out of the extracted netlist, S11 came out at -19.24, -17.83 and -14.27 dB, close to the schematic's. Taking out the wiring at rf and rfb, at gate and src or at x moved S11 by 1.2 dB at most and in no consistent direction.

## Extraction

Magic extracts each finger of the core as a transistor of its own, 469 in all, and a sign-off run on that netlist would take over 100 minutes on 8 cores. `layout/merge_fingers.py` merges the fingers that are in parallel into the kit's multi-finger devices (widths, junction areas and perimeters summed, ng set), and signoff simulates that netlist through its `extracted` key after matching it against the schematic. The merge must not change the circuit, and the kit's model makes that less simple than it looks.

- The kit's wrapper sets the outer gate fringe to cfrw/ng per um of width, so a device of 150 fingers keeps one finger's fringe (0.4 fF a side for the 300 um switch), where the 150 single fingers kept 59.6 fF. The merge reads cfrw from the kit's model card and adds the fringe that it would drop as gate-to-source and gate-to-drain capacitors, cfrw times the width times (1 - 1/ng). The model's fringe does not depend on bias, so this is exact.
- signoff's extraction writes the devices with `pre_layout=0`, which shortens dlq and lov and leaves the gate-to-contact coupling to the extractor. Magic extracts only 10 to 16 fF of it per switch side against about 87 fF that the model then leaves out. The merged devices keep `pre_layout=1`, the kit's pre-layout value. The coupling that Magic did extract is then counted twice, which errs towards less gain. The `extracted_gate_coupling` row of `signoff/pending` records this.

In a device deck at the pair's bias (gate 0.79 V, source 0.36 V, drain 0.81 V, tt), 300 um of switch had 282.0 fF of gate capacitance as the schematic's device, 400.6 fF as 150 single fingers with `pre_layout=1`, and 401.2 fF merged with the added fringe. On the circuit before the gain margin work, the merged netlist without the fix gave 16.58 dB of conversion gain at tt against 14.75 dB on the schematic, about 1.9 dB too much, and 14.63 dB with the fix (`signoff sim signoff/downmixer.toml conversion --corner tt` on commit a8dedc1). `make finger-comparison` runs the conversion bench at tt on Magic's per-finger netlist with `pre_layout=1` on every finger (about 6 minutes) and on the merged netlist. On commit aaf9ede it gave 16.228 dB per finger and 16.227 dB merged.

## Model

`model/downmixer.sv` is a real-number SystemVerilog model of the whole mixer, and `model/testbench.cpp` drives it in Verilator (`make model`). It steps at 32 samples per LO period. The RF pin voltage drives an odd cubic transconductor, the switching pair multiplies the RF current and the switch DC current by its commutation curves, and three first-order IF sections with the load transimpedance give the IF output. The drains' IF swing reaches the AC-coupled switch gates through the switches' gate-drain capacitance, and the pair turns that gate voltage back into IF current against the swing, so the model feeds its signal's drain voltage back through the gates. The testbench prints the model's gain at -40 dBm, its LO leakage, its IF poles and the two-tone IIP3 of both sides.

The model bench, `model/bench.py`, gives the model its terms at its corner. Its decks (`model/blocks.py`) take bias, core and buffer from signoff's netlist alone and add the coil, mixer and downmixer levels from the project, so each cell is defined once, and a redefinition in any ngspice log fails the bench. The core's pins x, gate_p, gate_n, out_p, out_n and vdd_bleed are nets that sources reach on the schematic and on the extracted core alike. The transconductance comes from an AC run at 2.40 GHz with the drains held at AC ground, the commutation curves from a DC sweep of the gates with a step of the current at X, the switch current from a transient with the LO's sine at the gates, the load and buffer response and the drains' own response from an AC run with the gates at the LO's peak, and the third-order coefficient from the whole-circuit compression staircase. Two transients measure the feedback: one with the LO at its pins and an IF current into the drains gives the share of the drains' IF swing at the gates, and one with the LO's sine and a small IF at the gates, the drains held, gives the pair's IF transconductance from its gates. The pair's RF current also raises a common mode at the drains, which both switches turn into IF current at each LO crossing, and the drains' IF impedance with the LO running is lower than with the gates held. Transients with an ideal LO sine at the gates measure both on transistors: the IF current into tied drains against held ones, with and without the gates' own RF common mode, and the drains' and output's IF response to an injected current against the AC load run's. The model's gain is the product of these terms and is set beside the transistors' gain from the staircase's first window, which is the conversion bench's transient.

| Figure | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|
| Two-tone IIP3, worse side (dBm) | -5.59 | -6.25 | -4.47 | model |
| Conversion gain (dB) | 16.52 | 16.28 | 15.66 | model |
| Conversion gain (dB) | 16.23 | 15.93 | 15.62 | transistors, extracted core |
| Model against transistors (dB) | 0.30 | 0.35 | 0.04 | both |
| Loop gain from the drains through the gates | 0.11 | 0.08 | 0.14 | model, from block runs |
| IF current into tied drains, against held drains (dB) | 1.16 | 1.19 | 1.22 | transistors, extracted core |
| LO leakage (dBV rms) | -42.9 | -42.9 | -41.1 | model |
| LO leakage (dBV rms) | -42.7 | -42.7 | -41.2 | transistors, extracted core |

The figures are from the sign-off run above. The same bench with `--schematic` (the core's schematic without its estimated wire loads, `signoff sim signoff/downmixer.toml model --corner C --samples 0 --schematic` on commit b938601) gave errors of 0.05, 0.03 and 0.26 dB at tt, ss_cold and ff_hot, where the model had lain 1.16 to 1.38 dB above the schematic before it took the drains' common mode and the loads with the LO running from block runs (Design failures, "Model gain 1.4 dB above the schematic"). At the nine crossings the model lies within 0.34 dB of the transistors (Crossings document).

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| The start-up device's drain on ngate instead of pgate, so the reference stays dead | `tests/faults/startup_gate.patch` | spec:startup |
| The bias cell's vbp diode with six fingers instead of three, so the switches and loads carry current that the bleed should take and the pair compresses early | `tests/faults/bleed_diode.patch` | spec:iip3, through the model's third-order coefficient |
| One load segment of `layout/core.tcl` wired to the other side | `tests/faults/load_side.patch` | lvs of the core |

In the sign-off run on commit 843ff9b the start-up fault left 0.13 to 0.21 mA after the ramp at the three corners, against at least 1 mA. The bias fault gave an intercept of -10.18 dBm at ss_cold, against at least -10 dBm, so it is caught there by 0.18 dB only. The smaller gate-to-source MIM of the gain margin work lowered the correct circuit's intercept at ss_cold by about 1.3 dB, which brings the faulted circuit close to the row there. The plan's bias fault was the vbp diode with two thirds of its fingers, but that version raised the intercept (Design review, row 30), so the planted slip is the diode with twice its fingers.

## Offset over 300 samples

`make mismatch JOBS=3` ran the quiescent bench over 300 fixed-seed mismatch samples at tt on commit aaf9ede, with the extracted core and schematic bias and buffer, outside CI. The CI figure beside it is the sign-off run's 30 samples, on commit 843ff9b with the same circuit.

| Figure | Samples | Worst | Mean | Sigma |
|---|---|---|---|---|
| IF offset, magnitude (mV) | 300 | 16.81 | 3.86 | 2.98 |
| IF offset, magnitude (mV), sign-off run | 30 | 9.03 | | |
| Supply current (mA) | 300 | 6.00 | 5.20 | 0.30 |

Every sample meets the 30 mV offset row. The nominal circuit has 0.035 mV of offset at tt since the pair was redrawn symmetric (Layout), so the offset is now mismatch alone, and the mean of the magnitudes fell from 4.44 to 3.86 mV against the record on the earlier layout (commit 89680a7). The switch current ranged from 1.29 to 2.17 mA over the samples, and the supply current from 4.40 to 6.00 mA. The supply current row is stated at the nominal circuit, where it is 5.21 mA, and the worst sample draws 6.002 mA, just above its 6 mA. The nominal sits 2.6 sigma below the row, so an integrator who budgets the supply over mismatch at tt should allow about 6.1 mA, and over the specification's ranges 8.4 mA (Results).

## Layout

The core is drawn by `layout/core.tcl` in Magic with the kit's device generators, and `make layout` writes `build/layout/core.gds` and the merged extracted netlist. All device sizes sit in one table at the top of the script, and the wiring follows the table.

![The drawn core, from build/layout/core.gds](doc/layout.png)

The pair is drawn as dummy, A, B, B, A, dummy in one row, each switch split into two halves of 75 fingers, with its replica and the long diode at the row's end. Every half has its gate bar on top. The two gate lines and the two output tracks run the whole length of the pair and swap level in a 4 um gap at its centre, so each net spends half its length on each level and crosses the same drains, and the right half's drain strips mirror the left half's. The LO coupling capacitors and the gate feeds are mirrored about the pair's centre. The transconductor and the bleed source sit in the row below, and node X is a 5 um Metal3 bus between the two rows. The loads are three rsil segments each, interdigitated as p, n, p, n, p, n, and the gate-bias and bias resistors beside them take an odd number of segments no longer than a load's. The 63 um DC block is ten 19.92 um units in parallel, in two columns beside the rows, because the kit's MIM generator stops at 30 um, and the 3 pF LO coupling capacitors are 2 by 2 arrays for the same reason. No MIM lies over active area, and every resistor has `bar 0`. A two-row cross-quad pair would make the core more compact and is not drawn yet.

| Figure | Value | From |
|---|---|---|
| Size | 309.1 um by 138.5 um (42,798 um2) | `signoff run signoff/core.toml` |
| Largest distance from N+ active to a substrate tie | 12.40 um (limit 20 um) | `tie_distance` bench of the same run |
| Worst difference between the two sides of a differential net | 0.96 % (limit 2 %) | `net_balance` bench of the same run |
| DRC (kit deck, recommended rules) and LVS | clean, match | the same run |
| Wiring capacitance that Magic extracts | 1.06 pF | the sum of Magic's capacitors in `build/extracted/core_merged.spice` |
| Capacitance of the simulated netlist, with 0.31 pF of fringe put back | 1.37 pF | signoff's pex figure of the same run |

The nominal circuit's IF offset comes from LO self-mixing through any difference between the two sides of the pair's wiring, and a double-balanced pair would carry the same difference into its LO leakage. `layout/net_balance.py` prints the wiring capacitance of each net of the differential pairs and the cross-couplings that matter for self-mixing, and runs as the `net_balance` bench of `signoff/core.toml`, whose row holds every pair within 2 %. The table gives its figures before and after the pair was redrawn, on the extraction with the fringe put back.

| Net pair or coupling | Before (fF) | After (fF) |
|---|---|---|
| gate_p, gate_n | 88.07, 77.17 (13.20 %) | 98.46, 98.24 (0.23 %) |
| out_p, out_n | 156.95, 161.77 (3.03 %) | 172.41, 170.76 (0.96 %) |
| lo_p, lo_n | 15.49, 15.15 (2.25 %) | 15.11, 15.09 (0.13 %) |
| Gate to its own drain, p and n | 14.59, 8.13 | 17.75, 17.58 |
| Gate to the other drain, gate_p to out_n and gate_n to out_p | 5.61, 0.56 | 4.54, 4.66 |
| Gate to x, p and n | 10.60, 15.60 | 9.10, 9.00 |
| Output to x, p and n | 101.94, 99.64 | 100.39, 100.18 |

The nominal offset at tt fell from 2.21 to 0.035 mV (quiescent bench at tt, `--samples 0` before and the sign-off run after, extracted core). The redrawn gate lines cost about 0.05 dB of gain.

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

The quiescent bench prints the DC levels and branch currents at each corner. The values below are from the sign-off run on commit 843ff9b, extracted core with schematic bias and buffer, beside the plan's headroom and switch-current budget. I_gm is read at the source coil and I_bleed at the core's own bleed supply pin, so the same deck serves the schematic and the extracted netlist.

| Quantity | ss_cold | tt | ff_hot | Budget (ss_cold, tt, ff_hot) |
|---|---|---|---|---|
| Switch gates (V) | 0.92 | 0.79 | 0.65 | 1.05, 0.87, 0.67 |
| X (V) | 0.39 | 0.35 | 0.30 | 0.35, 0.32, 0.25 |
| Load outputs out_p (V) | 0.77 | 0.81 | 0.84 | |
| IF DC (V) | 0.32 | 0.42 | 0.51 | 0.25, 0.40, 0.55 (follower output) |
| Transconductor current (mA) | 3.05 | 3.52 | 4.30 | 3.4 at tt |
| Bleed current (mA) | 1.53 | 1.79 | 2.22 | 1.8 at tt |
| Switch current, both switches (mA) | 1.53 | 1.72 | 2.08 | at least 1.3 everywhere |
| Supply current (mA) | 4.45 | 5.21 | 6.38 | 4.55 at tt |

The supply row is stated at tt only. The constant-gm reference raises its current as rsil falls, so the supply current is 6.38 mA at ff_hot and reaches 8.34 mA at fs, 1.32 V, -40 C with bcs passives. The switch current falls to 1.15 mA at ss, 1.08 V, 85 C with wcs passives and 1.28 mA at fs, 1.08 V, 85 C with wcs passives, under the plan's 1.3 mA. That floor is Gm times 40 mV at tt, and Gm falls with the same reference current there, so the floor falls with it (the Crossings document gives the figures and the compression at both crossings).

## Using it

Required tools are GNU make, ngspice, xschem, Magic, Verilator with a C++ compiler, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off command. The Python packages (numpy, pytest, matplotlib and the klayout module) are listed in `requirements.txt`. Each make target that runs Python installs them first with `python3 -m pip install -r requirements.txt`, and again after that file changes. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Both configurations end in `SIGNOFF PASS` today. `signoff/pending` lists the missed LO-drive stretch row, two checks that the sign-off command does not make as the specification and the kit ask, and the later work that is not built yet.

The main job simulates the whole circuit at the typical corner and prints its figures:

    make tt

It builds the netlists, the layout with its extraction and the model, then runs every bench at tt with its log in `build/tt`. At the end it lists the stretch rows that were missed and prints `signoff/pending`. The verdict of each row is the one that signoff printed, and the configuration says which rows are stretch rows. The target exits with an error when a binding row is missed, when a row that the benches must judge at tt has no verdict, or when a bench prints no figure, and a missed stretch row alone leaves it at exit 0. `make tt JOBS=2` passes `-j 2` to signoff.

The tests build the netlists from the xschem sources, run the pytest cases of the measurement code, run `signoff run` on every configuration in `signoff/` and print the pending list. `.ci/run` installs make, patch, gawk, git, Verilator and g++ with apt where they are missing, then the Python packages, and calls this:

    make check

The offset record runs the quiescent bench over 300 fixed-seed mismatch samples at tt, which is too long for CI, and prints the worst, mean and sigma of the IF offset and of the supply current:

    make mismatch

A shorter draw, for trying the target, is `make mismatch SAMPLES=10`, and `JOBS=N` passes `-j N` to signoff.

The nine crossings of the specification's ranges that the locked corners do not reach run from `crossings/downmixer.toml`, four side by side, and print a table for doc/crossings.md:

    make -j4 crossings

The comparison of the merged extraction with Magic's per-finger netlist runs the conversion bench at tt on both and fails when they differ by more than 0.2 dB:

    make finger-comparison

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
| `signoff/` | the sign-off configurations, their copies of the locked limits, the pending list, and `tt_rows.py`, which reads signoff's row lines for `make tt` |
| `layout/` | the Magic script that draws the core, the finger merge of its extraction, and the tie-distance and net-balance measurements |
| `crossings/` | the configuration of the crossings, run outside CI by `make crossings` |
| `tests/` | pytest cases and the planted faults |
| `doc/` | the datasheet and its plot script, the design review table, the design failures met so far, the crossing record, and the attempts at the gain margin and at rows still missed |
