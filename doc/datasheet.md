# Greenband Downmixer datasheet

Greenband Downmixer is a 2.4 GHz receive mixer for a ZigBee and Bluetooth low-energy radio in IHP SG13G2. It converts the 2.400 to 2.4835 GHz band to an IF of 100 to 183.5 MHz with a 2.30 GHz low-side LO, and runs from 1.08 to 1.32 V over -40 to 85 C.

It is a single-balanced active mixer built around current bleeding. A common-source NMOS with inductive degeneration turns the RF pin voltage into current, and a PMOS source feeds about half of that current into the switching pair's common node. The pair and its rsil loads therefore carry only 1.7 mA of the transconductor's 3.5 mA, which keeps the LO fundamental at the IF output low and leaves headroom at 1.08 V. A differential source follower drives the next stage, and a beta-multiplier reference with start-up sets every current.

The core (transconductor, bleed source, switching pair, loads, DC block and LO coupling capacitors) is drawn and measures 309.1 um by 138.5 um. The bias and buffer are not drawn yet and are simulated from their schematics. The gate and source coils are not part of the layout. The kit has no inductor model, so every figure below assumes lumped coils of 5.64 nH and 1.16 nH with a Q of 8 at 2.44 GHz, and the integrator must provide coils of that value and quality.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| rf | input | RF from a 50 Ohm source, DC blocked on chip by about 6 pF |
| lo_p, lo_n | input | 2.30 GHz differential LO, AC coupled on chip by 3 pF per side |
| if_p, if_n | output | Differential IF, 0.32 to 0.50 V DC over the corners, for 10 kOhm in parallel with 200 fF per side |
| trim0, trim1 | input | Static bias trim, default both at vss. trim0 raises the transconductor current by about 3% and trim1 by about 6% |

Every figure in this datasheet is taken at the default trim code. The IF outputs sit at the follower's DC level, so the next stage must accept that common mode or be AC coupled.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V, 1.2 V nominal |
| Temperature | -40 to 85 C |
| RF source | 50 Ohm, 2.400 to 2.4835 GHz |
| LO drive | 2.30 GHz sine, 400 mV peak differential EMF from 100 Ohm (50 Ohm per side) |
| IF load | 10 kOhm in parallel with 200 fF on each output to vss |
| Gate and source coils | 5.64 nH and 1.16 nH, Q of 8 at 2.44 GHz |

The results are given at the three corners below. The other combinations that the specification's ranges allow are run outside CI and recorded in the project's Crossings document.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_cold | ss | 1.08 | -40 | wcs |
| ff_hot | ff | 1.32 | 85 | bcs |

## Results

The figures below come from the sign-off run `signoff run signoff/downmixer.toml` in a clean clone's `.ci/run` on commit 843ff9b, whose verdict is PASS, and the plots name that run. It simulates the drawn core from its extraction, with its wiring capacitance, the per-finger gate fringe that merging the fingers drops put back, and the kit's pre-layout gate capacitance, and the bias and buffer from their schematics. Its note names bias and buffer as the only cells simulated from SPICE, so every transistor figure here is marked "extracted core with schematic bias and buffer". The sign-off command's own table labels these rows "met on the schematic" because bias and buffer have no layout, and that label is not used here. The tables are printed by `make plots` from the run, and the status is the one the run gave each row.

