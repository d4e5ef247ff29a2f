# Crossings

The locked corners pair fast transistors with bcs passives and slow transistors with wcs passives, at the matching ends of supply and temperature. The specification's ranges also allow the mixed cases below, where the bleed, the IF poles and the bias move against each other. We run them from `crossings/downmixer.toml`, which declares each one as a corner and lists the same cells and benches as the sign-off configuration. It lives outside `signoff/`, so CI does not run it.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_hivdd_cold | ss | 1.32 | -40 | wcs |
| ff_lovdd_hot_bcs | ff | 1.08 | 85 | bcs |
| ff_lovdd_hot_wcs | ff | 1.08 | 85 | wcs |
| ss_lovdd_cold_bcs | ss | 1.08 | -40 | bcs |
| ss_lovdd_hot_wcs | ss | 1.08 | 85 | wcs |

`make crossings` runs the conversion, if_response, s11, quiescent and startup benches at each crossing and prints the table below with `crossings/table.py`. Each block is reached by one of these short benches (bias by startup, gm by s11, bleed and switch by quiescent, buffer by if_response). The first two tables are from the schematic, with the leaves' estimated wire loads. The last is from the drawn core's extraction, with schematic bias and buffer.

## Results

Schematic, `make crossings` (configuration `crossings/downmixer.toml`) on the current cells.

| Figure | ss_hivdd_cold | ff_lovdd_hot_bcs | ff_lovdd_hot_wcs | ss_lovdd_cold_bcs | ss_lovdd_hot_wcs |
|---|---|---|---|---|---|
| Conversion gain (dB) | 15.93 | 13.83 | 16.29 | 13.35 | 16.48 |
| IF droop, 10 to 150 MHz (dB) | 0.95 | 0.52 | 1.58 | 0.45 | 1.55 |
| S11, worst in band (dB) | -22.8 | -12.9 | -13.0 | -14.3 | -13.3 |
| LO leakage (dBV rms) | -37.9 | -39.8 | -46.9 | -33.6 | -48.3 |
| Supply current (mA) | 5.59 | 5.31 | 3.96 | 5.73 | 3.37 |
| Supply current after the 10 us ramp (mA) | 5.51 | 5.15 | 3.84 | 5.64 | 3.30 |
| X (V) | 0.437 | 0.270 | 0.267 | 0.385 | 0.329 |
| IF DC (V) | 0.433 | 0.305 | 0.335 | 0.282 | 0.315 |
| I_gm (mA) | 3.77 | 3.62 | 2.70 | 3.89 | 2.29 |
| I_bleed (mA) | 1.98 | 1.79 | 1.36 | 1.98 | 1.13 |
| I_sw (mA) | 1.79 | 1.83 | 1.34 | 1.91 | 1.16 |

The locked corners on the same cells, schematic, `signoff sim signoff/downmixer.toml BENCH --corner X` (quiescent with `--samples 0`).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Conversion gain (dB) | 15.53 | 15.48 | 14.54 |
| IF droop, 10 to 150 MHz (dB) | 0.79 | 0.99 | 0.55 |
| S11, worst in band (dB) | -17.7 | -19.2 | -13.4 |
| LO leakage (dBV rms) | -39.8 | -40.1 | -37.9 |
| Supply current (mA) | 5.19 | 4.43 | 6.35 |
| Supply current after the 10 us ramp (mA) | 5.09 | 4.35 | 6.19 |
| X (V) | 0.351 | 0.392 | 0.302 |
| IF DC (V) | 0.376 | 0.282 | 0.452 |
| I_gm (mA) | 3.51 | 3.05 | 4.30 |
| I_bleed (mA) | 1.79 | 1.53 | 2.22 |
| I_sw (mA) | 1.72 | 1.52 | 2.08 |

Every row of the specification holds at every crossing. The ff_hot supply current of 6.35 mA is above 6 mA, but that row is stated at tt only (5.19 mA).

For comparison, the first circuit at the crossings, schematic, the same target and configuration on the cells before the changes below.

