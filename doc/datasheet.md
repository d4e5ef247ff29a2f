# Greenband Downmixer datasheet

Greenband Downmixer is a 2.4 GHz receive mixer for a ZigBee and Bluetooth low-energy radio in IHP SG13G2. It converts the 2.400 to 2.4835 GHz band to an IF of 100 to 183.5 MHz with a 2.30 GHz low-side LO, and runs from 1.08 to 1.32 V over -40 to 85 C.

It is a single-balanced active mixer built around current bleeding. A common-source NMOS with inductive degeneration turns the RF pin voltage into current, and a PMOS source feeds about half of that current into the switching pair's common node. The pair and its rsil loads therefore carry only 1.7 mA of the transconductor's 3.5 mA, which keeps the LO fundamental at the IF output low and leaves headroom at 1.08 V. A differential source follower drives the next stage, and a beta-multiplier reference with start-up sets every current.

The core (transconductor, bleed source, switching pair, loads, DC block and LO coupling capacitors) is drawn and measures 307.1 um by 143.2 um. The bias and buffer are not drawn yet and are simulated from their schematics. The gate and source coils are not part of the layout. The kit has no inductor model, so every figure below assumes lumped coils of 4.0 nH and 1.55 nH with a Q of 8 at 2.44 GHz, and the integrator must provide coils of that value and quality.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| rf | input | RF from a 50 Ohm source, DC blocked on chip by about 6 pF |
| lo_p, lo_n | input | 2.30 GHz differential LO, AC coupled on chip by 3 pF per side |
| if_p, if_n | output | Differential IF, 0.27 to 0.44 V DC over the corners, for 10 kOhm in parallel with 200 fF per side |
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
| Gate and source coils | 4.0 nH and 1.55 nH, Q of 8 at 2.44 GHz |

The results are given at the three corners below. The other combinations that the specification's ranges allow are run outside CI and recorded in the project's Crossings document.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_cold | ss | 1.08 | -40 | wcs |
| ff_hot | ff | 1.32 | 85 | bcs |

## Results

The figures below come from the sign-off run `signoff run signoff/downmixer.toml` on commit de88df6 in a clean clone (`.ci/run`), whose verdict is OPEN because the model's two rows are not run yet. That run simulates the drawn core from its extraction, with its wiring capacitance, and the bias and buffer from their schematics. Its note names bias and buffer as the only cells simulated from SPICE, so every transistor figure here is marked "extracted core with schematic bias and buffer". The sign-off command's own table labels these rows "met on the schematic" because bias and buffer have no layout, and that label is not used here. The tables are printed by `make plots` from the last run, and the status is the one the run gave each row.

| Row | Limit | tt | ss_cold | ff_hot | Status | Netlists |
|---|---|---|---|---|---|---|
| Whole circuit converts after power-up (dB) | at least 12 | 17.48 |  |  | met | extracted core with schematic bias and buffer |
| Conversion gain, -40 dBm at 2.40 GHz (dB) | at least 12 | 17.48 | 17.28 | 16.71 | met | extracted core with schematic bias and buffer |
| IF droop, 10 to 150 MHz (dB) | at most 3 | 0.79 | 0.99 | 0.49 | met | extracted core with schematic bias and buffer |
| S11, worst over the band (dB) | at most -8 | -16.55 | -19.59 | -12.43 | met | extracted core with schematic bias and buffer |
| LO leakage at the IF output (dBV rms) | at most -25 | -41.33 | -41.51 | -39.64 | met | extracted core with schematic bias and buffer |
| IF offset without trim, worst of 30 samples (mV) | at most 30 | 12.62 |  |  | met | extracted core with schematic bias and buffer |
| Supply current (mA) | at most 6 | 5.20 |  |  | met | extracted core with schematic bias and buffer |
| Supply current after a 10 us ramp (mA) | at least 1 | 5.09 | 4.35 | 6.19 | met | extracted core with schematic bias and buffer |
| Two-tone IIP3 (dBm) | at least -10 | not run | not run | not run | not measured | model |
| Model against transistors, gain (dB) | at most 1 | not run | not run | not run | not measured | model against extracted core with schematic bias and buffer |
| DSB noise figure, estimate from .noise with the switches frozen (dB) | at most 12 (stretch) | 7.73 | 6.29 | 8.76 | met (stretch) | extracted core with schematic bias and buffer |
| Input 1 dB compression (dBm) | at least -20 (stretch) | -17.74 | -19.26 | -15.99 | met (stretch) | extracted core with schematic bias and buffer |
| Gain lost for 3 dB less LO (dB) | at most 1 (stretch) | 1.02 | 0.50 | 1.59 | missed (stretch) | extracted core with schematic bias and buffer |