| Row | Limit | tt | ss_cold | ff_hot | Status | Netlists |
|---|---|---|---|---|---|---|
| Whole circuit converts after power-up (dB) | at least 12 | 16.23 |  |  | met | extracted core with schematic bias and buffer |
| Conversion gain, -40 dBm at 2.40 GHz (dB) | at least 12 | 16.23 | 15.93 | 15.62 | met | extracted core with schematic bias and buffer |
| IF droop, 10 to 150 MHz (dB) | at most 3 | 1.33 | 1.64 | 0.95 | met | extracted core with schematic bias and buffer |
| S11, worst over the band (dB) | at most -8 | -19.82 | -16.36 | -15.27 | met | extracted core with schematic bias and buffer |
| LO leakage at the IF output (dBV rms) | at most -25 | -42.70 | -42.72 | -41.18 | met | extracted core with schematic bias and buffer |
| IF offset without trim, worst of 30 samples (mV) | at most 30 | 9.03 |  |  | met | extracted core with schematic bias and buffer |
| Supply current (mA) | at most 6 | 5.21 |  |  | met | extracted core with schematic bias and buffer |
| Supply current after a 10 us ramp (mA) | at least 1 | 5.12 | 4.38 | 6.23 | met | extracted core with schematic bias and buffer |
| Two-tone IIP3 (dBm) | at least -10 | -5.59 | -6.25 | -4.47 | met | model |
| Model against transistors, gain (dB) | at most 1 | 0.30 | 0.35 | 0.04 | met | model against extracted core with schematic bias and buffer |
| DSB noise figure, estimate from .noise with the switches frozen (dB) | at most 12 (stretch) | 7.03 | 5.01 | 7.94 | met (stretch) | extracted core with schematic bias and buffer |
| Input 1 dB compression (dBm) | at least -20 (stretch) | -15.27 | -16.03 | -13.96 | met (stretch) | extracted core with schematic bias and buffer |
| Gain lost for 3 dB less LO (dB) | at most 1 (stretch) | 1.33 | 0.80 | 1.94 | missed (stretch) | extracted core with schematic bias and buffer |

Conversion gain is the differential IF amplitude over the RF pin amplitude, with the source's EMF at -40 dBm available. The supply current and offset rows are stated at tt alone, and the offset is the worst of 30 fixed-seed mismatch samples. The supply current rises with the constant-gm reference's current as rsil falls, to 6.38 mA at ff_hot and 8.34 mA at fs, 1.32 V, -40 C with bcs passives, the highest over every corner and crossing in the Crossings document, so a supply budget over the specification's ranges should allow 8.4 mA. Over 300 fixed-seed samples at tt, run by `make mismatch` outside CI on commit aaf9ede with the same circuit, the supply current had a mean of 5.20 mA, a sigma of 0.30 mA and a worst sample of 6.00 mA, and the worst offset was 16.81 mV. The gain lost for 3 dB less LO is a stretch row of the project's own and is missed at tt and ff_hot (see the LO drive table below).

The noise figure is an estimate, because ngspice has no periodic noise analysis. It comes from .noise with the pair frozen at the LO peak, taken at the pair's drains, with the excess noise scaled by pi squared over 8 for commutation and double-sideband detection. The buffer's own noise is left out.

IIP3 comes from the real-number model, not from a transistor two-tone run. The model takes a third-order coefficient from that corner's transistor compression sweep and its other terms from block runs on transistors at the same corner (next section), and its two tones sit at 2.400 and 2.410 GHz. The model's gain agrees with the transistors' within 0.35 dB at every corner.

### Operating point

| Quantity | tt | ss_cold | ff_hot | Netlists |
|---|---|---|---|---|
| Supply current, LO running (mA) | 5.21 | 4.45 | 6.38 | extracted core with schematic bias and buffer |
| Switch current, both switches (mA) | 1.72 | 1.53 | 2.08 | extracted core with schematic bias and buffer |
| IF output DC level (V) | 0.42 | 0.32 | 0.51 | extracted core with schematic bias and buffer |
| Node X DC level (V) | 0.35 | 0.39 | 0.30 | extracted core with schematic bias and buffer |

The supply current rises to 6.38 mA at ff_hot because the constant-gm reference raises its current with temperature, as rsil does. The specification states the supply current at tt only.

### Model and compression sweep

The model, `model/downmixer.sv`, runs in Verilator at 32 samples per LO period. The RF pin voltage drives an odd cubic transconductor, the switching pair multiplies the RF current and the switch DC current by its commutation curves, and three first-order IF sections with the load transimpedance give the IF output. The drains' IF swing reaches the AC-coupled switch gates through the switches' gate-drain capacitance, and the pair turns that gate voltage back into IF current against the swing, so the model feeds its signal's drain voltage back through the gates. The model bench takes every term from block runs on the transistors at the same corner, through the core's own pins.