| Figure | ss_hivdd_cold | ff_lovdd_hot_bcs | ff_lovdd_hot_wcs | ss_lovdd_cold_bcs | ss_lovdd_hot_wcs |
|---|---|---|---|---|---|
| Conversion gain (dB) | 15.63 | 13.13 | 15.81 | 13.01 | 16.35 |
| IF droop, 10 to 150 MHz (dB) | 1.33 | 0.84 | 2.78 | 0.35 | 2.68 |
| S11, worst in band (dB) | -21.3 | -11.8 | -11.4 | -14.3 | -12.1 |
| LO leakage (dBV rms) | -46.6 | -47.8 | -56.0 | -41.2 | -57.5 |
| Supply current (mA) | 5.37 | 5.09 | 3.80 | 5.55 | 3.24 |
| Supply current after the 10 us ramp (mA) | 5.31 | 4.94 | 3.69 | 5.46 | 3.18 |
| X (V) | 0.407 | 0.241 | 0.244 | 0.325 | 0.298 |
| IF DC (V) | 0.436 | 0.312 | 0.340 | 0.288 | 0.318 |
| I_gm (mA) | 3.76 | 3.59 | 2.68 | 3.86 | 2.28 |
| I_bleed (mA) | 1.98 | 1.79 | 1.36 | 1.99 | 1.13 |
| I_sw (mA) | 1.77 | 1.79 | 1.32 | 1.87 | 1.14 |

## With the extracted core