Conversion gain is the differential IF amplitude over the RF pin amplitude, with the source's EMF at -40 dBm available. The supply current and offset rows are stated at tt alone, and the offset is the worst of 30 fixed-seed mismatch samples. The gain lost for 3 dB less LO is a stretch row of the project's own and is missed at tt and ff_hot (see the LO drive table below).

The noise figure is an estimate, because ngspice has no periodic noise analysis. It comes from .noise with the pair frozen at the LO peak, taken at the pair's drains, with the excess noise scaled by pi squared over 8 for commutation and double-sideband detection. The buffer's own noise is left out.

The real-number model is not built yet, so the IIP3 and model-comparison rows are not run. As an estimate until then, the third-order coefficient that the compression sweep fits (table below) puts a cubic's intercept at -8.3, -9.6 and -6.6 dBm available power at tt, ss_cold and ff_hot. This is worked out from that run's a3/a1 and pin-to-EMF figures, extracted core with schematic bias and buffer, and is not the row's figure. The margin to the -10 dBm row is thin at ss_cold.

### Operating point

| Quantity | tt | ss_cold | ff_hot | Netlists |
|---|---|---|---|---|
| Supply current, LO running (mA) | 5.20 | 4.43 | 6.37 | extracted core with schematic bias and buffer |
| Switch current, both switches (mA) | 1.73 | 1.53 | 2.09 | extracted core with schematic bias and buffer |
| IF output DC level (V) | 0.37 | 0.27 | 0.44 | extracted core with schematic bias and buffer |
| Node X DC level (V) | 0.35 | 0.40 | 0.31 | extracted core with schematic bias and buffer |

The supply current rises to 6.37 mA at ff_hot because the constant-gm reference raises its current with temperature, as rsil does. The specification states the supply current at tt only.

### Model and compression sweep

The model bench prints the model's figures beside the transistor compression sweep that gives the model its third-order coefficient. The sweep steps the RF level from -40 to -6 dBm in one transient and fits a cubic up to the 1 dB point.

| Figure | tt | ss_cold | ff_hot | Netlists |
|---|---|---|---|---|
| Conversion gain (dB) | not run | not run | not run | model |
| Conversion gain (dB), transistors | 17.48 | 17.28 | 16.71 | extracted core with schematic bias and buffer |
| Model against transistors, gain (dB) | not run | not run | not run | model against extracted core with schematic bias and buffer |
| LO leakage (dBV rms) | not run | not run | not run | model |
| LO leakage (dBV rms), transistors | -41.33 | -41.51 | -39.64 | extracted core with schematic bias and buffer |
| First IF pole (MHz) | not run | not run | not run | model |
| Second IF pole (MHz) | not run | not run | not run | model |
| Third IF pole (MHz) | not run | not run | not run | model |
| IF bandwidth, -3 dB (MHz) | not run | not run | not run | model |
| IIP3, lower IM3 at 90 MHz (dBm) | not run | not run | not run | model |
| IIP3, upper IM3 at 120 MHz (dBm) | not run | not run | not run | model |
| Two-tone IIP3, worse side (dBm) | not run | not run | not run | model |
| Input 1 dB compression (dBm) | -17.74 | -19.26 | -15.99 | extracted core with schematic bias and buffer |
| Small-signal gain of the cubic fit (dB) | 17.52 | 17.30 | 16.76 | extracted core with schematic bias and buffer |
| Third-order coefficient a3/a1 at the pin (1/V2) | -99.24 | -143.53 | -63.87 | extracted core with schematic bias and buffer |
| RF pin voltage over source EMF (dB) | -6.45 | -6.77 | -6.20 | extracted core with schematic bias and buffer |

### LO drive

Conversion gain at -40 dBm and 2.40 GHz for four LO levels 3 dB apart.