| Term | Block run |
|---|---|
| Transconductance and pin ratio | AC at 2.40 GHz from the RF source to the current into the pair, with the drains held at AC ground and the switches balanced |
| LO at the gates | gate_p minus gate_n in the first window of the compression transient |
| Commutation curves | DC sweep of the gates about their bias with the drains held, and a 50 uA step of the current at X for the small-signal share |
| Switch current | transient with the LO's sine at the gates and the drains held, the transconductor current at the source coil less the bleed current at vdd_bleed, averaged over ten LO periods |
| Transimpedance and poles | AC from a differential current at the drains to the IF output, with the gates held at the LO's peak, and three real poles fitted up to 1 GHz |
| Third-order coefficient | the whole-circuit compression staircase, fitted up to its 1 dB point |
| Drain resistance and pole | the same AC run's response at the drains, fitted with one pole |
| Share of the drains' IF swing at the gates | transient with the LO at its pins and an IF current into the drains |
| IF transconductance of the pair from its gates | transient with the LO's sine and a 5 mV IF at the gates, the drains held |
| Loads with the LO running | transient with an ideal LO sine at the gates and an IF current into the drains, against the AC load run |
| RF common mode at the drains and gates | transients with an ideal LO sine at the gates and the -40 dBm tone, into held drains, into tied drains, and into tied drains with the gates' RF common mode added, and one with the LO at its pins that measures that common mode |

The model's gain is the product of these terms, and it is compared with the transistors' gain in the staircase's first window, which is the conversion bench's transient (-40 dBm, 100 MHz IF). The three poles come out together, because the buffer's follower gives the response a complex pair that real poles can follow only as a triple pole. They still match the transistor response within 0.14 dB from 10 to 150 MHz, and the model's LO leakage lies within 0.17 dB of the transistors'.

| Figure | tt | ss_cold | ff_hot | Netlists |
|---|---|---|---|---|
| Conversion gain (dB) | 16.52 | 16.28 | 15.66 | model |
| Conversion gain (dB), transistors | 16.23 | 15.93 | 15.62 | extracted core with schematic bias and buffer |
| Model against transistors, gain (dB) | 0.30 | 0.35 | 0.04 | model against extracted core with schematic bias and buffer |
| LO leakage (dBV rms) | -42.87 | -42.90 | -41.10 | model |
| LO leakage (dBV rms), transistors | -42.70 | -42.73 | -41.18 | extracted core with schematic bias and buffer |
| First IF pole (MHz) | 555.46 | 592.12 | 564.85 | model |
| Second IF pole (MHz) | 555.46 | 592.12 | 564.85 | model |
| Third IF pole (MHz) | 555.46 | 592.12 | 564.85 | model |
| IF bandwidth, -3 dB (MHz) | 283.23 | 301.92 | 288.01 | model |
| IF bandwidth of the load and buffer run, -3 dB (MHz) | 321.57 | 349.00 | 326.86 | extracted core with schematic bias and buffer |
| Largest error of the three poles, 10 to 150 MHz (dB) | 0.12 | 0.14 | 0.13 | model against extracted core with schematic bias and buffer |
| IIP3, lower IM3 at 90 MHz (dBm) | -5.59 | -6.25 | -4.47 | model |
| IIP3, upper IM3 at 120 MHz (dBm) | -5.51 | -6.18 | -4.39 | model |
| Two-tone IIP3, worse side (dBm) | -5.59 | -6.25 | -4.47 | model |
| RF pin voltage over source EMF, AC run (dB) | -6.82 | -6.93 | -6.64 | extracted core with schematic bias and buffer |
| Transconductance, RF pin to the pair (mS) | 36.56 | 35.45 | 35.59 | extracted core with schematic bias and buffer |
| LO at the switch gates, peak differential (mV) | 296.31 | 302.29 | 286.45 | extracted core with schematic bias and buffer |
| Switch current, both switches (mA) | 1.73 | 1.54 | 2.10 | extracted core with schematic bias and buffer |
| Load and buffer transimpedance (Ohm) | 375.77 | 346.81 | 371.09 | extracted core with schematic bias and buffer |
| Input 1 dB compression (dBm) | -15.27 | -16.03 | -13.96 | extracted core with schematic bias and buffer |
| Small-signal gain of the cubic fit (dB) | 16.24 | 15.95 | 15.61 | extracted core with schematic bias and buffer |
| Third-order coefficient a3/a1 at the pin (1/V2) | -57.00 | -68.05 | -42.32 | extracted core with schematic bias and buffer |
| RF pin voltage over source EMF, compression sweep (dB) | -6.68 | -6.75 | -6.64 | extracted core with schematic bias and buffer |
| Drain resistance of the load run, one-pole fit (Ohm) | 427.81 | 392.74 | 422.90 | extracted core with schematic bias and buffer |
| Drain pole of the load run (MHz) | 466.07 | 489.08 | 489.68 | extracted core with schematic bias and buffer |
| Largest error of the drain pole, 10 to 150 MHz (dB) | 0.14 | 0.13 | 0.14 | model against extracted core with schematic bias and buffer |
| Share of the drains' IF swing at the gates | 0.05 | 0.05 | 0.06 | extracted core with schematic bias and buffer |
| IF transconductance of the pair from its gates (mS) | 5.19 | 4.66 | 6.35 | extracted core with schematic bias and buffer |
| Loop gain from the drains through the gates | 0.11 | 0.08 | 0.14 | model |
| Drain impedance at the IF with the LO running, against the load run (dB) | -1.19 | -0.91 | -1.22 | extracted core with schematic bias and buffer |
| IF output with the LO running, against the load run (dB) | -1.23 | -0.98 | -1.25 | extracted core with schematic bias and buffer |
| IF current into tied drains, against held drains (dB) | 1.16 | 1.19 | 1.22 | extracted core with schematic bias and buffer |
| IF current with the gates' RF common mode, against without (dB) | -0.39 | -0.37 | -0.44 | extracted core with schematic bias and buffer |
| RF common mode at the gates (mV) | 1.85 | 1.73 | 1.86 | extracted core with schematic bias and buffer |

