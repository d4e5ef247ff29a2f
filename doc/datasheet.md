# Greenband Downmixer datasheet

Greenband Downmixer is a 2.4 GHz receive mixer for a ZigBee and Bluetooth low-energy radio in IHP SG13G2. It converts the 2.400 to 2.4835 GHz band to an IF of 100 to 183.5 MHz with a 2.30 GHz low-side LO, and runs from 1.08 to 1.32 V over -40 to 85 C.

It is a single-balanced active mixer built around current bleeding. A common-source NMOS with inductive degeneration turns the RF pin voltage into current, and a PMOS source feeds about half of that current into the switching pair's common node. The pair and its rsil loads therefore carry only 1.7 mA of the transconductor's 3.5 mA, which keeps the LO fundamental at the IF output low and leaves headroom at 1.08 V. A differential source follower drives the next stage, and a beta-multiplier reference with start-up sets every current.

The core (transconductor, bleed source, switching pair, loads, DC block and LO coupling capacitors) is drawn and measures 307.1 um by 136.2 um. The bias and buffer are not drawn yet and are simulated from their schematics. The gate and source coils are not part of the layout. The kit has no inductor model, so every figure below assumes lumped coils of 5.64 nH and 1.16 nH with a Q of 8 at 2.44 GHz, and the integrator must provide coils of that value and quality.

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

The figures below come from the sign-off run `signoff run signoff/downmixer.toml` in a clean clone's `.ci/run`, whose verdict is PASS, and the plots name its commit. That run simulates the drawn core from its extraction, with its wiring capacitance, and the bias and buffer from their schematics. Its note names bias and buffer as the only cells simulated from SPICE, so every transistor figure here is marked "extracted core with schematic bias and buffer". The sign-off command's own table labels these rows "met on the schematic" because bias and buffer have no layout, and that label is not used here. The tables are printed by `make plots` from the last run, and the status is the one the run gave each row.

| Row | Limit | tt | ss_cold | ff_hot | Status | Netlists |
|---|---|---|---|---|---|---|
| Whole circuit converts after power-up (dB) | at least 12 | 16.58 |  |  | met | extracted core with schematic bias and buffer |
| Conversion gain, -40 dBm at 2.40 GHz (dB) | at least 12 | 16.58 | 16.26 | 15.93 | met | extracted core with schematic bias and buffer |
| IF droop, 10 to 150 MHz (dB) | at most 3 | 0.66 | 0.87 | 0.37 | met | extracted core with schematic bias and buffer |
| S11, worst over the band (dB) | at most -8 | -16.45 | -19.57 | -12.33 | met | extracted core with schematic bias and buffer |
| LO leakage at the IF output (dBV rms) | at most -25 | -41.28 | -41.49 | -39.54 | met | extracted core with schematic bias and buffer |
| IF offset without trim, worst of 30 samples (mV) | at most 30 | 10.71 |  |  | met | extracted core with schematic bias and buffer |
| Supply current (mA) | at most 6 | 5.23 |  |  | met | extracted core with schematic bias and buffer |
| Supply current after a 10 us ramp (mA) | at least 1 | 5.12 | 4.37 | 6.23 | met | extracted core with schematic bias and buffer |
| Two-tone IIP3 (dBm) | at least -10 | -6.65 | -7.49 | -4.98 | met | model |
| Model against transistors, gain (dB) | at most 1 | 0.02 | 0.19 | 0.10 | met | model against extracted core with schematic bias and buffer |
| DSB noise figure, estimate from .noise with the switches frozen (dB) | at most 12 (stretch) | 7.53 | 5.40 | 8.48 | met (stretch) | extracted core with schematic bias and buffer |
| Input 1 dB compression (dBm) | at least -20 (stretch) | -15.85 | -17.03 | -14.37 | met (stretch) | extracted core with schematic bias and buffer |
| Gain lost for 3 dB less LO (dB) | at most 1 (stretch) | 0.97 | 0.50 | 1.53 | missed (stretch) | extracted core with schematic bias and buffer |

Conversion gain is the differential IF amplitude over the RF pin amplitude, with the source's EMF at -40 dBm available. The supply current and offset rows are stated at tt alone, and the offset is the worst of 30 fixed-seed mismatch samples. Over 300 fixed-seed samples at tt, run by `make mismatch` outside CI with the extracted core, the supply current had a mean of 5.21 mA, a sigma of 0.30 mA and a worst sample of 6.04 mA, so a supply budget over mismatch should allow about 6.1 mA. The worst offset of those 300 samples was 13.39 mV. The gain lost for 3 dB less LO is a stretch row of the project's own and is missed at ff_hot (see the LO drive table below).

The noise figure is an estimate, because ngspice has no periodic noise analysis. It comes from .noise with the pair frozen at the LO peak, taken at the pair's drains, with the excess noise scaled by pi squared over 8 for commutation and double-sideband detection. The buffer's own noise is left out.

IIP3 comes from the real-number model, not from a transistor two-tone run. The model takes a third-order coefficient from that corner's transistor compression sweep and its other terms from block runs on transistors at the same corner (next section), and its two tones sit at 2.400 and 2.410 GHz. The model's gain agrees with the transistors' within 0.19 dB at every corner.

