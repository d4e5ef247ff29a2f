# Greenband Downmixer

Greenband Downmixer is a 2.4 GHz receive mixer IP for a ZigBee and Bluetooth low-energy radio in IHP SG13G2. It is a single-balanced active down-converter from the 2.400 to 2.4835 GHz band to a 100 MHz IF, driven by a 2.30 GHz low-side LO, and runs from 1.08 to 1.32 V over -40 to 85 C. A double-balanced I/Q pair that shares its bias, for a quadrature IF, is built on transistors beside it with its core drawn (I/Q pair).

A common-source NMOS with inductive degeneration turns the RF pin voltage into current at node X. A PMOS bleed source feeds about half of that current into X, so the switching pair and its rsil loads carry only 1.7 mA of the transconductor's 3.5 mA. This keeps the LO fundamental at the IF output low and leaves headroom at 1.08 V. The pair biases itself from a replica, and a differential long-channel source follower drives the next stage's 10 kOhm in parallel with 200 fF per side. A beta-multiplier reference with start-up sets every current. Its two trim pins are static levels and every figure below holds at the default code (both low). The whole IP is drawn, bias, core and buffer in one layout of 339.1 um by 251.9 um with a TopMetal2 supply ring, and the gate and source coils sit outside it.

```
        vdd ─┬──────────────────┬───────────────────┬─────────────────────────
             │               Rd (rsil) ×2        bleed PMOS (vbp)
 trim0/1 ─ bias ─ vgm ─┐        │ out_p/out_n       │
             │ vbp vbn │     switch pair ◄── lo_p/lo_n (MIM coupled, replica-biased gates)
  rf ─ 6 pF ─ rfb ─ Lg ─ gate ─ gm NMOS ─ x ────────┘
                              │
                          src ─ Ls ─ vss      out_p/out_n ─ R2 ─ follower ─ C3 ─ if_p/if_n
```

## Results