### LO drive

Conversion gain at -40 dBm and 2.40 GHz for four LO levels 3 dB apart.

| LO peak differential EMF (mV) | tt | ss_cold | ff_hot | Netlists |
|---|---|---|---|---|
| 200 | 12.34 | 13.12 | 10.71 | extracted core with schematic bias and buffer |
| 283 | 14.89 | 15.13 | 13.68 | extracted core with schematic bias and buffer |
| 400 | 16.23 | 15.93 | 15.61 | extracted core with schematic bias and buffer |
| 566 | 16.72 | 16.19 | 16.49 | extracted core with schematic bias and buffer |

The gain falls by 1.33 dB at tt, 0.80 dB at ss_cold and 1.94 dB at ff_hot when the LO drops to 283 mV. The pair sits in moderate inversion at balance and needs about 0.3 V of gate difference to steer 90% of the current, and the coupling capacitors pass only part of the LO EMF to the gates, 296 mV peak differential at tt. The LO should therefore be held at 400 mV peak differential EMF or above.

## Curves

Each plot is drawn by `doc/datasheet_plots.py` (`make plots`) from the sign-off run named above, and its title line and footer give its netlists and run.

![Conversion gain against RF available power at tt, ss_cold and ff_hot, extracted core with schematic bias and buffer, from the compression sweep of the sign-off run](datasheet_compression.png)

![Conversion gain against LO peak differential EMF at tt, ss_cold and ff_hot, extracted core with schematic bias and buffer, from the lo_drive bench of the sign-off run](datasheet_lo_drive.png)

![S11 from 2.40 to 2.4835 GHz with the switches held balanced, at tt, ss_cold and ff_hot, extracted core with schematic bias and buffer, against the -8 dB limit](datasheet_s11.png)

![IF response from 1 MHz to 3 GHz, normalised to 0 dB at 1 MHz, of the transistor load and buffer block run with the gates at the LO's peak (extracted core with schematic bias and buffer) and of the model's three poles](datasheet_if_response.png)

![Two-tone IF output spectrum of the model at tt, tones at 2.400 and 2.410 GHz](datasheet_two_tone.png)

## Layout

![The drawn core, from build/layout/core.gds](layout.png)