### Operating point

| Quantity | tt | ss_cold | ff_hot | Netlists |
|---|---|---|---|---|
| Supply current, LO running (mA) | 5.23 | 4.46 | 6.41 | extracted core with schematic bias and buffer |
| Switch current, both switches (mA) | 1.74 | 1.53 | 2.11 | extracted core with schematic bias and buffer |
| IF output DC level (V) | 0.42 | 0.32 | 0.50 | extracted core with schematic bias and buffer |
| Node X DC level (V) | 0.36 | 0.40 | 0.31 | extracted core with schematic bias and buffer |

The supply current rises to 6.41 mA at ff_hot because the constant-gm reference raises its current with temperature, as rsil does. The specification states the supply current at tt only.

### Model and compression sweep

The model, `model/downmixer.sv`, runs in Verilator at 32 samples per LO period. The RF pin voltage drives an odd cubic transconductor, the switching pair multiplies the RF current and the switch DC current by its commutation curves, and three first-order IF sections with the load transimpedance give the IF output. The model bench takes every term from block runs on the transistors at the same corner, through the core's own pins.

| Term | Block run |
|---|---|
| Transconductance and pin ratio | AC at 2.40 GHz from the RF source to the current into the pair, with the drains held at AC ground and the switches balanced |
| LO at the gates | gate_p minus gate_n in the first window of the compression transient |
| Commutation curves | DC sweep of the gates about their bias with the drains held, and a 50 uA step of the current at X for the small-signal share |
| Switch current | transient with the LO's sine at the gates and the drains held, the transconductor current at the source coil less the bleed current at vdd_bleed, averaged over ten LO periods |
| Transimpedance and poles | AC from a differential current at the drains to the IF output, with the gates held at the LO's peak, and three real poles fitted up to 1 GHz |
| Third-order coefficient | the whole-circuit compression staircase, fitted up to its 1 dB point |

The model's gain is the product of these terms, and it is compared with the transistors' gain in the staircase's first window, which is the conversion bench's transient (-40 dBm, 100 MHz IF). The three poles come out together, because the buffer's follower gives the response a complex pair that real poles can follow only as a triple pole. They still match the transistor response within 0.16 dB from 10 to 150 MHz. At the LO frequency the model's response lies about 1.2 dB above the transistors' (IF response plot), and its LO leakage lies within 0.11 dB of theirs.

| Figure | tt | ss_cold | ff_hot | Netlists |
|---|---|---|---|---|
| Conversion gain (dB) | 16.56 | 16.07 | 15.82 | model |
| Conversion gain (dB), transistors | 16.58 | 16.26 | 15.93 | extracted core with schematic bias and buffer |
| Model against transistors, gain (dB) | 0.02 | 0.19 | 0.10 | model against extracted core with schematic bias and buffer |
| LO leakage (dBV rms) | -41.35 | -41.54 | -39.43 | model |
| LO leakage (dBV rms), transistors | -41.28 | -41.50 | -39.54 | extracted core with schematic bias and buffer |
| First IF pole (MHz) | 585.52 | 623.36 | 594.90 | model |
| Second IF pole (MHz) | 585.52 | 623.36 | 594.90 | model |
| Third IF pole (MHz) | 585.52 | 623.36 | 594.90 | model |
| IF bandwidth, -3 dB (MHz) | 298.56 | 317.86 | 303.34 | model |
| IF bandwidth of the load and buffer run, -3 dB (MHz) | 343.15 | 372.08 | 347.10 | extracted core with schematic bias and buffer |
| Largest error of the three poles, 10 to 150 MHz (dB) | 0.15 | 0.16 | 0.15 | model against extracted core with schematic bias and buffer |
| IIP3, lower IM3 at 90 MHz (dBm) | -6.65 | -7.49 | -4.98 | model |
| IIP3, upper IM3 at 120 MHz (dBm) | -6.57 | -7.42 | -4.91 | model |
| Two-tone IIP3, worse side (dBm) | -6.65 | -7.49 | -4.98 | model |
| RF pin voltage over source EMF, AC run (dB) | -6.39 | -6.76 | -5.98 | extracted core with schematic bias and buffer |
| Transconductance, RF pin to the pair (mS) | 30.80 | 30.94 | 29.12 | extracted core with schematic bias and buffer |
| LO at the switch gates, peak differential (mV) | 336.58 | 341.33 | 329.05 | extracted core with schematic bias and buffer |
| Switch current, both switches (mA) | 1.75 | 1.54 | 2.14 | extracted core with schematic bias and buffer |
| Load and buffer transimpedance (Ohm) | 377.35 | 347.62 | 374.15 | extracted core with schematic bias and buffer |
| Input 1 dB compression (dBm) | -15.85 | -17.03 | -14.37 | extracted core with schematic bias and buffer |
| Small-signal gain of the cubic fit (dB) | 16.63 | 16.29 | 15.95 | extracted core with schematic bias and buffer |
| Third-order coefficient a3/a1 at the pin (1/V2) | -65.56 | -86.61 | -40.91 | extracted core with schematic bias and buffer |
| RF pin voltage over source EMF, compression sweep (dB) | -6.44 | -6.77 | -6.16 | extracted core with schematic bias and buffer |