| Row | Limit | Worst over tt, ss_cold and ff_hot | Corner | From |
|---|---|---|---|---|
| Whole circuit converts after power-up | at least 12 dB | 16.16 dB | tt only | extracted |
| Conversion gain, -40 dBm at 2.40 GHz | at least 12 dB | 15.46 dB | ff_hot | extracted |
| IF droop, 10 to 150 MHz | at most 3 dB | 1.36 dB | ss_cold | extracted |
| RF S11, 2.40 to 2.4835 GHz | at most -8 dB | -15.15 dB | ff_hot | extracted |
| LO leakage at the IF output | at most -25 dBV | -39.06 dBV | ff_hot | extracted |
| IF offset, worst of 30 samples | at most 30 mV | 6.97 mV | tt only | extracted |
| Supply current | at most 6 mA | 5.21 mA | tt only | extracted |
| Supply current after a 10 us ramp | at least 1 mA | 4.40 mA | ss_cold | extracted |
| Two-tone IIP3 | at least -10 dBm | -7.11 dBm | ss_cold | model |
| Model against transistors, gain | at most 1 dB | 0.38 dB | ss_cold | model and extracted |
| DSB noise figure, estimate (stretch) | at most 12 dB | 8.11 dB | ff_hot | extracted, .noise with the switches frozen |
| Input 1 dB compression (stretch) | at least -20 dBm | -17.10 dBm | ss_cold | extracted |
| Gain lost for 3 dB less LO (stretch, the project's own) | at most 1 dB | 2.19 dB, missed | ff_hot | extracted |

The figures are from `signoff run signoff/downmixer.toml` on commit 0de5db9, which ends in SIGNOFF PASS. "Extracted" means every block (bias, core and buffer) simulated from its merged extraction, and the run's note names no cell as simulated from SPICE. The datasheet, doc/datasheet.md, gives every row at every corner with its limit, the operating point, the model's terms and the curves, and `make plots` prints its tables from the last sign-off run. The drawn blocks' own configurations, `signoff run` on `signoff/core.toml`, `signoff/bias.toml`, `signoff/buffer.toml` and `signoff/ip.toml`, each end in SIGNOFF PASS on commit 2c3175b, the same circuit, with zero DRC errors and an LVS match, and `signoff/ip.toml` also checks the IP's LEF. Their rows are conversion gain of 16.16, 15.91 and 15.46 dB at tt, ss_cold and ff_hot with the core extracted, start-up current of 5.12, 4.40 and 6.19 mA with the bias extracted, IF droop of 1.02, 1.36 and 0.64 dB with the buffer extracted, and conversion gain of 16.16, 15.89 and 15.48 dB with the IP extracted as one netlist.

Every row stated at every corner also holds at the nine crossings of the specification's ranges that the locked corners do not reach (`make -j4 crossings` on commit 0de5db9, Crossings document). The lowest gain is 14.24 dB at fs, 1.32 V, -40 C with bcs passives, the lowest intercept -7.75 dBm at ss, 1.08 V, -40 C with bcs passives, the worst droop 1.88 dB at ss, 1.08 V, 85 C with wcs passives, and the worst LO leakage -31.4 dBV at fs, 1.32 V, -40 C with bcs passives. The droop reached 2.86 dB before the drains lost their pole MIM and the buffer's input was redrawn (Design failures, "IF droop close to its row at the hot crossings with wcs passives"). The supply current is stated at tt, but it reaches 6.33 mA at ff_hot and 8.27 mA at fs, 1.32 V, -40 C with bcs passives, so an integrator should budget 8.4 mA.

![Conversion gain against RF level at the three corners, every block extracted, from the sign-off run's compression sweep](doc/datasheet_compression.png)

### Extracted and schematic figures

The table sets the sign-off run's extracted figures beside a run of the same benches on the schematics of every block, `make -j3 schematic` on commit b771d83. That target simulates `schematic/downmixer.toml`, a configuration outside CI whose cells are the xschem leaves with their `cparasitic` wire loads, because `signoff sim --schematic` would take each block from its LVS schematic, which leaves the loads out. Each leaf's load on a net is now the capacitance of that net in the block's merged extraction for every net above 20 fF, with what the IP's assembly adds to vgm, vbp, vbn, out_p and out_n (block-wiring report, Layout), so the switch leaf carries 176 and 177 fF on out_p and out_n and the core's three leaves 294 fF on x. Each load goes to ground, coupling between two nets included. The extracted figures are from the sign-off run on commit 0de5db9, the same circuit. The quiescent bench of commit b771d83 settled 50 ns, and the same bench settling 80 ns (`signoff sim schematic/downmixer.toml quiescent` on commit 59e0fed) gives the same leakage and supply current to two decimals.

| Figure | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain (dB) | extracted | 16.16 | 15.91 | 15.46 |
| | schematic | 15.61 | 15.19 | 14.96 |
| IF droop (dB) | extracted | 1.02 | 1.36 | 0.64 |
| | schematic | 0.56 | 0.96 | 0.17 |
| S11, worst in band (dB) | extracted | -19.69 | -16.39 | -15.15 |
| | schematic | -18.46 | -20.26 | -13.55 |
| LO leakage (dBV rms) | extracted | -40.22 | -40.02 | -39.06 |
| | schematic | -37.37 | -37.70 | -35.66 |
| Supply current, LO running (mA) | extracted | 5.21 | 4.47 | 6.33 |
| | schematic | 5.22 | 4.48 | 6.34 |
| Supply current after the ramp (mA) | extracted | 5.12 | 4.40 | 6.19 |
| | schematic | 5.12 | 4.41 | 6.19 |
| Two-tone IIP3, model (dBm) | extracted | -6.68 | -7.11 | -6.08 |
| | schematic | -5.76 | -6.55 | -4.60 |
| Input 1 dB compression (dBm) | extracted | -15.79 | -17.10 | -14.14 |
| | schematic | -15.40 | -16.49 | -13.68 |
| DSB noise figure, estimate (dB) | extracted | 7.21 | 5.16 | 8.11 |
| | schematic | 6.87 | 5.16 | 7.73 |
| Gain lost for 3 dB less LO (dB) | extracted | 1.56 | 0.95 | 2.19 |
| | schematic | 1.33 | 0.74 | 1.96 |

With the extracted loads on the schematic, the extraction costs droop, intercept, compression and gain with less LO at every corner and noise at tt and ff_hot, and the currents agree within 0.01 mA. Three figures still come out better on the extraction by more than 0.2 dB. Scratch copies of the schematic configuration on commit b771d83, outside CI, show their causes at tt.

- The gain is 0.50 to 0.72 dB higher. Of x's 294 fF, 200 fF couples it to out_p and out_n, and the leaves put that to ground. Kept between x and the outputs, it raised the schematic's gain at tt from 15.61 to 17.15 dB, and the switches' per-finger fringe (the S11 item below) lowered it to 14.77 dB. With both and the buffer's extraction the gain was 16.68, 16.36 and 15.96 dB, 0.45 to 0.52 dB above the extraction, so grounding the couplings costs the schematic more than the fringe that its devices lack.
- LO leakage is 2.3 to 3.4 dB lower. The buffer's merged extraction in place of its schematic lowered the schematic's leakage at tt from -37.37 to -39.22 dBV. The merge restores 23 fF of fringe from each follower's gate to vdd and to its output, which the schematic's 24-finger device keeps only once, and the gate wiring carries 17 fF against the 3 fF estimate, under the 20 fF that the leaves take from the extraction. The switches' fringe lowered it to -38.29 dBV, and with both and the x couplings it was -39.58, -39.74 and -38.04 dBV, within 1.0 dB of the extraction.
- S11 is 1.2 dB better at tt and 1.6 dB better at ff_hot, and 3.9 dB worse at ss_cold. The switches' per-finger fringe, which the schematic's ng = 150 devices keep only once and the merge restores, adds about 120 fF at x and 60 fF from each gate to its drain, and the transconductor's gate-drain capacitance carries it to the input. With that fringe added, the schematic's S11 was -19.72 dB at tt and -14.58 dB at ff_hot, within 0.6 dB of the extraction.

The extracted bias first drew 4% less current than its schematic, which made the supply current and the LO leakage look better. Its reference resistor was one rsil in the schematic and five segments in the layout, and the kit's model adds 9 Ohm at each end of a 0.5 um rsil, so the drawn run had 1704 Ohm against 1632 Ohm in a device run at tt. R1 is now five segments of 22.91 um in both, 1632 Ohm with their ends (Design failures, "Drawn reference resistor 4% high").

## Extraction

Magic extracts each finger as a transistor of its own, 469 in the core, 279 in the bias, 88 in the buffer and 836 in the IP, and a sign-off run on the core's netlist alone would take over 100 minutes on 8 cores. `layout/merge_fingers.py` merges the fingers that are in parallel into the kit's multi-finger devices (widths, junction areas and perimeters summed, ng set) for each block and for the IP, and signoff simulates that netlist through its `extracted` key after matching it against the schematic. The merge must not change the circuit, and the kit's model makes that less simple than it looks.

- The kit's wrapper sets the outer gate fringe to cfrw/ng per um of width, so a device of 150 fingers keeps one finger's fringe (0.4 fF a side for the 300 um switch), where the 150 single fingers kept 59.6 fF. The merge reads cfrw from the kit's model card and adds the fringe that it would drop as gate-to-source and gate-to-drain capacitors, cfrw times the width times (1 - 1/ng). The model's fringe does not depend on bias, so this is exact.
- signoff's extraction writes the devices with `pre_layout=0`, which shortens dlq and lov and leaves the gate-to-contact coupling to the extractor. Magic extracts only 10 to 16 fF of it per switch side against about 87 fF that the model then leaves out. The merged devices keep `pre_layout=1`, the kit's pre-layout value. The coupling that Magic did extract is then counted twice, which errs towards less gain. The `extracted_gate_coupling` row of `signoff/pending` records this.

In a device deck at the pair's bias (gate 0.79 V, source 0.36 V, drain 0.81 V, tt), 300 um of switch had 282.0 fF of gate capacitance as the schematic's device, 400.6 fF as 150 single fingers with `pre_layout=1`, and 401.2 fF merged with the added fringe. On the circuit before the gain margin work, the merged netlist without the fix gave 16.58 dB of conversion gain at tt against 14.75 dB on the schematic, about 1.9 dB too much, and 14.63 dB with the fix (`signoff sim signoff/downmixer.toml conversion --corner tt` on commit a8dedc1). `make finger-comparison` runs the conversion bench at tt on Magic's per-finger netlist with `pre_layout=1` on every finger (about 6 minutes) and on the merged netlist. On commit aaf9ede it gave 16.228 dB per finger and 16.227 dB merged.

## Model

`model/downmixer.sv` is a real-number SystemVerilog model of the whole mixer, and `model/testbench.cpp` drives it in Verilator (`make model`). It steps at 32 samples per LO period. The RF pin voltage drives an odd cubic transconductor whose third-order term has a part in quadrature with the linear one, the switching pair multiplies the RF current and the switch DC current by its commutation curves, and three first-order IF sections with the load transimpedance give the IF output. The drains' IF swing reaches the AC-coupled switch gates through the switches' gate-drain capacitance, and the pair turns that gate voltage back into IF current against the swing, so the model feeds its signal's drain voltage back through the gates. The testbench prints the model's gain at -40 dBm, its LO leakage, its IF poles and the two-tone IIP3 of both sides.

The model bench, `model/bench.py`, gives the model its terms at its corner. Its decks (`model/blocks.py`) take bias, core and buffer from signoff's netlist alone, which in the sign-off run holds their extractions, and add the coil, IP, mixer and downmixer levels from the project, so each cell is defined once, and a redefinition in any ngspice log fails the bench. The decks put the IP's own instances at their top level, so the core's pins x, gate_p, gate_n, out_p, out_n and vdd_bleed are nets that sources reach on the schematic and on the extracted blocks alike. The transconductance comes from an AC run at 2.40 GHz with the drains held at AC ground, the commutation curves from a DC sweep of the gates with a step of the current at X, the switch current from a transient with the LO's sine at the gates, the load and buffer response and the drains' own response from an AC run with the gates at the LO's peak, and the third-order coefficient from the whole-circuit compression staircase. The staircase keeps each level's IF phasor against its pin's phase, because under the low-side LO the IF carries the RF's phase, and the coefficient is fitted as a phasor up to the first level whose gain has fallen by 0.25 dB. Its part in quadrature is the AM-PM of the transconductor, which the gain's magnitude barely shows and a two-tone's products carry in full, and the model applies it through a central difference of the cube, which leads the cube by 90 degrees at every frequency. Two transients measure the feedback: one with the LO at its pins and an IF current into the drains gives the share of the drains' IF swing at the gates, and one with the LO's sine and a small IF at the gates, the drains held, gives the pair's IF transconductance from its gates. The pair's RF current also raises a common mode at the drains, which both switches turn into IF current at each LO crossing, and the drains' IF impedance with the LO running is lower than with the gates held. Transients with an ideal LO sine at the gates measure both on transistors: the IF current into tied drains against held ones, with and without the gates' own RF common mode, and the drains' and output's IF response to an injected current against the AC load run's. The model's gain is the product of these terms and is set beside the transistors' gain from the staircase's first window, which is the conversion bench's transient.

| Figure | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|
| Two-tone IIP3, worse side (dBm) | -6.68 | -7.11 | -6.08 | model |
| Two-tone IIP3, -30 dBm a tone (dBm) | -7.07 | -7.21 | -6.29 | transistors, extracted |
| Two-tone IIP3, -35 dBm a tone (dBm) | -7.25 | -7.42 | -6.39 | transistors, extracted |
| Third-order coefficient, in phase and in quadrature (1/V2) | -60.9, -41.1 | -76.3, -31.9 | -45.1, -42.0 | transistors, extracted |
| Conversion gain (dB) | 16.50 | 16.29 | 15.58 | model |
| Conversion gain (dB) | 16.16 | 15.91 | 15.46 | transistors, extracted |
| Model against transistors (dB) | 0.34 | 0.38 | 0.12 | both |
| Loop gain from the drains through the gates | 0.11 | 0.09 | 0.14 | model, from block runs |
| IF current into tied drains, against held drains (dB) | 1.13 | 1.14 | 1.19 | transistors, extracted |
| LO leakage (dBV rms) | -41.1 | -41.0 | -39.7 | model |
| LO leakage (dBV rms) | -40.2 | -40.0 | -39.1 | transistors, extracted |

The figures are from the sign-off run above, and the transistor two-tones from `make -j4 two-tone` on the same commit (Datasheet, "Two-tone on transistors"). The model's intercept lies 0.10 to 0.57 dB above the transistor two-tone at the three corners and 0.13 to 0.29 dB under it at ss, 1.08 V, -40 C with bcs passives, the crossing with the lowest model intercept. Fitted to the gain's magnitude up to the 1 dB point, it had stood up to 1.63 dB above (Design failures, "Model intercept 1.1 to 1.6 dB above the transistor two-tone"). On the schematics of every block with their wire loads from the extraction (`make -j3 schematic` on commit b771d83) the model's gain lies 0.41, 0.56 and 0.14 dB from the transistors at tt, ss_cold and ff_hot. An earlier run of the same bench with `--schematic` (`signoff sim signoff/downmixer.toml model --corner C --samples 0 --schematic` on commit b938601, the core's schematic without its wire loads) gave 0.05, 0.03 and 0.26 dB, where the model had lain 1.16 to 1.38 dB above the schematic before it took the drains' common mode and the loads with the LO running from block runs (Design failures, "Model gain 1.4 dB above the schematic"). At the nine crossings the model's gain lies within 0.40 dB of the transistors (Crossings document). Since the buffer's input was redrawn, its three real poles follow the peaked response within 0.31 dB at the three corners from 10 to 150 MHz and within 0.65 dB at the hot crossings with wcs passives. The model's LO leakage lies 0.60 to 0.96 dB under the transistors' with every block extracted and within 0.23 dB of them on the schematics. The cause is not traced, and no row depends on the model's leakage.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| The start-up device's drain on ngate instead of pgate, so the reference stays dead | `tests/faults/startup_gate.patch` | spec:startup |
| The bias cell's vbp diode with six fingers instead of three, so the switches and loads carry current that the bleed should take and the pair compresses early | `tests/faults/bleed_diode.patch` | spec:iip3, through the model's third-order coefficient |
| One load segment of `layout/core.tcl` wired to the other side | `tests/faults/load_side.patch` | lvs of the core |
| One trim switch of `layout/bias.tcl` landed on the wrong tap of the reference resistor | `tests/faults/bias_trim_tap.patch` | lvs of the bias |

The I/Q pair's three circuit faults and the layout fault of its drawn core are listed in its own section (I/Q pair, Faults).

The two circuit faults patch `cells/bias.sch` and `layout/bias.tcl` alike and rebuild the bias's merged extraction, so the rows that catch them simulate the slip on the drawn bias. In the sign-off run on commit 0de5db9 the start-up fault left 0.17, 0.13 and 0.21 mA after the ramp at tt, ss_cold and ff_hot, against at least 1 mA. The bias fault gave intercepts of -8.53, -12.76 and -2.07 dBm, so it is caught at ss_cold by 2.76 dB against at least -10 dBm. Before the drains lost their pole MIM and the model took the coefficient's quadrature part it gave -7.20, -10.48 and -2.01 dBm (commit b7a0c35). While the drawn reference resistor ran 4% high, the same fault gave -9.37 dBm there and was missed, because the lower switch current left the loads more headroom (Design failures, "Drawn reference resistor 4% high"). The plan's bias fault was the vbp diode with two thirds of its fingers, but that version raised the intercept (Design review, row 30), so the planted slip is the diode with twice its fingers.

## Offset over 300 samples

`make mismatch JOBS=6` ran the quiescent bench over 300 fixed-seed mismatch samples at tt on commit 9e85cdf (the circuit of commit 0de5db9), with every block extracted, outside CI. The CI figure beside it is the sign-off run's 30 samples on commit 0de5db9. Both ran the quiescent bench of that time, which ramped the supply from 0 V and ran 210 ns. The bench now starts from the operating point (CI time), which moved each of the 30 samples' offsets by -0.017 to +0.034 mV.

| Figure | Samples | Worst | Mean | Sigma |
|---|---|---|---|---|
| IF offset, magnitude (mV) | 300 | 15.79 | 3.83 | 2.95 |
| IF offset, magnitude (mV), sign-off run | 30 | 6.97 | | |
| Supply current (mA) | 300 | 5.94 | 5.21 | 0.28 |

Every sample meets the 30 mV offset row. The nominal circuit has 0.018 mV of offset at tt since the pair was redrawn symmetric (Layout), so the offset is mismatch alone. Against the record before the IF droop change (commit b7a0c35: worst 16.15 mV, mean 3.69 mV, sigma 2.93 mV), the change moved the offset by less than the spread of the draw, as its capacitors and R2 carry no DC current. The switch current ranged from 1.33 to 2.18 mA over the samples, and the supply current from 4.44 to 5.94 mA, so every sample also meets the 6 mA supply row, which is stated at the nominal circuit (5.21 mA). The nominal sits 2.9 sigma below the row, so an integrator who budgets the supply over mismatch at tt should allow 6 mA, and over the specification's ranges 8.4 mA (Results).

## Layout

The whole IP is drawn. `layout/core.tcl`, `layout/bias.tcl` and `layout/buffer.tcl` draw the three blocks in Magic with the kit's device generators and straight wires, and `layout/ip.tcl` places the three built layouts, wires them and rings them with the supplies. The scripts share their drawing procedures in `layout/draw.tcl`. All device sizes of a block sit in one table at the top of its script, and the wiring follows the table. `make layout` writes `build/layout/*.gds` and the merged extraction of each block and of the IP.

![The drawn IP, from build/layout/ip.gds](doc/ip_layout.png)

The core sits at the bottom. The bias lies above its left part, turned by 180 degrees so that its trim pins face the IP's top edge and its outputs face the core, and the buffer lies above the core's right end. A 10 um channel between the core and the two upper blocks carries the nets between blocks. out_p and out_n leave the pair's output tracks at the same level and run to the buffer's inputs on Metal5 with the same turns and lengths within 2.5 um. vgm, vbp and vbn run on Metal4 and drop into the bias through columns that its own wiring leaves free. Two TopMetal2 rings 4 um wide, vdd inside and vss outside, enclose the blocks, each block's supplies reach them through via stacks and TopMetal2 straps, and a vss strap passes under the vdd ring on TopMetal1. Every port leaves the IP at an edge on a lower metal, under the rings. The gate and source coils stay outside the IP, so rfb, gate and src are its pins. They and rf leave together on the left edge beside the transconductor, within 37.9 um, so that both coils can sit beside that edge with short leads, away from the LO pins on the bottom edge and the IF and trim pins on the top. The DC block lies at the core's far end, so rf and rfb cross the core side by side on TopMetal2, 3 um wide and 2 um apart, and pass under the rings on TopMetal1.

| Block | Size | Largest N+ to tie distance | Pairs within | From |
|---|---|---|---|---|
| core | 309.1 um by 138.5 um | 12.40 um | 0.23 % (gate, out, lo) | `signoff run signoff/core.toml` |
| bias | 221.2 um by 72.3 um | 4.77 um | | `signoff run signoff/bias.toml` |
| buffer | 71.0 um by 62.3 um | 6.00 um | 0.00 % (in, gate, if) | `signoff run signoff/buffer.toml` |
| IP | 339.1 um by 251.9 um (85,407 um2) | 12.40 um | 0.38 % (out_p, out_n) | `signoff run signoff/ip.toml` on commit d79eb19 |

The block figures are from each configuration's run on commit 2c3175b, the circuit of the sign-off run above, and the IP's from its run on commit d79eb19, the same blocks with rf and rfb moved to the left edge. The limit of the tie distance is 20 um and that of the pairs 2 %. Each configuration shows zero DRC errors (the kit's deck with the recommended rules) and an LVS match.

**Bias.** The beta multiplier's pair is drawn as dummy, M2, M1, M2, M2, M1, M2, dummy in one row, common-centroid, with every dummy terminal on vss. The PMOS mirrors on pgate are interdigitated as M15, M3, M4, M15, M11, M15, M4, M3, M15, mirrored about M11, and M14 and M18 are interleaved as single fingers. Each replica (M12 and M13 for vbn and vbp, M19 and M20 for the switch gates, M16, M17 and R4 for vgm) sits beside the devices it copies. The reference resistor R1 and the trim segments R2 and R3 are one rsil run, with the trim switches M5 and M6 at its taps. The start-up devices and their capacitor sit at the far end from the reference pair, and neither MIM lies over active area.

**Buffer.** The p half and the n half are exact mirror images about the cell's centre line. From its bottom edge up, R2 runs as seven rsil segments of 10.72 um, then come the follower, a substrate tie row, the vdd and IF buses, the sink, a second tie row and the 28 um C3. The follower's gate has no capacitor of its own, since its gate capacitance sets the second IF pole with R2 (Design failures, "IF droop close to its row at the hot crossings with wcs passives"). vbn joins both sinks and runs down the centre line to the bottom edge, where it meets in_p and in_n. if_p and if_n leave at the top edge.

**IP.** The nets between blocks carry wiring that no block's own extraction sees. The `block_wiring` bench of `signoff/ip.toml` sets each such net in the IP's extraction beside the same net in the blocks' extractions.

| Net | In the IP (fF) | Added by the assembly (fF) |
|---|---|---|
| vgm | 98.02 | 7.48 |
| vbp | 90.64 | 17.15 |
| vbn | 48.05 | 6.67 |
| out_p | 177.21 | 10.23 |
| out_n | 177.89 | 11.23 |
| vdd | 300.92 | 128.34 |
| vss | 1063.35 | 186.92 |

The figures are from the `block_wiring` bench of `signoff run signoff/ip.toml` on commit d79eb19. The IP's configuration holds out_p and out_n within 2 % of each other and meets conv_gain with the IP extracted as one netlist, 16.15, 15.88 and 15.47 dB at tt, ss_cold and ff_hot, 0.01 dB under the layout with rf on the bottom edge and rfb on the right (16.16, 15.89 and 15.48 dB on commit 2c3175b).

The routes to the left edge add wiring at rf and rfb, and none at gate and src. The table sets each net's capacitance in the IP's extraction against the core's own, for the layout before (commit 54cd3d8, whose `layout/ip.tcl` was built and extracted in a scratch folder) and after (commit d79eb19). With the IP extracted as one netlist and no coil leads, S11 at tt moved from -19.63 to -19.53 dB (`signoff sim leads/ip.toml s11 --corner tt --at lead=0` on commit f496cc7, with `-D ip_extracted=PATH` naming the scratch extraction for the layout before).

| Net | In the core (fF) | Added before (fF) | Added now (fF) |
|---|---|---|---|
| rf | 29.08 | 4.45 | 33.47 |
| rfb | 72.27 | 5.61 | 33.46 |
| gate | 12.27 | 2.16 | 2.16 |
| src | 30.07 | 2.45 | 2.45 |

Of the 29 fF more at each of rf and rfb, 17 fF lies between the two lines, across the 6 pF DC block, and most of the rest goes to vss. rfb couples 0.95 and 0.67 fF to out_p and out_n, where it coupled 0.52 and 0.22 fF before, and rf 0.08 fF to each.

![The drawn core, from build/layout/core.gds](doc/layout.png)

The core's pair is drawn as dummy, A, B, B, A, dummy in one row, each switch split into two halves of 75 fingers, with its replica and the long diode at the row's end. Every half has its gate bar on top. The two gate lines and the two output tracks run the whole length of the pair and swap level in a 4 um gap at its centre, so each net spends half its length on each level and crosses the same drains, and the right half's drain strips mirror the left half's. The LO coupling capacitors and the gate feeds are mirrored about the pair's centre. The transconductor and the bleed source sit in the row below, and node X is a 5 um Metal3 bus between the two rows. The loads are three rsil segments each, interdigitated as p, n, p, n, p, n, and the gate-bias and bias resistors beside them take an odd number of segments no longer than a load's. The 63 um DC block is ten 19.92 um units in parallel, in two columns beside the rows, because the kit's MIM generator stops at 30 um, and the 3 pF LO coupling capacitors are 2 by 2 arrays for the same reason. No MIM lies over active area, and every resistor has `bar 0`. A two-row cross-quad pair would make the core more compact and is not drawn yet.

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

The nominal offset at tt fell from 2.21 to 0.035 mV (quiescent bench at tt, `--samples 0` before and the sign-off run after, extracted core). The redrawn gate lines cost about 0.05 dB of gain. Without the pole MIM across the drains, out_p and out_n carry 166.76 and 166.44 fF, 0.20 % apart (`net_balance` bench of `signoff run signoff/core.toml` on commit 2c3175b), and the nominal offset at tt is 0.018 mV.

Wires that carry DC are drawn at 1 mA per um of width or less (X and src 3.5 mA on 5 um, vdd_bleed and vdd 1.8 mA on 3 um, each load 0.9 mA on 1.5 um), and 0.6 um is kept beside every line wider than 1 um. In the IP the supply straps are 2.5 um of TopMetal2, each for at most 2 mA, and the rings 4 um. The 1 mA per um is our own design margin, not a figure read from the kit's documents. The kit's LU.b rule flags only an N+ area with no part within 20 um of a tie, while the specification asks it of every part, so `layout/tie_distance.py` measures the largest distance from any point of N+ active outside NWell to contacted P+ active outside NWell on the built GDS. It runs as the `tie_distance` bench of every drawn block's configuration and has its own pytest cases. The wide-metal spacing rules of the specification (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) are judged by the kit's deck, which signoff runs with the recommended rules, so the project has no checker of its own for them.

Each drawn block has a configuration of kind analog that lists it alone with its layout: `signoff/core.toml`, `signoff/bias.toml`, `signoff/buffer.toml` and `signoff/ip.toml`. Each LVS schematic (`build/lvs/BLOCK.spice`) is the block's leaves without their estimated wire loads (`cparasitic`, which signoff would take as ideal capacitors), and each block is simulated from its merged extraction. A configuration takes the blocks that it does not list from the decks, which include every drawn block's merged extraction, and signoff drops the deck's copy of each block that the configuration lists. `signoff/downmixer.toml` and `crossings/downmixer.toml` list the bias, the core and the buffer, each with its layout, so every row simulates extractions. The layout faults in `tests/faults/load_side.patch` (the out_p load chain ended on out_n) and `tests/faults/bias_trim_tap.patch` (trim1's switch on the wrong tap) are caught by LVS.

## Ports

The IP's pins, in the order of the `ip` subcircuit in `netlist/ip.spice`. Places are measured from the IP's lower-left corner.

| Port | Direction | Function | Metal and place |
|---|---|---|---|
| vdd | supply | 1.2 V nominal, 1.08 to 1.32 V | TopMetal2 ring, inner |
| vss | supply | ground | TopMetal2 ring, outer |
| vdd_bleed | supply | the bleed source's own supply, to be joined to vdd; it carries about 1.8 mA and lets a test chip read the bleed current | Metal4, bottom edge at x = 54.5 um |
| rf | input | RF from a 50 Ohm source, DC blocked on chip by about 6 pF | TopMetal1, left edge at y = 103.5 um |
| rfb | coil | DC-blocked RF, to the gate coil's first terminal (5.64 nH, Q of 8) | TopMetal1, left edge at y = 98.5 um |
| gate | coil | the transconductor's gate, to the gate coil's second terminal | Metal4, left edge at y = 73.1 um |
| src | coil | the transconductor's source, to the source coil (1.16 nH, Q of 8) whose other end is vss | Metal3, left edge at y = 68.1 um |
| lo_p, lo_n | input | 2.30 GHz differential LO, 400 mV peak EMF from 100 Ohm, AC coupled on chip by 3 pF per side | TopMetal1, bottom edge at x = 98.9 and 148.0 um |
| if_p, if_n | output | Differential IF at about 0.42 V DC, for 10 kOhm in parallel with 200 fF per side | Metal4, top edge at x = 252.0 and 318.0 um |
| trim0, trim1 | input | Static bias trim, default both at vss. trim0 raises the transconductor current by about 3% and trim1 by about 6% | Metal3, top edge at x = 207.1 and 242.9 um |

The whole mixer, `downmixer` in `netlist/downmixer.spice`, joins vdd_bleed to vdd and puts the two coils around the IP, so its pins are vdd, vss, rf, lo_p, lo_n, if_p, if_n, trim0 and trim1.

An integrator places the IP from its abstract, `build/lef/ip.lef`, which `make layout` has Magic write from the built layout (`layout/ip_lef.tcl`). Each pin lies on its label's metal at the places above, vdd and vss on the whole of their rings, and everything else in the layout is obstruction, over the layout's 339.09 um by 251.87 um. `signoff/ip.toml` names it under `lef`, so the sign-off run checks its size, its pins and that no metal lies outside a pin or an obstruction. The LEF is a build product and is not committed. The configuration's `coil_pins` bench (`layout/coil_pins.py`) reads the same LEF, prints the edge that rf, rfb, gate and src leave on and their span along it, and fails on a missing pin, an unreadable LEF or pins on different edges. Its row holds the span within 60 um, a quarter of the gate coil's estimated 230 um, so that each coil lead stays near 0.06 nH and 10 fF. The datasheet's Coil leads section gives S11 and gain with a stated lead at each coil, from `make -j2 coil-leads` outside CI. The xschem symbols `symbols/ip.sym` and `symbols/downmixer.sym` carry the pins of the `ip` and `downmixer` subcircuits in the same order, grouped as the table groups them, and each instance calls the subcircuit by name, so the schematic that uses one includes `netlist/ip.spice` or `netlist/downmixer.spice`. `tests/test_symbols.py` netlists a schematic with each symbol and checks the order of the call's nodes against the subcircuit.

## Operating point

The quiescent bench prints the DC levels and branch currents at each corner. The values below are from the sign-off run on commit 0de5db9, every block extracted, beside the plan's headroom and switch-current budget. I_gm is read at the source coil and I_bleed at the bleed source's own supply pin, so the same deck serves the schematic and the extracted netlist.

| Quantity | ss_cold | tt | ff_hot | Budget (ss_cold, tt, ff_hot) |
|---|---|---|---|---|
| Switch gates (V) | 0.92 | 0.79 | 0.65 | 1.05, 0.87, 0.67 |
| X (V) | 0.38 | 0.35 | 0.30 | 0.35, 0.32, 0.25 |
| Load outputs out_p (V) | 0.77 | 0.81 | 0.85 | |
| IF DC (V) | 0.32 | 0.43 | 0.51 | 0.25, 0.40, 0.55 (follower output) |
| Transconductor current (mA) | 3.07 | 3.51 | 4.26 | 3.4 at tt |
| Bleed current (mA) | 1.54 | 1.79 | 2.21 | 1.8 at tt |
| Switch current, both switches (mA) | 1.53 | 1.71 | 2.05 | at least 1.3 everywhere |
| Supply current (mA) | 4.47 | 5.21 | 6.33 | 4.55 at tt |

The supply row is stated at tt only. The constant-gm reference raises its current as rsil falls, so the supply current is 6.33 mA at ff_hot and reaches 8.27 mA at fs, 1.32 V, -40 C with bcs passives. The switch current falls to 1.15 mA at ss, 1.08 V, 85 C with wcs passives and 1.27 mA at fs, 1.08 V, 85 C with wcs passives, under the plan's 1.3 mA. That floor is Gm times 40 mV at tt, and Gm falls with the same reference current there, so the floor falls with it (the Crossings document gives the figures and the compression at both crossings).

## I/Q pair

The double-balanced I/Q pair gives the radio a quadrature IF, so that image rejection can be done after the mixer. It is two double-balanced current-bleeding mixers, I and Q, that share one bias cell and one differential transconductor. Each side of the transconductor is two NMOS halves with a common gate and source, and each half feeds one X node of one channel. Each channel is the single-balanced mixer's signal path made fully differential, with the same Rd, load drop and X level, and two buffers drive the IF outputs. Its core (gm_iq, four bleed_iq and two quads) is drawn by `layout/iq_core.tcl`, and `signoff/iq.toml` simulates the merged extractions of the bias, the I/Q core and the buffers, so every I/Q row below is an extracted figure. `signoff/iq_core.toml` adds the core's DRC, LVS, tie distance and net balance. Its model, IIP3, noise figure and assembled IP are not built yet (`signoff/pending`).

```
                         vdd ─┬──────────────┬────────────────────────────┐
                              │          Rd ×2 (I)   Rd ×2 (Q)       bleed ×4 (vbp)
  rf_p ─ Cdc ─ Lg ─ gate_p ─ gm I+ ─ x_ip ─┐  quad I ◄─ lo_i_p/lo_i_n    │
                           └ gm Q+ ─ x_qp ─┼─ quad Q ◄─ lo_q_p/lo_q_n    │
  rf_n ─ Cdc ─ Lg ─ gate_n ─ gm I- ─ x_in ─┘                             │
                           └ gm Q- ─ x_qn      out_i_p/n ─ buffer I ─ if_i_p/if_i_n
          src_p ─ Ls ─ vss, src_n ─ Ls ─ vss   out_q_p/n ─ buffer Q ─ if_q_p/if_q_n
  bias (shared): vgm to both gate feeds, vbp to four bleeds and two quad replicas, vbn to four follower tails
```

### Ports

The pins of `iq_downmixer` in `netlist/iq_downmixer.spice`, in its order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V, and ground |
| rf_p, rf_n | input | 2.400 to 2.4835 GHz from a 50 Ohm differential source (25 Ohm a side), DC blocked on chip by about 6 pF a side |
| lo_i_p, lo_i_n | input | 2.30 GHz differential LO of the I channel, 400 mV peak EMF from 100 Ohm, AC coupled by 3 pF a side |
| lo_q_p, lo_q_n | input | the same for the Q channel, lagging the I LO by 90 degrees |
| if_i_p, if_i_n | output | I channel's differential IF at about 0.43 V DC, for 10 kOhm in parallel with 200 fF a side |
| if_q_p, if_q_n | output | Q channel's differential IF, the same load; the wanted Q IF leads the I IF by 90 degrees |
| trim0, trim1 | input | static bias trim shared by both channels, default both at vss |

The gate and source coils (Lg 6.18 nH and Ls 0.45 nH a side, Q of 8) sit outside the core, as for the single-balanced mixer. In the drawn core each side's rf, rfb, gate and src lie in that side's column, and the I/Q IP step brings them to one edge. `iq_core` brings out each bleed's and each quad's load supply (joined to vdd above it, so the quiescent bench reads every branch current) and the x and quad gate nodes for block runs. The `iq_mixer` level between them also brings out the source coils' ground ends, where the bench reads each side's current.

### Budget and block runs

At the match a transconductor delivers Gm = w_T/(w Rin), whatever share of Rin its coils' loss takes. Each side of the pair sees half the single-balanced source, so at the same current and gate-to-source capacitance each side's Gm doubles, and each half, which carries half of it into its X node, keeps the single-balanced Gm per X node. The coils' loss only sets how small Ls may be, because w_T Ls must make up the rest of the 25 Ohm. The plan had budgeted 1 to 1.6 dB less Gm and an Rd of about 520 Ohm to win it back. The block run `signoff sim signoff/iq.toml iq_gm` holds the I channel's X nodes at AC ground and gives the channel's Gm (its differential X current over the differential pin voltage), which compares directly with the single-balanced mixer's 36.6 mS from the pin at tt (Crossings document, "Switch current at ss, 1.08 V, 85 C, wcs"). Rd therefore stays at 440 Ohm, and the bleed takes 51% of each half's current, so that each load carries the single-balanced load drop.

| Term | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|
| Gm of a channel at 2.40 GHz (mS) | 37.3 | 35.1 | 34.4 | iq_gm block run |
| Input a side at 2.44 GHz (Ohm) | 24.4 - j0.9 | 23.8 + j7.3 | 24.3 - j10.4 | iq_gm block run |
| Reactance a side at 2.40 and 2.48 GHz (Ohm) | -4.1, +2.4 | +4.2, +10.4 | -13.8, -7.1 | iq_gm block run |
| Transconductor current a side (mA) | 3.50 | 3.03 | 4.26 | iq_quiescent |
| Bleed a node (mA) | 0.897 | 0.769 | 1.104 | iq_quiescent |
| I_sw a node, half the side less its bleed (mA) | 0.851 | 0.748 | 1.028 | iq_quiescent |
| Both loads of a quad (mA) | 1.701 | 1.496 | 2.056 | iq_quiescent |

The block runs are `signoff sim signoff/iq.toml iq_gm --corner C` on commit c26c6b9, on the schematic leaves with the 152 um switches, which the sign-off run does not execute because no row uses that bench. The quiescent figures are from the sign-off run below, on the extracted core. Each side carries 3.50 mA at tt although its 48 um is 24/25 of the single-balanced transconductor's width on the same vgm, because its 0.45 nH source coil drops less DC than the 1.16 nH one that the bias replica copies. Ls of 0.45 nH and Lg of 6.18 nH centre each side's resonance at 2.44 GHz at tt, so the -8 dB row's 21.7 Ohm of reactance a side keeps 8 Ohm to spare at ff_hot. I_sw a node reads half the side's current less that node's bleed. Each quad's two loads together carry both of its X nodes' switch current, 1.701 mA at tt against 2 x 0.851 mA, which checks that split.

### Phase budget

A transconductor half's DC mismatch moves its X node's switch current I_sw by about twice its share, because the bleed takes about half of the half's current. The X node divides its RF current between the switches' conductance and its own capacitance, so I_sw turns into I/Q phase, and capacitance that drawing adds at X makes each percent of I_sw worth more phase (Design review, row 59). The phase-step block run (`benches/iq_phase_step.sp`) adds a capacitance at every X node and draws 8.66 uA, 1% of I_sw at tt, from both Q X nodes in either direction, and `make iq-phase-budget` prints the phase per percent at the three corners.

| Degrees per 1% of I_sw, schematic leaves, tt | +0 fF | +30 fF | +60 fF | +100 fF |
|---|---|---|---|---|
| Switches of 152 um, as first built | 0.148 | 0.174 | 0.199 | 0.229 |
| Switches of 56 um | 0.070 | 0.092 | 0.115 | 0.146 |
| Switches of 56 um, ss_cold | 0.091 | 0.120 | 0.150 | 0.189 |
| Switches of 56 um, ff_hot | 0.043 | 0.059 | 0.075 | 0.097 |

The 56 um rows are `make iq-phase-budget` on commit 0e7252d, with the leaves' wire loads of that commit, and the 152 um row the same bench with the former quad in a scratch copy of the configuration. At 0.43 mA a switch the switches' conductance barely falls with width while their capacitance does, so the budget was closed by narrowing the quad's switches from 152 to 56 um (28 fingers of 2 um, 14 in each half of the cross-quad) and the replica's copy from 60 to 22 um, which keeps the copy's density ratio to the switches. Scratch runs at 104, 76 and 40 um are in Design failures, "I/Q phase error would have missed its row once drawn". The budget allows 0.25 degree of systematic phase on the nominal extraction at every corner and 1.6 degrees worst of 300 samples from mismatch. On the extraction the systematic phase is at most 0.033 degree at the three corners, the worst of 30 samples 1.02 degrees and the worst of 300 samples 1.27 degrees. The aim of 40 dB image rejection worst of 300 samples is missed by 0.9 dB (39.1 dB).

### Layout

`layout/iq_core.tcl` draws the core as one cell of 286.7 um by 288.8 um with the procedures of `layout/draw.tcl`. The I channel lies above the transconductor rows and the Q channel below them, drawn by one procedure mirrored about the horizontal centre line, and the p side lies left of the vertical centre line and the n side right of it.

![The drawn I/Q core, I channel above and Q below, p side left and n side right](doc/iq_core_layout.png)

| Part | How it is drawn |
|---|---|
| Transconductor | each side one row D I Q Q I D, common gate and source, each half two units of 6 fingers |
| Quads | each directly over its own halves; each switch two halves of 14 fingers, and the halves that feed one output on a diagonal, so each output's four halves share the quad's centre, with dummies |
| Bleeds | beside their X nodes, one per X node |
| Loads | each quad's two loads interdigitated rsil segments, three a load |
| MIMs | DC blocks and degeneration MIMs in each side's column, LO MIMs beyond each quad's loads, none over a device |
| Supplies | the six supply pads of the bleeds and loads at the centre, mirrored straps on TopMetal2 |

The four X nets carry 41.2 to 41.3 fF of wiring each (18 fF of it to the quad's outputs), and the merge restores 29.9 fF of switch and transconductor fringe at each. The first cut had 77 fF (Design failures, "I/Q core's X nets at 77 fF of wiring"). Every differential pair and every I/Q pair of the same net is within 1.19% in extracted capacitance, the worst being gate_p against gate_n, and the LO couples no capacitance to the outputs. The layout script prints each supply strap's squares and IR drop from the kit's sheet resistances: 0.141 mV for each bleed's strap at 0.9 mA and 1.468 mV for each quad's loads at 1.74 mA, with I and Q equal, and the script stops when they differ by more than 0.3 mV. Every part of an N+ area lies within 10.35 um of a tie.

### Headroom

From the sign-off run's iq_quiescent bench on the extracted core, beside the single-balanced mixer's levels at tt from its quiescent bench in the sign-off run on commit 0de5db9, every block extracted (Operating point).

| Level (V) | ss_cold | tt | ff_hot | Single-balanced, tt |
|---|---|---|---|---|
| Quad gates | 0.952 | 0.842 | 0.715 | 0.790 |
| X | 0.377 | 0.350 | 0.304 | 0.346 |
| Quad drains | 0.777 | 0.817 | 0.848 | 0.815 |
| IF DC | 0.324 | 0.427 | 0.511 | 0.426 |

The narrower switches sit 52 mV higher at their gates than the 152 um ones at tt for the same current.

### Results

The extracted figures are from `signoff run signoff/iq.toml` on commit fa68135, which ends in SIGNOFF PASS, with the bias, the I/Q core and the buffers from their merged extractions. The schematic figures are the core's xschem leaves with their estimated wire loads (from the drawn core's extraction), `make iq-schematic` on commit f86c1df and, for the mismatch rows, `signoff sim schematic/iq.toml iq_mismatch --corner tt --samples 30` on commit 75ab2fc, whose benches are those of the sign-off run. The mismatch rows take one iq_mismatch bench over 30 fixed-seed samples at tt. These are the project's own rows, carrying the specification's per-channel limits, because the specification names no row for the pair.

| Row | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| I channel converts after power-up | at least 12 dB | extracted | 16.18 dB | | |
| I channel gain, -40 dBm at 2.40 GHz | at least 12 dB | extracted | 16.18 dB | 14.73 dB | 15.88 dB |
| | | schematic | 16.57 dB | 15.29 dB | 15.87 dB |
| Q channel gain | at least 12 dB | extracted | 16.18 dB | 14.73 dB | 15.88 dB |
| | | schematic | 16.57 dB | 15.28 dB | 15.87 dB |
| IF droop of the worse channel, 10 to 150 MHz | at most 3 dB | extracted | 0.86 dB | 1.90 dB | 0.55 dB |
| | | schematic | 0.34 dB | 1.60 dB | 1.05 dB |
| Differential S11, 2.40 to 2.4835 GHz | at most -8 dB | extracted | -15.3 dB | -10.3 dB | -16.5 dB |
| | | schematic | -19.2 dB | -11.7 dB | -13.1 dB |
| Supply current after a 10 us ramp | at least 1 mA | extracted | 9.47 mA | 8.11 mA | 11.47 mA |
| Gain of I over Q, nominal | at most 0.1 dB | extracted | 0.0005 dB | 0.0008 dB | 0.0001 dB |
| Phase error, nominal | at most 0.25 degree | extracted | 0.021 | 0.024 | 0.019 |
| LO leakage, nominal | at most -50 dBV | extracted | -109.1 dBV | -108.6 dBV | -108.9 dBV |
| | | schematic | -144.6 dBV | -136.7 dBV | -157.0 dBV |
| LO leakage, worst of 30 samples | at most -25 dBV | extracted | -66.0 dBV | | |
| | | schematic | -64.2 dBV | | |
| IF offset of the worse channel, worst of 30 samples | at most 30 mV | extracted | 7.65 mV | | |
| | | schematic | 6.53 mV | | |
| Supply current, LO running, worst of 30 samples | at most 12 mA | extracted | 10.55 mA | | |
| | | schematic | 10.56 mA | | |
| Gain of I over Q, worst of 30 samples | at most 0.3 dB | extracted | 0.117 dB | | |
| | | schematic | 0.121 dB | | |
| Phase error, worst of 30 samples | at most 2 degrees | extracted | 1.02 | | |
| | | schematic | 0.91 | | |
| Image rejection, worst of 30 samples | at least 30 dB | extracted | 41.1 dB | | |
| | | schematic | 41.7 dB | | |
| Least I_sw of the four X nodes (stretch) | at least 0.65 mA | extracted | 0.851 mA | 0.748 mA | 1.028 mA |
| | | schematic | 0.849 mA | 0.744 mA | 1.031 mA |

The clean-clone CI run on commit ab8229c, whose gain rows take the sample bench's nominal run, gives every extracted figure of the table within 0.02 dB, 0.01 mA and 0.001 degree, with 14.74 dB of gain at ss_cold. The extraction costs gain at tt and ss_cold, droop at tt and ss_cold, S11 at tt and ss_cold, the nominal LO leakage, which no longer cancels exactly, and phase, offset and image rejection over the samples. At ff_hot the extracted S11 is 3.4 dB better and the droop 0.5 dB lower than the schematic's. The drawn core moves each side's input resonance down: the iq_gm block run (commit fa68135, outside CI) gives +3.5, +11.0 and -5.3 Ohm of reactance a side at 2.44 GHz at tt, ss_cold and ff_hot on the extraction against +0.6, +8.8 and -8.7 Ohm on the schematic leaves. At ff_hot, where the input is capacitive, that brings it nearer resonance, and the channel's Gm rises less across the band (36.40 to 37.12 mS from 2.40 to 2.44 GHz against 35.35 to 36.56 mS), so the gain tilts less between the 2.31 and 2.45 GHz tones. At ss_cold, where the input is inductive, the same shift costs 1.4 dB of S11. Recentring Lg (about 6.0 nH in place of 6.18 nH) would even the two out, and is left to the I/Q IP, whose wiring adds more at the input.

The gain rows at every corner and the nominal rows (gain and phase balance and LO leakage) take the iq_mismatch bench's nominal run from the operating point, which agrees with the ramped iq_conversion bench on the extraction within 0.012 dB of gain, 0.01 degree of phase and 0.03 dB of leakage at the three corners (commit fa68135) and costs a third of its time, so the three faults that rerun the nominal rows stay short. The ramped bench powers the pair up from 0 V at tt for the row that shows the whole pair converting, and `signoff/iq_core.toml` takes its gain row from the same nominal run. The iq_quiescent and iq_if_response benches also start from the operating point with 50 ns of settling, and give the droop within 0.002 dB, the supply current within 0.017 mA and I_sw within 0.005 mA of their ramped versions in the sign-off run on commit 8226159. Each stops with an error when the operating point draws less than 2 mA, since a live pair draws 8 to 12 mA there.

The narrower switches need more LO to commutate fully. The pair has no LO-drive row, but a scratch copy of the sample bench with the LO at 283 mV in place of 400 mV peak EMF (commit 5c3af46, extracted, outside CI) lost 1.39 dB of the I channel's gain at tt and 1.99 dB at ff_hot, beside the single-balanced mixer's 1.56 and 2.19 dB for its stretch row, which it misses (Open items).

Over 30 samples the extracted LO leakage is 1.8 dB lower than the schematic's at its worst and 1.7 dB lower in the mean. The merged extraction's devices are other instances than the leaves', so the same seed draws other mismatch for them, and the leakage of one sample differs by up to 27 dB between the two netlists. With a sigma of 6.3 dB, a 30-sample mean is uncertain by about 1.2 dB, so the difference lies within two independent draws. The merge also restores 21.6 fF of switch fringe at each output, and a scratch copy of the schematic configuration with that much more on each output's estimate lowered the leakage by 0.4 dB in the mean and at the worst sample (commit 5c3af46, outside CI).

### Mismatch over 300 samples

`make iq-mismatch SAMPLES=300 JOBS=4` ran the sample bench over 300 fixed-seed samples at tt on commit fa68135, outside CI, with the bias, the I/Q core and the buffers extracted. Every sample meets every row.

| Figure | Samples | Worst | Mean | Sigma |
|---|---|---|---|---|
| IF offset of the worse channel (mV) | 300 | 10.41 | 3.71 | 1.96 |
| LO leakage of the worse channel (dBV rms) | 300 | -64.6 | -74.4 | 5.2 |
| Supply current (mA) | 300 | 11.11 | 9.71 | 0.52 |
| Gain of I over Q, magnitude (dB) | 300 | 0.117 | 0.037 | 0.027 |
| Phase error, magnitude (degree) | 300 | 1.27 | 0.29 | 0.22 |
| Image rejection (dB), worst is least | 300 | 39.1 | 50.2 | 5.2 |

The phase budget's random part holds with 0.33 degree to spare, against 1.85 degrees on the schematic leaves with the 152 um switches (`make iq-mismatch` on commit 049d167). The worst image rejection misses the aim of 40 dB by 0.9 dB. The 300 samples took 291 CPU-minutes, about a minute a sample on the extracted core.

### Crossings

`make -j4 iq-crossings` runs the conversion, IF response, S11, quiescent and start-up benches of `crossings/iq.toml` at the nine crossings of the single-balanced mixer, outside CI, with the bias, the I/Q core and the buffers extracted. On commit fa68135 every row that holds at every corner holds there too. The lowest gain is 14.31 dB at ss, 1.08 V, -40 C with bcs passives. The margins are thinnest at 1.08 V and 85 C with wcs passives, where S11 reaches -9.0 dB and the droop 2.59 dB, because the drawn core and the wcs MIMs move each side's resonance below the band. Gate coils of 5.85 nH in place of 6.18 nH gave -11.3 dB and 1.85 dB there on scratch copies, and the coils are retuned with the I/Q IP. The whole table, with I_sw at every X node, is in the Crossings document. The supply current reaches 15.51 mA at fs, 1.32 V, -40 C with bcs passives, so an integrator should budget 15.6 mA for the pair, and I_sw falls to 0.566 mA a node at ss, 1.08 V, 85 C with wcs passives, where the single-balanced mixer has 1.15 mA for its one X node.

### Faults

| Fault | Patch | Caught by, at tt, ss_cold and ff_hot |
|---|---|---|
| An rsil of nine times a load's length across the Q quad's out_p load, so that load is 10% short | `tests/faults/iq_load_short.patch` | spec:iq_gain_nominal, 0.41, 0.36 and 0.39 dB |
| The Q LO's straps landed on the I quad's coupling MIMs, so both quads run in phase | `tests/faults/iq_lo_in_phase.patch` | spec:iq_phase_nominal, 90.0 degrees |
| lo_q_p and lo_q_n swapped at the Q quad, so the pair keeps the image band | `tests/faults/iq_lo_swap.patch` | spec:iq_phase_nominal, 180.0 degrees |
| The drains of one half of a cross-quad switch on the other output, in the layout script alone | `tests/faults/iq_quad_drain.patch` | lvs of `signoff/iq_core.toml` |

Each circuit fault patches `layout/iq_core.tcl` and `netlist/iq_core.spice` alike, so LVS still matches and the merged extraction that the rows simulate carries the slip, and its `build` line remakes that extraction. The readings are from the sign-off run on commit fa68135.

## Using it

Required tools are GNU make, ngspice, xschem, Magic, Verilator with a C++ compiler, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off command. The Python packages (numpy, pytest, matplotlib and the klayout module) are listed in `requirements.txt`. Each make target that runs Python installs them first with `python3 -m pip install -r requirements.txt`, and again after that file changes. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. All six configurations (downmixer, core, bias, buffer, ip and iq) end in `SIGNOFF PASS` today. `signoff/pending` lists the missed LO-drive stretch row, two checks that the sign-off command does not make as the specification and the kit ask, and what the I/Q pair still lacks.

The main job simulates the whole circuit at the typical corner and prints its figures:

    make tt

It builds the netlists, the layout with its extraction and the model, then runs every bench at tt with its log in `build/tt`. At the end it lists the stretch rows that were missed and prints `signoff/pending`. The verdict of each row is the one that signoff printed, and the configuration says which rows are stretch rows. The target exits with an error when a binding row is missed, when a row that the benches must judge at tt has no verdict, or when a bench prints no figure, and a missed stretch row alone leaves it at exit 0. `make tt JOBS=2` passes `-j 2` to signoff.

The tests build the netlists from the xschem sources, run the pytest cases of the measurement code, run `signoff run` on every configuration in `signoff/` and print the pending list. The configurations run in two lanes side by side (CI time), each into its own log under `build/check`, and the logs are printed whole in the order of their names once both lanes have ended. The target fails when any run fails or ends in anything but `SIGNOFF PASS`. `.ci/run` installs make, patch, gawk, git, Verilator and g++ with apt where they are missing, then the Python packages, and calls this:

    make check

The offset record runs the quiescent bench over 300 fixed-seed mismatch samples at tt, which is too long for CI, and prints the worst, mean and sigma of the IF offset and of the supply current:

    make mismatch

A shorter draw, for trying the target, is `make mismatch SAMPLES=10`, and `JOBS=N` passes `-j N` to signoff. The I/Q pair's mismatch bench runs over the same number of samples and prints every figure of its mismatch rows:

    make iq-mismatch

The nine crossings of the specification's ranges that the locked corners do not reach run from `crossings/downmixer.toml`, four side by side, and print a table for doc/crossings.md:

    make -j4 crossings

The I/Q pair's shorter benches run at the same crossings from `crossings/iq.toml`, whose corners `crossings/corners.toml` holds for both:

    make -j8 iq-crossings

The transistor two-tone, tones at 2.400 and 2.410 GHz at -30 and -35 dBm each, runs with the model bench at tt, ss_cold, ff_hot and ss, 1.08 V, -40 C with bcs passives, and prints both intercepts beside the model's:

    make -j4 two-tone

The schematic figures that the datasheet sets beside the extracted ones come from `schematic/downmixer.toml`, the same benches at the three corners on the xschem leaves with their wire loads from the extraction, one corner a job:

    make -j3 schematic

The comparison of the merged extraction with Magic's per-finger netlist runs the conversion bench at tt on both and fails when they differ by more than 0.2 dB:

    make finger-comparison

The bench `operating` prints the currents of the transconductor, bleed and switch devices by their instance names. It carries no row, and its probes exist only in the schematic:

    signoff sim signoff/downmixer.toml operating --corner tt --schematic

## CI time

`make check` signs off every configuration in `signoff/` side by side, so that no more than 8 cores are busy at once. The configurations of kind analog, the drawn blocks' bias, buffer, core, ip and iq_core and any drawn block added later, run one after another with `-j 2`, because they spend much of their time in one-thread DRC, LVS and extraction. Each of the others, downmixer and iq, runs in a lane of its own with an equal share of the remaining cores, `-j 3` each. `CHECK_DRAWN_CORES` and `CHECK_CORES` change the split. Each configuration's log in `build/check` is printed after a line that gives its wall time and CPU-minutes, so every CI run records its own budget.

A clean clone of commit ab8229c with shared beside it and an empty HOME ran `.ci/run` green in 28.0 minutes on 8 cores, with 127.8 CPU-minutes of user and system time, 390 pytest cases and SIGNOFF PASS for all seven configurations. The clone of commit 54d6b75, which ran downmixer and then iq in one lane with `-j 6`, took 28.0 minutes and 136.6 CPU-minutes. The downmixer's lane sets the wall time, because its model bench runs one thread a corner and the bleed_diode fault reruns it. On a machine with 2 cores the same CPU time comes to a little over an hour, inside CI's 120 minutes.

| Configuration | Kind | Cores | Minutes | CPU-minutes |
|---|---|---|---|---|
| bias | analog | 2 | 0.6 | 1.1 |
| buffer | analog | 2 | 2.6 | 4.0 |
| core | analog | 2 | 1.8 | 2.9 |
| ip | analog | 2 | 1.9 | 3.0 |
| iq_core | analog | 2 | 2.1 | 3.2 |
| downmixer | models | 3 | 26.8 | 51.8 |
| iq | models | 3 | 21.7 | 59.6 |
| All seven, with the builds and pytest | | 8 | 28.0 | 127.8 |

The figures are the lines that `make check` printed in the clean clone of commit ab8229c. The pair's configuration simulates its extracted core, whose transients run three to four times longer than on the schematic leaves, so its benches were shortened where a figure allows it. Its quiescent and IF-response benches start from the operating point, and its gain rows at every corner and its nominal rows take the sample bench's nominal run, which is also what its three faults rerun (I/Q pair, Results). In the clean clone of commit 54d6b75 the pair's 33 sample-bench runs took 62 s each, the IF-response runs 157 s, the quiescent runs 63 s, the start-up runs 46 s and the one ramped conversion at tt 218 s, and its three faults 2.3 to 3.9 minutes each with the extraction rebuilt.

The downmixer's run breaks down as follows, from the end times of its run folders in `signoff run signoff/downmixer.toml -j 1` on commit b771d83, on the shared machine while other jobs ran, and, for the quiescent and noise benches, from single timed runs at tt.

| Bench | Runs | CPU seconds a run | CPU-minutes |
|---|---|---|---|
| conversion | 3 | 49 | 2.4 |
| if_response | 3 | 52 | 2.6 |
| s11 | 3 | 24 | 1.2 |
| quiescent, from the operating point, 80 ns | 33 | 27 | 14.9 |
| quiescent, before, after a 20 ns supply ramp, 210 ns | 33 | 57 | 31.4 |
| startup | 3 | 16 | 0.8 |
| noise | 3 | 4.5 | 0.2 |
| lo_drive | 3 | 65 | 3.3 |
| model | 3 | 285 | 14.3 |
| faults: startup_gate and bleed_diode, each with the bias rebuilt | | | 15.2 |

The bleed_diode fault runs the model bench again at all three corners, and it is most of the faults' time. The quiescent bench now starts from the operating point with a constant supply, stops with an error when the operating point draws less than 2 mA (a live mixer draws 4.40 to 6.19 mA there at the three corners, and 3.32 mA after the start-up ramp at the lowest crossing), and measures a window of 23 LO periods after 80 ns. The start-up fault of `tests/faults/startup_gate.patch`, applied to a scratch copy, drew 0.13 mA at ss_cold and 0.92 mA at ff_hot at the operating point, so the bench stops there. At tt the operating point of that copy is the live one, 5.12 mA, so its quiescent figures are those of a live mixer, and the startup row still catches the fault at every corner. The LO's first half period runs at half amplitude, so that the coupling capacitors start at their mean charge, and the offset then settles with a time constant of about 20 ns.

The ramped deck stays as the bench `quiescent_ramped` of `signoff/downmixer.toml`, which no row uses. The comparison ran `signoff sim signoff/downmixer.toml BENCH --corner tt --samples 30` for both benches and `--samples 0` for the ramped one's nominal run, on commit 59e0fed, with every block extracted, and set each sample beside the same sample of the other bench. The difference is the new bench's figure less the ramped one's.

| Figure | Nominal difference | Range over 30 samples | Worst of 30, new and ramped |
|---|---|---|---|
| IF offset (mV) | -0.0009 | -0.017 to +0.034 | 6.99 and 6.97 |
| LO leakage (dBV) | +0.006 | +0.005 to +0.007 | |
| Supply current (mA) | +0.0017 | +0.0016 to +0.0021 | |
| DC levels (mV) | | within 0.8 | |
| Switch current (mA) | | within 0.002 | |

With 50 ns of settling (commit bd94380) the offset differed by -0.017 to +0.081 mV, about 1% of each sample's offset, which is why the bench now settles 80 ns.

## Files

| Path | Contents |
|---|---|
| `cells/` | xschem leaf schematics: bias, gm, bleed, switch, buffer, and the I/Q pair's gm_iq, bleed_iq and quad |
| `netlist/` | hand-written SPICE above the leaves: core, the IP, downmixer, the I/Q pair's iq_core and iq_downmixer, and the lumped Q = 8 coil |
| `symbols/` | xschem symbols of the IP and of the whole mixer, whose instances call the `ip` and `downmixer` subcircuits of `netlist/` |
| `benches/` | ngspice decks, one a bench, `post.py`, which turns their waveforms into figures, `two_tone.py`, the two-tone bench's intercepts, `mismatch.py`, the sample summaries, and `phase_budget.py`, the I/Q phase per percent of switch current |
| `measure/` | tone, two-tone, compression and I/Q balance measurement code |
| `model/` | the real-number model and its Verilator testbench, and the model bench with its block runs and compression sweep |
| `signoff/` | the sign-off configurations, their copies of the locked limits, the pending list, and `tt_rows.py`, which reads signoff's row lines for `make tt` |
| `layout/` | the Magic scripts that draw the core, the bias, the buffer and the I/Q core, assemble the IP and write its LEF, their shared drawing procedures, the finger merge of the extractions, the IP's port reader, and the tie-distance, net-balance, block-wiring and coil-pin measurements |
| `crossings/` | the configurations of the crossings, run outside CI by `make crossings`, `make iq-crossings` and `make two-tone`, their shared corners, and the table script that `make schematic` and `make two-tone` share |
| `leads/` | the coil-lead budget's configuration, decks and table script, run outside CI by `make coil-leads` |
| `schematic/` | the configurations of the schematic figures of both mixers, run outside CI by `make schematic`, `make iq-schematic` and `make iq-phase-budget` |
| `tests/` | pytest cases and the planted faults |
| `doc/` | the datasheet and its plot script, the layout pictures and their script, the design review table, the design failures met so far, the crossing record, and the attempts at the gain margin and at rows still missed |