Extracted core (Magic's extraction with its fingers merged, as in the sign-off configuration) with schematic bias and buffer, `make -j5 crossings` after the core was drawn. The configuration lists core with its layout, so the run's note names only bias and buffer as simulated from SPICE.

| Figure | ss_hivdd_cold | ff_lovdd_hot_bcs | ff_lovdd_hot_wcs | ss_lovdd_cold_bcs | ss_lovdd_hot_wcs |
|---|---|---|---|---|---|
| Conversion gain (dB) | 17.88 | 15.77 | 18.09 | 14.99 | 18.17 |
| IF droop, 10 to 150 MHz (dB) | 0.93 | 0.48 | 1.70 | 0.34 | 1.69 |
| S11, worst in band (dB) | -21.9 | -12.1 | -13.5 | -13.0 | -14.0 |
| LO leakage (dBV rms) | -39.3 | -41.6 | -48.5 | -35.0 | -49.9 |
| Supply current (mA) | 5.60 | 5.32 | 3.97 | 5.73 | 3.37 |
| Supply current after the 10 us ramp (mA) | 5.51 | 5.14 | 3.84 | 5.63 | 3.30 |
| X (V) | 0.441 | 0.273 | 0.270 | 0.389 | 0.333 |
| IF DC (V) | 0.424 | 0.292 | 0.325 | 0.273 | 0.307 |
| I_gm (mA) | 3.77 | 3.63 | 2.71 | 3.90 | 2.29 |
| I_bleed (mA) | 1.98 | 1.79 | 1.36 | 1.98 | 1.13 |
| I_sw (mA) | 1.80 | 1.84 | 1.35 | 1.92 | 1.16 |

Every row of the specification holds at every crossing with the extracted core. The worst droop is 1.70 dB at ff, 1.08 V, 85 C with wcs passives, 0.12 dB above the schematic, because the extracted loads carry about 160 fF each against the 10 fF that the schematic estimated, and the worst LO leakage is -35.0 dBV at ss, 1.08 V, -40 C with bcs passives. Gain is 1.6 to 2.0 dB above the schematic (see the README on the merged fingers). The operating point moves by less than 10 mV and 0.02 mA, since the extraction adds only capacitance.

## With the model and shorter loads

The model bench joined the crossings once the model existed. In the run above with 520 Ohm loads, `make -j5 crossings` gave a two-tone intercept of -6.72, -10.15, -8.93, -8.99 and -9.07 dBm in the order of the columns, so ff, 1.08 V, 85 C with bcs passives missed the -10 dBm row. The loads were shortened from 147 to 126 um (Design failures, "Intercept short at ff, 1.08 V, 85 C", says why), the core was drawn and extracted again, and the whole run was repeated. It was repeated once more after the model bench began to take its switch current from a block run with the LO at the gates (Design failures, "Model LO leakage below the transistors'"), on commit 3fc3630, and the table is from that last run. Extracted core with schematic bias and buffer, model figures from that run's own block runs at each crossing.

| Figure | ss_hivdd_cold | ff_lovdd_hot_bcs | ff_lovdd_hot_wcs | ss_lovdd_cold_bcs | ss_lovdd_hot_wcs |
|---|---|---|---|---|---|
| Conversion gain (dB) | 16.82 | 15.22 | 17.41 | 13.91 | 17.39 |
| IF droop, 10 to 150 MHz (dB) | 0.81 | 0.35 | 1.54 | 0.25 | 1.53 |
| S11, worst in band (dB) | -21.8 | -12.0 | -13.6 | -12.9 | -14.1 |
| LO leakage (dBV rms) | -39.3 | -41.4 | -48.4 | -35.1 | -49.8 |
| Supply current (mA) | 5.62 | 5.36 | 4.00 | 5.76 | 3.39 |
| Supply current after the 10 us ramp (mA) | 5.54 | 5.18 | 3.87 | 5.66 | 3.32 |
| X (V) | 0.444 | 0.278 | 0.274 | 0.392 | 0.337 |
| IF DC (V) | 0.475 | 0.345 | 0.377 | 0.313 | 0.353 |
| I_gm (mA) | 3.78 | 3.65 | 2.72 | 3.90 | 2.30 |
| I_bleed (mA) | 1.98 | 1.79 | 1.36 | 1.98 | 1.13 |
| I_sw (mA) | 1.80 | 1.86 | 1.36 | 1.92 | 1.17 |
| Two-tone IIP3, model (dBm) | -5.31 | -7.69 | -6.71 | -6.73 | -6.93 |
| Model against transistors, gain (dB) | 0.32 | 0.00 | 0.03 | 0.11 | 0.12 |
| LO leakage, model (dBV rms) | -39.0 | -41.7 | -49.5 | -34.3 | -51.1 |
| Input 1 dB compression (dBm) | -14.84 | -17.10 | -16.46 | -16.17 | -16.58 |

Every row holds at every crossing. The intercept's worst is now -7.69 dBm at ff, 1.08 V, 85 C with bcs passives, and the model agrees with the transistors' gain within 0.32 dB. The model's LO leakage lies within 0.8 dB of the transistors' at the three crossings with bcs passives or at 1.32 V, but 1.1 and 1.3 dB under it at the two with wcs passives at 85 C. That gap has not been traced to a term of the model yet, and no row depends on the model's leakage. The gain fell by 0.6 to 1.1 dB and the worst is 13.91 dB at ss, 1.08 V, -40 C with bcs passives. The droop fell by up to 0.16 dB, since the load pole moved up with the shorter loads.

## Changes and what they moved

**IF droop.** The first circuit reached 2.78 dB at ff, 1.08 V, 85 C with wcs passives. An AC run of the IF chain with the switches balanced showed most of it at the load nodes but not from the load pole. The 2 kOhm gate feeds and the LO coupling MIMs made a corner inside the IF band. With 5 kOhm feeds, C1 cut from 0.27 to 0.1 pF and the buffer's R2 and C3 reduced, the worst droop is 1.58 dB. The same crossing with 40 fF more on each of out_p and out_n, for the wiring of the drawn core, gave 1.62 dB in a scratch copy of the if_response deck. The worst LO leakage is -33.6 dBV at ss, 1.08 V, -40 C with bcs passives, 8.6 dB inside the limit.

**Switching with a weaker LO.** The pair went from 60 to 300 um per side at the same switch current, with the coupling MIMs (0.6 to 3 pF) and both switch replicas scaled with it. The table gives the conversion gain at 400 and 283 mV peak LO EMF, schematic, from `signoff sim` of the conversion deck and of a scratch copy with the LO at 283 mV.

| Corner | First circuit, 400 mV (dB) | First circuit, 283 mV (dB) | Loss (dB) | Now, 400 mV (dB) | Now, 283 mV (dB) | Loss (dB) |
|---|---|---|---|---|---|---|
| tt | 15.28 | 12.79 | 2.49 | 15.53 | 14.15 | 1.38 |
| ss_cold | 15.38 | 13.52 | 1.85 | 15.48 | 14.70 | 0.78 |
| ff_hot | 13.76 | 10.77 | 2.99 | 14.54 | 12.50 | 2.04 |
| ss_hivdd_cold | 15.63 | 13.43 | 2.20 | 15.93 | 14.97 | 0.96 |
| ff_lovdd_hot_bcs | 13.13 | 10.47 | 2.67 | 13.83 | 12.11 | 1.72 |
| ff_lovdd_hot_wcs | 15.81 | 13.55 | 2.27 | 16.29 | 15.05 | 1.24 |
| ss_lovdd_cold_bcs | 13.01 | 10.58 | 2.43 | 13.35 | 12.25 | 1.10 |
| ss_lovdd_hot_wcs | 16.35 | 14.38 | 1.98 | 16.48 | 15.57 | 0.91 |

The loss is still above 1 dB at tt, ff_hot and four crossings. The RF current splits between the switches as their small-signal gm do, and a DC sweep of the pair alone puts that split in moderate inversion even at 300 um. Wider pairs gain little more, because their own gate capacitance carries RF current at 2.4 GHz (480 um took another 0.3 dB off at ff_hot and cost full-LO gain), and the gate swing cannot exceed the LO EMF without an inductor.

**Intercept.** The a3-implied intercept is the pin amplitude sqrt(4/(3|a3/a1|)) referred to the EMF with pin_to_emf_db and taken as available power from 50 Ohm. The figures come from `signoff sim signoff/downmixer.toml model --corner X` (crossings from `crossings/downmixer.toml`), schematic.

| Corner | a3/a1 before (1/V2) | Intercept before (dBm) | a3/a1 after (1/V2) | Intercept after (dBm) |
|---|---|---|---|---|
| tt | -86.1 | -7.2 | -69.7 | -6.6 |
| ss_cold | -89.1 | -7.1 | -89.8 | -7.4 |
| ff_hot | -47.7 | -4.7 | -40.4 | -4.5 |
| ss_lovdd_hot_wcs | -128.1 | -7.7 | -97.2 | -6.8 |
| ff_lovdd_hot_wcs | | | -94.7 | -6.7 |
| ss_lovdd_cold_bcs | | | -66.5 | -7.3 |

After the wider pair alone (10 kOhm feeds, replica at its first current) tt gave a3/a1 of -68.7 and -6.5 dBm.

**Switch current at ss, 1.08 V, 85 C, wcs.** I_sw is 1.16 mA there, under the plan's 1.3 mA. The bleed already tracks the transconductor, since I_bleed/I_gm stays between 0.49 and 0.53 at every corner and crossing above, so deriving vbp from the gm replica would not move I_sw. The low I_sw follows I_gm, which the constant-gm reference sets so that gm goes as 1/R of its rsil. At wcs and 85 C the sheet resistance is about 1.34 times its tt value, so Gm falls by about the same factor, to about 25 mS, and Gm times 40 mV is about 1.0 mA. The 1.3 mA figure is that product at tt. The model run at this crossing confirms it, with an intercept of -6.8 dBm and P1dB of -16.5 dBm, both better than at ss_cold. The bleed was left as it is, because a smaller bleed raises I_sw, and with it the pair's overdrive, at every other corner.

**Start-up.** The weak pull-down on ngate was removed. The correct circuit starts at every corner and crossing (startup rows above). The planted start-up fault now wires the start-up device's drain to ngate. A scratch copy of the cells with that patch applied gave 0.17, 0.13 and 0.21 mA after the ramp at tt, ss_cold and ff_hot, against the 1 mA row.