### LO drive

Conversion gain at -40 dBm and 2.40 GHz for four LO levels 3 dB apart.

| LO peak differential EMF (mV) | tt | ss_cold | ff_hot | Netlists |
|---|---|---|---|---|
| 200 | 13.48 | 14.29 | 11.76 | extracted core with schematic bias and buffer |
| 283 | 15.60 | 15.76 | 14.39 | extracted core with schematic bias and buffer |
| 400 | 16.57 | 16.26 | 15.92 | extracted core with schematic bias and buffer |
| 566 | 16.82 | 16.19 | 16.52 | extracted core with schematic bias and buffer |

The gain falls by 0.97 dB at tt, 0.50 dB at ss_cold and 1.53 dB at ff_hot when the LO drops to 283 mV. The pair sits in moderate inversion at balance and needs about 0.3 V of gate difference to steer 90% of the current, and the coupling capacitors pass only part of the LO EMF to the gates. At ss_cold the gain peaks near the nominal drive and falls slightly at 566 mV. The LO should therefore be held at 400 mV peak differential EMF or above.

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
| Core size | 307.1 um by 136.2 um (41,813 um2) | `make layout` |
| DRC (kit deck, recommended rules) and LVS | clean, match | `signoff run signoff/core.toml` in the same clean clone |
| Wiring capacitance of the extracted core | 1.00 pF | the same run's extraction |
| Largest distance from N+ active to a substrate tie | 10.1 um (limit 20 um) | `tie_distance` bench of the same run |

The switching pair is common-centroid with dummies at both ends, and the loads are interdigitated rsil segments. The bias and buffer have no layout yet, so the IP's final area is larger than the core's.

## Schematic and extracted figures

Magic lists each of the core's 469 fingers as a transistor of its own, and a sign-off run on that netlist would take over 100 minutes on 8 cores. `layout/merge_fingers.py` merges the fingers that are in parallel into the kit's multi-finger devices (ng set, widths, junction areas and perimeters summed), and signoff simulates that netlist through its `extracted` key after matching it against the schematic. The results above are on the merged netlist.

The extraction adds about 1.0 pF of wiring capacitance. Node X carries 301 fF (10 fF estimated in the schematic), each load output about 160 fF (10 fF estimated) and each switch gate about 80 fF (5 fF estimated). Even so, the first extracted core had about 2 dB more gain than the schematic. The kit's model adds gate capacitance to a pre-layout device that an extracted one does not get (pre_layout = 0), and its gate capacitance depends on ng. In a device run at tt, 300 um of pair at a Vgs of 0.8 V had 0.41 pF of gate capacitance as a schematic device, 0.40 pF as 150 single-finger devices and 0.28 pF as one merged device, so the merged pair and transconductor load X and the input less.

This comparison was made with the first drawn core, whose loads were 147 um long (520 Ohm), before the loads were shortened for the intercept (126 um, about 440 Ohm). The schematic figures below come from `signoff sim signoff/downmixer.toml BENCH --corner X` on the same cells before the core was drawn, with the leaves' estimated wire loads. The per-finger figures come from a sign-off run on the unmerged extraction that was stopped for time after four benches, and the merged figures from the clean-clone sign-off run of that core. Every row holds on each netlist. The shorter loads cost 0.8 to 1.0 dB of gain at the three corners.

| Row | Corner | Schematic | Extracted core, per finger | Extracted core, merged |
|---|---|---|---|---|
| Conversion gain (dB) | tt | 15.53 | 16.25 | 17.48 |
| | ss_cold | 15.48 | 16.19 | 17.28 |
| | ff_hot | 14.54 | 15.45 | 16.71 |
| IF droop, 10 to 150 MHz (dB) | tt | 0.79 | 1.07 | 0.79 |
| | ss_cold | 0.99 | 1.27 | 0.99 |
| | ff_hot | 0.55 | 0.80 | 0.49 |
| S11, worst over the band (dB) | tt | -17.7 | -17.3 | -16.5 |
| | ss_cold | -19.2 | -19.6 | -19.6 |
| | ff_hot | -13.4 | -13.2 | -12.4 |
| LO leakage (dBV rms) | tt | -39.8 | -42.1 | -41.3 |
| | ss_cold | -40.1 | -42.2 | -41.5 |
| | ff_hot | -37.9 | -40.6 | -39.6 |
| DSB noise figure, estimate (dB) | tt | 8.3 | not run | 7.7 |
| | ss_cold | 6.9 | not run | 6.3 |
| | ff_hot | 9.3 | not run | 8.8 |
| Gain lost for 3 dB less LO (dB) | tt | 1.38 | not run | 1.02 |
| | ss_cold | 0.78 | not run | 0.50 |
| | ff_hot | 2.04 | not run | 1.59 |

The per-finger run also gave 7.0 mV as the worst offset of its first 20 mismatch samples. The load capacitance is what moved the IF droop at the wcs crossings (1.58 to 1.70 dB), and the capacitance at X is what costs gain at 2.4 GHz.