| LO peak differential EMF (mV) | tt | ss_cold | ff_hot | Netlists |
|---|---|---|---|---|
| 200 | 14.24 | 15.24 | 12.40 | extracted core with schematic bias and buffer |
| 283 | 16.45 | 16.77 | 15.11 | extracted core with schematic bias and buffer |
| 400 | 17.47 | 17.27 | 16.70 | extracted core with schematic bias and buffer |
| 566 | 17.58 | 16.64 | 17.24 | extracted core with schematic bias and buffer |

The gain falls by 1.02 dB at tt and 1.59 dB at ff_hot when the LO drops to 283 mV. The pair sits in moderate inversion at balance and needs about 0.3 V of gate difference to steer 90% of the current, and the coupling capacitors pass only part of the LO EMF to the gates. At ss_cold the gain peaks near the nominal drive and falls slightly at 566 mV. The LO should therefore be held at 400 mV peak differential EMF or above.

## Curves

Each plot is drawn by `doc/datasheet_plots.py` (`make plots`) from the last sign-off run, and its title line and footer give its netlists and run. The two below come from the clean-clone run of commit de88df6 named above.

![Conversion gain against RF available power at tt, ss_cold and ff_hot, extracted core with schematic bias and buffer, from the compression sweep of the sign-off run](datasheet_compression.png)

![Conversion gain against LO peak differential EMF at tt, ss_cold and ff_hot, extracted core with schematic bias and buffer, from the lo_drive bench of the sign-off run](datasheet_lo_drive.png)

The next three plots need files that the run above does not write yet: the s11 bench's sweep over the band, and the model bench's IF response and two-tone spectrum. They are not drawn yet, and `make plots` fails while any of their files is missing.

![S11 from 2.40 to 2.4835 GHz with the switches held balanced, at tt, ss_cold and ff_hot, extracted core with schematic bias and buffer, against the -8 dB limit](datasheet_s11.png)

![IF response from 1 MHz to 3 GHz, normalised to 0 dB at 1 MHz, of the transistor load and buffer (extracted core with schematic bias and buffer) and of the model's three poles](datasheet_if_response.png)

![Two-tone IF output spectrum of the model at tt, tones at 2.400 and 2.410 GHz](datasheet_two_tone.png)

## Layout

![The drawn core, from build/layout/core.gds](layout.png)

| Figure | Value | From |
|---|---|---|
| Core size | 307.1 um by 143.2 um (43,963 um2) | `make layout` |
| DRC (kit deck, recommended rules) and LVS | clean, match | `signoff run signoff/core.toml` in the same clean clone |
| Wiring capacitance of the extracted core | 1.02 pF | the same run's extraction |
| Largest distance from N+ active to a substrate tie | 10.1 um (limit 20 um) | `tie_distance` bench of the same run |

The switching pair is common-centroid with dummies at both ends, and the loads are interdigitated rsil segments. The bias and buffer have no layout yet, so the IP's final area is larger than the core's.

## Schematic and extracted figures

Magic lists each of the core's 469 fingers as a transistor of its own, and a sign-off run on that netlist would take over 100 minutes on 8 cores. `layout/merge_fingers.py` merges the fingers that are in parallel into the kit's multi-finger devices (ng set, widths, junction areas and perimeters summed), and signoff simulates that netlist through its `extracted` key after matching it against the schematic. The results above are on the merged netlist.

The extraction adds about 1.0 pF of wiring capacitance. Node X carries 301 fF (10 fF estimated in the schematic), each load output about 160 fF (10 fF estimated) and each switch gate about 80 fF (5 fF estimated). Even so, the extracted core has about 2 dB more gain than the schematic. The kit's model adds gate capacitance to a pre-layout device that an extracted one does not get (pre_layout = 0), and its gate capacitance depends on ng. In a device run at tt, 300 um of pair at a Vgs of 0.8 V had 0.41 pF of gate capacitance as a schematic device, 0.40 pF as 150 single-finger devices and 0.28 pF as one merged device, so the merged pair and transconductor load X and the input less.

The schematic figures below come from `signoff sim signoff/downmixer.toml BENCH --corner X` on the same cells before the core was drawn, with the leaves' estimated wire loads. The per-finger figures come from a sign-off run on the unmerged extraction that was stopped for time after four benches, and the extracted figures are those of the results table. Every row holds on each netlist.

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