| Figure | Value | From |
|---|---|---|
| Core size | 309.1 um by 138.5 um (42,798 um2) | `signoff run signoff/core.toml` in the same clean clone |
| DRC (kit deck, recommended rules) and LVS | clean, match | the same run |
| Wiring capacitance of the extracted core | 1.06 pF, and 0.31 pF of gate fringe put back by the merge | the merged netlist of the same run |
| Largest distance from N+ active to a substrate tie | 12.40 um (limit 20 um) | `tie_distance` bench of the same run |
| Worst difference between the two sides of a differential net | 0.96 % (limit 2 %) | `net_balance` bench of the same run |

The switching pair is common-centroid with dummies at both ends, its gate lines and output tracks swap level at its centre so that both sides see the same wiring, and the loads are interdigitated rsil segments. The nominal IF offset at tt is 0.035 mV. The bias and buffer have no layout yet, so the IP's final area is larger than the core's.

## Schematic and extracted figures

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
- The intercept is 0.2 to 1.1 dB higher and P1dB 0.1 to 0.9 dB higher. The drains' headroom under their swing sets the compression at 1.08 V (the design failures record of the project), and the same output capacitance lowers the LO's swing at the drains.
- S11 is 0.8 dB better at tt and 1.1 dB better at ff_hot, and 0.5 dB worse at ss_cold, because the input's resonance moved down. The switches' per-finger fringe, which the schematic's ng = 150 devices keep only once, adds about 120 fF at X, and the transconductor's gate-drain capacitance carries it to the input.

Each cause was tried on scratch copies outside CI. With the schematic's estimated loads of out_p and out_n raised from 10 to 170 fF, the LO leakage came out at -42.04 and -42.51 dBV and the intercept at -5.19 and -6.13 dBm at tt and ss_cold, close to the extracted figures. With the switches' added fringe capacitors taken out of the extracted netlist, S11 came out at -19.24, -17.83 and -14.27 dB, close to the schematic's. Taking out the wiring at rf and rfb, at gate and src or at x moved S11 by 1.2 dB at most and in no consistent direction.

### How the extraction is simulated

Magic extracts each finger of the core as a transistor of its own, 469 in all, and a sign-off run on that netlist would take over 100 minutes on 8 cores. `layout/merge_fingers.py` merges the fingers that are in parallel into the kit's multi-finger devices (widths, junction areas and perimeters summed, ng set), and signoff simulates that netlist through its `extracted` key after matching it against the schematic. The merge must not change the circuit, and the kit's model makes that less simple than it looks.

- The kit's wrapper sets the outer gate fringe to cfrw/ng per um of width, so a device of 150 fingers keeps one finger's fringe (0.4 fF a side for the 300 um switch), where the 150 single fingers kept 59.6 fF. The merge reads cfrw from the kit's model card and adds the fringe that it would drop as gate-to-source and gate-to-drain capacitors, cfrw times the width times (1 - 1/ng). The model's fringe does not depend on bias, so this is exact.
- signoff's extraction writes the devices with `pre_layout=0`, which shortens dlq and lov and leaves the gate-to-contact coupling to the extractor. Magic extracts only 10 to 16 fF of it per switch side against about 87 fF that the model then leaves out. The merged devices keep `pre_layout=1`, the kit's pre-layout value. The coupling that Magic did extract is then counted twice, which errs towards less gain. The `extracted_gate_coupling` row of `signoff/pending` records this.

In a device deck at the pair's bias (gate 0.79 V, source 0.36 V, drain 0.81 V, tt), 300 um of switch had 282.0 fF of gate capacitance as the schematic's device, 400.6 fF as 150 single fingers with `pre_layout=1`, and 401.2 fF merged with the added fringe. On the circuit before the gain margin work, the merged netlist without the fix gave 16.58 dB of conversion gain at tt against 14.75 dB on the schematic, about 1.9 dB too much, and 14.63 dB with the fix (`signoff sim signoff/downmixer.toml conversion --corner tt` on commit a8dedc1). `make finger-comparison` runs the conversion bench at tt on Magic's per-finger netlist with `pre_layout=1` on every finger (about 6 minutes) and on the merged netlist. On commit aaf9ede it gave 16.228 dB per finger and 16.227 dB merged.
