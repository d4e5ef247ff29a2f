# Crossings

The locked corners pair fast transistors with bcs passives and slow transistors with wcs passives, at the matching ends of supply and temperature. The specification's ranges also allow the mixed cases below, where the bleed, the IF poles and the bias move against each other, and the process-skew cases, where the NMOS transconductor and switches move one way and the PMOS bleed the other. They run from `crossings/downmixer.toml`, which takes each one as a corner from `crossings/corners.toml` and lists the same cells and benches as the sign-off configuration. Both live outside `signoff/`, so CI does not run them.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_hivdd_cold | ss | 1.32 | -40 | wcs |
| ff_lovdd_hot_bcs | ff | 1.08 | 85 | bcs |
| ff_lovdd_hot_wcs | ff | 1.08 | 85 | wcs |
| ss_lovdd_cold_bcs | ss | 1.08 | -40 | bcs |
| ss_lovdd_hot_wcs | ss | 1.08 | 85 | wcs |
| fs_hivdd_cold_bcs | fs | 1.32 | -40 | bcs |
| sf_hivdd_hot_bcs | sf | 1.32 | 85 | bcs |
| fs_lovdd_hot_wcs | fs | 1.08 | 85 | wcs |
| sf_lovdd_cold_wcs | sf | 1.08 | -40 | wcs |

The I/Q pair's `crossings/iq.toml` includes the same corners. In fs the NMOS devices are fast and the PMOS devices slow, and sf is the reverse. `make -j4 crossings` runs the conversion, if_response, s11, quiescent, startup and model benches at each crossing, four crossings at a time, and prints the table with `crossings/table.py`. Each block is reached by one of these benches (bias by startup, gm by s11, bleed and switch by quiescent, buffer by if_response). Every block is now simulated from its extraction, and the model takes its terms from block runs at each crossing. The tables before the last one were run with the core alone drawn and the bias and buffer from their schematics.

## Results

Every figure below is from the extracted core as `make layout` now builds it, with the finger merge keeping the kit's per-finger fringe and `pre_layout=1`. The crossings come from `make -j4 crossings`, and the locked corners from `signoff sim signoff/downmixer.toml BENCH --corner X --samples 0` with the same six benches.

### Before the gain margin work

On commit 57e4745, before any design change.

| Figure | ss_hivdd_cold | ff_lovdd_hot_bcs | ff_lovdd_hot_wcs | ss_lovdd_cold_bcs | ss_lovdd_hot_wcs | fs_hivdd_cold_bcs | sf_hivdd_hot_bcs | fs_lovdd_hot_wcs | sf_lovdd_cold_wcs |
|---|---|---|---|---|---|---|---|---|---|
| Conversion gain (dB) | 15.07 | 13.29 | 14.99 | 12.58 | 15.07 | 12.58 | 14.09 | 14.97 | 14.44 |
| IF droop, 10 to 150 MHz (dB) | 1.27 | 0.86 | 1.94 | 0.74 | 1.93 | 0.88 | 0.86 | 1.93 | 1.32 |
| S11, worst in band (dB) | -22.7 | -13.3 | -13.1 | -14.6 | -13.4 | -13.8 | -14.4 | -13.2 | -20.0 |
| LO leakage (dBV rms) | -40.5 | -42.7 | -49.5 | -36.3 | -50.7 | -32.9 | -41.5 | -49.9 | -42.2 |
| Supply current (mA) | 5.61 | 5.34 | 3.99 | 5.74 | 3.38 | 8.31 | 6.02 | 3.73 | 4.77 |
| Supply current after the 10 us ramp (mA) | 5.54 | 5.18 | 3.87 | 5.66 | 3.32 | 8.19 | 5.92 | 3.64 | 4.69 |
| X (V) | 0.436 | 0.272 | 0.267 | 0.383 | 0.329 | 0.381 | 0.356 | 0.280 | 0.380 |
| IF DC (V) | 0.478 | 0.350 | 0.383 | 0.316 | 0.357 | 0.479 | 0.471 | 0.381 | 0.327 |
| I_gm (mA) | 3.77 | 3.63 | 2.70 | 3.89 | 2.28 | 5.56 | 4.06 | 2.52 | 3.26 |
| I_bleed (mA) | 1.98 | 1.79 | 1.36 | 1.98 | 1.13 | 2.91 | 2.11 | 1.24 | 1.68 |
| I_sw (mA) | 1.79 | 1.84 | 1.34 | 1.91 | 1.15 | 2.65 | 1.95 | 1.29 | 1.58 |
| Two-tone IIP3, model (dBm) | -3.32 | -4.54 | -3.85 | -4.87 | -4.27 | -3.34 | -3.57 | -3.86 | -5.03 |
| Model against transistors, gain (dB) | 0.91 | 1.44 | 1.42 | 0.87 | 1.48 | 1.13 | 1.56 | 1.46 | 1.06 |
| LO leakage, model (dBV rms) | -40.2 | -43.1 | -50.8 | -35.6 | -52.4 | -31.7 | -41.5 | -51.4 | -42.3 |
| Input 1 dB compression (dBm) | -12.98 | -14.04 | -13.61 | -14.39 | -13.76 | -12.77 | -13.08 | -13.58 | -14.71 |

The locked corners on the same commit.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Conversion gain (dB) | 14.62 | 14.49 | 13.92 |
| IF droop, 10 to 150 MHz (dB) | 1.13 | 1.33 | 0.89 |
| S11, worst in band (dB) | -17.9 | -19.2 | -13.9 |
| LO leakage (dBV rms) | -42.5 | -42.6 | -41.0 |
| Supply current (mA) | 5.21 | 4.45 | 6.39 |
| Supply current after the 10 us ramp (mA) | 5.12 | 4.37 | 6.23 |
| X (V) | 0.351 | 0.391 | 0.303 |
| IF DC (V) | 0.421 | 0.319 | 0.504 |
| I_gm (mA) | 3.52 | 3.05 | 4.31 |
| I_bleed (mA) | 1.79 | 1.53 | 2.22 |
| I_sw (mA) | 1.72 | 1.52 | 2.08 |
| Two-tone IIP3, model (dBm) | -4.16 | -4.91 | -2.86 |
| Model against transistors, gain (dB) | 1.39 | 0.98 | 1.42 |
| LO leakage, model (dBV rms) | -42.7 | -42.8 | -40.9 |
| Input 1 dB compression (dBm) | -13.61 | -14.60 | -12.28 |

The lowest gain was 12.58 dB, at ss, 1.08 V, -40 C and at fs, 1.32 V, -40 C, both with bcs passives. There the rsil loads are at their lowest, and the extra current that the constant-gm reference gives the transconductor hardly raises its Gm (Attempts at the gain margin, "Where the gain goes").

### After

With the final input (a 0.65 pF gate-to-source MIM, coils of 5.64 and 1.16 nH and the gm replica's source resistor at 27.8 Ohm), the redrawn symmetric pair and the model's drain-to-gate feedback, common-mode and switching-load terms. The crossings come from `make -j4 crossings` on commit 843ff9b, and the locked corners from the sign-off run of a clean clone's `.ci/run` on the same commit.

| Figure | ss_hivdd_cold | ff_lovdd_hot_bcs | ff_lovdd_hot_wcs | ss_lovdd_cold_bcs | ss_lovdd_hot_wcs | fs_hivdd_cold_bcs | sf_hivdd_hot_bcs | fs_lovdd_hot_wcs | sf_lovdd_cold_wcs |
|---|---|---|---|---|---|---|---|---|---|
| Conversion gain (dB) | 16.58 | 14.92 | 16.08 | 14.44 | 16.20 | 14.49 | 15.80 | 16.07 | 15.88 |
| IF droop, 10 to 150 MHz (dB) | 1.56 | 0.92 | 2.34 | 0.78 | 2.30 | 0.94 | 0.90 | 2.33 | 1.63 |
| S11, worst in band (dB) | -18.4 | -14.4 | -12.0 | -16.3 | -12.4 | -16.1 | -15.8 | -12.1 | -16.8 |
| LO leakage (dBV rms) | -40.6 | -42.9 | -49.7 | -36.3 | -50.9 | -32.9 | -41.7 | -50.1 | -42.3 |
| Supply current (mA) | 5.62 | 5.34 | 3.98 | 5.78 | 3.37 | 8.34 | 6.02 | 3.73 | 4.78 |
| Supply current after the 10 us ramp (mA) | 5.54 | 5.18 | 3.86 | 5.69 | 3.32 | 8.22 | 5.92 | 3.63 | 4.70 |
| X (V) | 0.435 | 0.271 | 0.267 | 0.381 | 0.329 | 0.379 | 0.356 | 0.280 | 0.379 |
| IF DC (V) | 0.478 | 0.351 | 0.387 | 0.312 | 0.360 | 0.475 | 0.473 | 0.384 | 0.327 |
| I_gm (mA) | 3.77 | 3.63 | 2.69 | 3.92 | 2.28 | 5.60 | 4.06 | 2.52 | 3.26 |
| I_bleed (mA) | 1.98 | 1.79 | 1.36 | 1.98 | 1.13 | 2.91 | 2.11 | 1.24 | 1.68 |
| I_sw (mA) | 1.79 | 1.84 | 1.33 | 1.94 | 1.15 | 2.69 | 1.95 | 1.28 | 1.59 |
| Two-tone IIP3, model (dBm) | -4.81 | -6.00 | -5.07 | -6.59 | -5.42 | -5.07 | -5.14 | -5.08 | -6.39 |
| Model against transistors, gain (dB) | 0.33 | 0.04 | 0.03 | 0.16 | 0.34 | 0.00 | 0.23 | 0.13 | 0.31 |
| LO leakage, model (dBV rms) | -40.4 | -43.3 | -51.1 | -35.6 | -52.6 | -31.8 | -41.7 | -51.6 | -42.5 |
| Input 1 dB compression (dBm) | -14.58 | -15.57 | -15.04 | -16.11 | -15.21 | -14.54 | -14.72 | -15.02 | -16.17 |

The locked corners, from the sign-off run.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Conversion gain (dB) | 16.23 | 15.93 | 15.62 |
| IF droop, 10 to 150 MHz (dB) | 1.33 | 1.64 | 0.95 |
| S11, worst in band (dB) | -19.8 | -16.4 | -15.3 |
| LO leakage (dBV rms) | -42.7 | -42.7 | -41.2 |
| Supply current (mA) | 5.21 | 4.45 | 6.38 |
| Supply current after the 10 us ramp (mA) | 5.12 | 4.38 | 6.23 |
| X (V) | 0.351 | 0.390 | 0.303 |
| IF DC (V) | 0.423 | 0.319 | 0.506 |
| I_gm (mA) | 3.52 | 3.05 | 4.30 |
| I_bleed (mA) | 1.79 | 1.53 | 2.22 |
| I_sw (mA) | 1.72 | 1.53 | 2.08 |
| Two-tone IIP3, model (dBm) | -5.59 | -6.25 | -4.47 |
| Model against transistors, gain (dB) | 0.30 | 0.35 | 0.04 |
| LO leakage, model (dBV rms) | -42.9 | -42.9 | -41.1 |
| Input 1 dB compression (dBm) | -15.27 | -16.03 | -13.96 |

The smaller MIM raises the transconductor's w_T, and the coils keep the input matched to 50 Ohm. The transconductance from the pin that the model bench measures rose by 1.2 to 2.1 dB (29.6 to 36.6 mS at tt) while the load transimpedance stayed within 0.4 Ohm, and the conversion gain rose with it by 1.1 to 2.0 dB. It rose most at the cold crossings with bcs passives, where it was lowest, and least at the hot crossings with wcs passives, where the larger wcs MIM keeps w_T lowest. The worst gain is now 14.44 dB at ss, 1.08 V, -40 C with bcs passives, and the worst intercept -6.59 dBm at the same crossing. A run of the crossings with the input changed but the pair not yet redrawn and the model not yet changed gave 14.49 dB and -6.75 dBm there, so the redrawn gate lines cost about 0.05 dB of gain. Every DC level and current stayed within 5 mV and 0.05 mA of the run before, since only capacitance and coils changed. The IF droop rose by up to 0.40 dB, most with wcs passives, whose larger MIMs pull the higher-Q input's resonance down and tilt the gain between the 2.31 and 2.45 GHz tones. Its worst is 2.34 dB at ff, 1.08 V, 85 C with wcs passives. The S11 at the three hot crossings with wcs passives moved from about -13 to about -12 dB (worst -12.0 dB), and the LO leakage moved by 0.2 dB at most.

Before the model's changes its gain lay 0.87 to 1.56 dB above the transistors' on the honest extraction, and 1.00 to 1.70 dB above once the input was changed. With the drain-to-gate feedback and the drains' common mode and loads with the LO running taken from block runs (Design failures, "Model gain 1.4 dB above the honest extraction" and "Model gain 1.4 dB above the schematic"), it lies within 0.34 dB of the transistors at every crossing and within 0.35 dB at the locked corners.

### Every block drawn

With the bias, core and buffer each simulated from its merged extraction, and the reference resistor drawn as five segments of 22.91 um in both the schematic and the layout (Design failures, "Drawn reference resistor 4% high"). The crossings come from `make -j3 crossings` on commit b7a0c35, and the locked corners from `signoff run signoff/downmixer.toml` on the same commit.

| Figure | ss_hivdd_cold | ff_lovdd_hot_bcs | ff_lovdd_hot_wcs | ss_lovdd_cold_bcs | ss_lovdd_hot_wcs | fs_hivdd_cold_bcs | sf_hivdd_hot_bcs | fs_lovdd_hot_wcs | sf_lovdd_cold_wcs |
|---|---|---|---|---|---|---|---|---|---|
| Conversion gain (dB) | 16.51 | 14.81 | 15.85 | 14.41 | 15.99 | 14.47 | 15.69 | 15.84 | 15.80 |
| IF droop, 10 to 150 MHz (dB) | 1.79 | 1.25 | 2.86 | 0.92 | 2.82 | 1.08 | 1.21 | 2.85 | 1.87 |
| S11, worst in band (dB) | -18.4 | -14.4 | -12.0 | -16.3 | -12.5 | -16.1 | -15.8 | -12.1 | -16.8 |
| LO leakage (dBV rms) | -42.5 | -45.0 | -51.5 | -38.6 | -52.8 | -35.2 | -43.9 | -51.9 | -44.2 |
| Supply current (mA) | 5.65 | 5.31 | 4.00 | 5.75 | 3.39 | 8.28 | 5.98 | 3.75 | 4.81 |
| Supply current after the 10 us ramp (mA) | 5.58 | 5.15 | 3.88 | 5.67 | 3.33 | 8.16 | 5.87 | 3.65 | 4.73 |
| X (V) | 0.435 | 0.271 | 0.267 | 0.381 | 0.328 | 0.379 | 0.356 | 0.279 | 0.379 |
| IF DC (V) | 0.475 | 0.354 | 0.385 | 0.314 | 0.358 | 0.479 | 0.477 | 0.382 | 0.325 |
| I_gm (mA) | 3.80 | 3.60 | 2.70 | 3.90 | 2.29 | 5.55 | 4.02 | 2.53 | 3.28 |
| I_bleed (mA) | 1.99 | 1.78 | 1.36 | 1.97 | 1.14 | 2.89 | 2.09 | 1.25 | 1.69 |
| I_sw (mA) | 1.80 | 1.82 | 1.34 | 1.93 | 1.15 | 2.66 | 1.93 | 1.28 | 1.59 |
| Two-tone IIP3, model (dBm) | -4.89 | -5.99 | -5.14 | -6.61 | -5.51 | -5.10 | -5.16 | -5.16 | -6.51 |
| Model against transistors, gain (dB) | 0.32 | 0.04 | 0.03 | 0.15 | 0.34 | 0.01 | 0.23 | 0.13 | 0.30 |
| LO leakage, model (dBV rms) | -43.2 | -46.4 | -53.7 | -38.8 | -55.4 | -35.0 | -45.0 | -54.2 | -45.2 |
| Input 1 dB compression (dBm) | -14.65 | -15.55 | -15.10 | -16.13 | -15.27 | -14.56 | -14.74 | -15.08 | -16.29 |

The locked corners, from the sign-off run.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Conversion gain (dB) | 16.11 | 15.85 | 15.51 |
| IF droop, 10 to 150 MHz (dB) | 1.63 | 1.88 | 1.26 |
| S11, worst in band (dB) | -19.8 | -16.4 | -15.3 |
| LO leakage (dBV rms) | -44.7 | -44.6 | -43.3 |
| Supply current (mA) | 5.22 | 4.48 | 6.34 |
| Supply current after the 10 us ramp (mA) | 5.12 | 4.40 | 6.19 |
| X (V) | 0.351 | 0.389 | 0.303 |
| IF DC (V) | 0.423 | 0.317 | 0.510 |
| I_gm (mA) | 3.52 | 3.07 | 4.27 |
| I_bleed (mA) | 1.79 | 1.54 | 2.21 |
| I_sw (mA) | 1.72 | 1.54 | 2.06 |
| Two-tone IIP3, model (dBm) | -5.64 | -6.38 | -4.51 |
| Model against transistors, gain (dB) | 0.30 | 0.34 | 0.05 |
| LO leakage, model (dBV rms) | -45.8 | -45.7 | -44.3 |
| Input 1 dB compression (dBm) | -15.30 | -16.14 | -13.99 |

Every row of the specification holds at every crossing. The lowest gain is 14.41 dB and the lowest intercept -6.61 dBm, both at ss, 1.08 V, -40 C with bcs passives, and the model lies within 0.34 dB of the transistors' gain everywhere. Drawing the bias and the buffer lowered the gain by 0.02 to 0.23 dB, most at the hot crossings with wcs passives, and moved every DC level and current by less than 5 mV and 0.06 mA, since the reference keeps its designed resistance. The IF droop rose by 0.1 to 0.5 dB, most with wcs passives, because the extracted buffer's input pole is lower than its schematic's (Design review, row 42). Its worst is 2.86 dB at ff, 1.08 V, 85 C with wcs passives, 0.14 dB inside the specification's 3 dB. The same capacitance lowers the LO leakage by 1.8 to 2.3 dB. The model's LO leakage now lies from 0.2 dB above to 2.6 dB under the transistors', most under at the hot crossings with wcs passives, where it lay 1.4 to 1.7 dB under before. The cause is not traced, and no row depends on it.

### IF droop change and the model's phasor fit

This run has the drains' pole MIM removed and the buffer's input redrawn (R2 halved, no C2, C3 at 1.2 pF), and the model fits its third-order coefficient as a phasor below 0.25 dB of compression (Design failures, "IF droop close to its row at the hot crossings with wcs passives" and "Model intercept 1.1 to 1.6 dB above the transistor two-tone"). The crossings come from `make -j4 crossings` on commit 0de5db9, and the locked corners from `signoff run signoff/downmixer.toml` on the same commit. Every block is extracted.

| Figure | ss_hivdd_cold | ff_lovdd_hot_bcs | ff_lovdd_hot_wcs | ss_lovdd_cold_bcs | ss_lovdd_hot_wcs | fs_hivdd_cold_bcs | sf_hivdd_hot_bcs | fs_lovdd_hot_wcs | sf_lovdd_cold_wcs |
|---|---|---|---|---|---|---|---|---|---|
| Conversion gain (dB) | 16.56 | 14.78 | 16.12 | 14.31 | 16.27 | 14.24 | 15.68 | 16.12 | 15.85 |
| IF droop, 10 to 150 MHz (dB) | 1.26 | 0.62 | 1.82 | 0.63 | 1.88 | 0.79 | 0.62 | 1.84 | 1.34 |
| S11, worst in band (dB) | -18.5 | -14.3 | -12.0 | -16.2 | -12.4 | -15.9 | -15.7 | -12.1 | -16.8 |
| LO leakage (dBV rms) | -37.9 | -40.8 | -46.5 | -34.7 | -47.8 | -31.4 | -39.6 | -46.9 | -39.6 |
| Supply current (mA) | 5.65 | 5.29 | 3.99 | 5.74 | 3.39 | 8.27 | 5.97 | 3.74 | 4.80 |
| Supply current after the 10 us ramp (mA) | 5.58 | 5.15 | 3.88 | 5.67 | 3.33 | 8.16 | 5.87 | 3.65 | 4.73 |
| X (V) | 0.430 | 0.267 | 0.264 | 0.378 | 0.325 | 0.375 | 0.351 | 0.276 | 0.375 |
| IF DC (V) | 0.478 | 0.358 | 0.388 | 0.316 | 0.360 | 0.483 | 0.479 | 0.385 | 0.327 |
| I_gm (mA) | 3.79 | 3.59 | 2.69 | 3.89 | 2.28 | 5.54 | 4.01 | 2.52 | 3.27 |
| I_bleed (mA) | 1.99 | 1.78 | 1.36 | 1.97 | 1.14 | 2.89 | 2.09 | 1.25 | 1.69 |
| I_sw (mA) | 1.80 | 1.81 | 1.33 | 1.92 | 1.15 | 2.65 | 1.92 | 1.27 | 1.59 |
| Two-tone IIP3, model (dBm) | -6.48 | -6.93 | -5.59 | -7.75 | -5.49 | -6.34 | -6.49 | -5.47 | -7.34 |
| Model against transistors, gain (dB) | 0.34 | 0.04 | 0.10 | 0.23 | 0.40 | 0.10 | 0.28 | 0.19 | 0.34 |
| LO leakage, model (dBV rms) | -38.2 | -41.9 | -49.0 | -34.4 | -50.7 | -30.2 | -40.4 | -49.5 | -40.4 |
| Input 1 dB compression (dBm) | -15.29 | -15.93 | -15.58 | -16.85 | -15.79 | -15.09 | -15.11 | -15.58 | -17.24 |

The locked corners, from the sign-off run.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Conversion gain (dB) | 16.16 | 15.91 | 15.46 |
| IF droop, 10 to 150 MHz (dB) | 1.02 | 1.36 | 0.64 |
| S11, worst in band (dB) | -19.7 | -16.4 | -15.2 |
| LO leakage (dBV rms) | -40.2 | -40.0 | -39.1 |
| Supply current (mA) | 5.21 | 4.47 | 6.33 |
| Supply current after the 10 us ramp (mA) | 5.12 | 4.40 | 6.19 |
| X (V) | 0.346 | 0.385 | 0.299 |
| IF DC (V) | 0.426 | 0.319 | 0.514 |
| I_gm (mA) | 3.51 | 3.07 | 4.26 |
| I_bleed (mA) | 1.79 | 1.54 | 2.21 |
| I_sw (mA) | 1.71 | 1.53 | 2.05 |
| Two-tone IIP3, model (dBm) | -6.68 | -7.11 | -6.08 |
| Model against transistors, gain (dB) | 0.34 | 0.38 | 0.12 |
| LO leakage, model (dBV rms) | -41.1 | -41.0 | -39.7 |
| Input 1 dB compression (dBm) | -15.79 | -17.10 | -14.14 |

Every row of the specification holds at every crossing. The worst droop is 1.88 dB at ss, 1.08 V, 85 C with wcs passives, down from 2.86 dB, and the droop is under 2 dB at every crossing and corner. The lowest gain is 14.24 dB at fs, 1.32 V, -40 C with bcs passives (14.47 dB before), and the lowest intercept -7.75 dBm at ss, 1.08 V, -40 C with bcs passives, which is also the crossing that `make two-tone` runs (Datasheet, "Two-tone on transistors"). The worst LO leakage is -31.4 dBV at fs, 1.32 V, -40 C with bcs passives, 6.4 dB inside the row, where it was -35.2 dBV. Without the drain MIM the LO's swing at the drains is larger, which lowers P1dB by 0.37 to 0.95 dB. The model's intercept fell by up to 1.6 dB, from that and from the phasor fit, which no longer leaves out the coefficient's quadrature part. With the magnitude fit the circuit change alone took it from -6.61 to -7.27 dBm at ss, 1.08 V, -40 C with bcs passives (scratch runs recorded in that design failure). The model's gain lies within 0.40 dB of the transistors everywhere. Every DC level and current moved by 5 mV and 0.02 mA at most.

### Supply current

The supply row is stated at tt, where the current is 5.21 mA with every block drawn. Over every corner and crossing the current reaches 8.27 mA at fs, 1.32 V, -40 C with bcs passives (8.34 mA before the bias and buffer were drawn), so an integrator should budget 8.4 mA. The constant-gm reference raises the transconductor current to 5.55 mA there, because its rsil is at its lowest with bcs passives at -40 C, and the slow PMOS bleed takes only 2.89 mA of it, so the switches carry 2.66 mA. The current changed by less than 0.05 mA with the gain margin work.

The plan asks for a switch current of at least Gm times 40 mV, which was 1.3 mA with the Gm of its budget. With the Gm that the model bench measures on the final sizes, that floor is 1.46 mA at tt and 1.16 to 1.64 mA over the corners and crossings. The switch current meets it everywhere but at ss, 1.08 V, 85 C with wcs passives, where it is 1.15 mA against a floor of 1.16 mA (the floor was 1.00 mA there before the change, with the lower Gm). The 1.3 mA figure itself is missed there and at fs, 1.08 V, 85 C with wcs passives (1.28 mA). Both are hot with wcs passives, where the reference current and Gm fall together (see "Switch current at ss, 1.08 V, 85 C, wcs" below), and the compression sweep there shows no starved pair (P1dB -15.21 dBm and intercept -5.42 dBm at ss, 1.08 V, 85 C with wcs passives).

### I/Q pair

The I/Q pair runs its conversion, IF response, S11, quiescent and start-up benches at the same nine crossings from `crossings/iq.toml`, whose corners `crossings/corners.toml` holds for both mixers. The bias, the I/Q core and the buffers are simulated from their merged extractions. The crossings come from `make -j4 iq-crossings` on commit fa68135, and the locked corners from `signoff run signoff/iq.toml` on the same commit. The IF-response and quiescent benches start from the operating point, and the conversion bench ramps the supply. I_sw at a node is half its side's current less that node's bleed.

| Figure | ss_hivdd_cold | ff_lovdd_hot_bcs | ff_lovdd_hot_wcs | ss_lovdd_cold_bcs | ss_lovdd_hot_wcs | fs_hivdd_cold_bcs | sf_hivdd_hot_bcs | fs_lovdd_hot_wcs | sf_lovdd_cold_wcs |
|---|---|---|---|---|---|---|---|---|---|
| I channel gain (dB) | 15.56 | 15.16 | 15.11 | 14.31 | 14.93 | 15.00 | 15.96 | 15.01 | 14.84 |
| Q channel gain (dB) | 15.56 | 15.16 | 15.10 | 14.31 | 14.92 | 15.00 | 15.96 | 15.01 | 14.84 |
| Gain of I over Q, magnitude (dB) | 0.000 | 0.001 | 0.004 | 0.000 | 0.013 | 0.000 | 0.001 | 0.006 | 0.000 |
| Phase error, signed (degree) | 0.027 | 0.021 | 0.055 | 0.020 | 0.075 | 0.016 | 0.022 | 0.060 | 0.030 |
| LO leakage, nominal (dBV rms) | -107.8 | -109.7 | -114.0 | -104.7 | -113.6 | -103.6 | -109.0 | -113.9 | -108.6 |
| IF droop of the worse channel, 10 to 150 MHz (dB) | 1.73 | 0.58 | 2.57 | 0.52 | 2.59 | 0.38 | 0.58 | 2.58 | 1.87 |
| Differential S11, worst in band (dB) | -10.7 | -16.0 | -9.0 | -16.3 | -9.4 | -16.2 | -16.2 | -9.1 | -10.3 |
| Supply current (mA) | 10.52 | 9.86 | 7.45 | 10.65 | 6.30 | 15.51 | 11.11 | 6.97 | 8.90 |
| Supply current after the 10 us ramp (mA) | 10.35 | 9.50 | 7.17 | 10.44 | 6.13 | 15.21 | 10.87 | 6.73 | 8.71 |
| X (V) | 0.434 | 0.270 | 0.269 | 0.367 | 0.327 | 0.381 | 0.356 | 0.281 | 0.369 |
| Quad drains (V) | 0.956 | 0.668 | 0.680 | 0.789 | 0.738 | 0.901 | 0.882 | 0.698 | 0.763 |
| IF DC (V) | 0.477 | 0.359 | 0.388 | 0.319 | 0.363 | 0.472 | 0.481 | 0.386 | 0.331 |
| I_gm a side (mA) | 3.79 | 3.58 | 2.69 | 3.86 | 2.27 | 5.60 | 4.00 | 2.51 | 3.25 |
| I_bleed a node (mA) | 0.996 | 0.891 | 0.682 | 0.987 | 0.569 | 1.444 | 1.046 | 0.623 | 0.844 |
| I_sw at x_ip (mA) | 0.896 | 0.897 | 0.662 | 0.944 | 0.566 | 1.356 | 0.955 | 0.633 | 0.781 |
| I_sw at x_in (mA) | 0.896 | 0.897 | 0.662 | 0.944 | 0.566 | 1.356 | 0.955 | 0.633 | 0.781 |
| I_sw at x_qp (mA) | 0.896 | 0.897 | 0.662 | 0.944 | 0.566 | 1.356 | 0.955 | 0.633 | 0.781 |
| I_sw at x_qn (mA) | 0.896 | 0.897 | 0.662 | 0.944 | 0.566 | 1.356 | 0.955 | 0.633 | 0.780 |

The locked corners, from the sign-off run.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I channel gain (dB) | 16.18 | 14.73 | 15.88 |
| Q channel gain (dB) | 16.18 | 14.73 | 15.88 |
| Gain of I over Q, magnitude (dB) | 0.000 | 0.000 | 0.000 |
| Phase error, signed (degree) | 0.026 | 0.033 | 0.019 |
| LO leakage, nominal (dBV rms) | -109.2 | -108.7 | -108.9 |
| IF droop of the worse channel, 10 to 150 MHz (dB) | 0.86 | 1.90 | 0.55 |
| Differential S11, worst in band (dB) | -15.3 | -10.3 | -16.5 |
| Supply current (mA) | 9.69 | 8.29 | 11.83 |
| Supply current after the 10 us ramp (mA) | 9.47 | 8.11 | 11.47 |
| X (V) | 0.350 | 0.377 | 0.304 |
| Quad drains (V) | 0.817 | 0.777 | 0.848 |
| IF DC (V) | 0.427 | 0.324 | 0.511 |
| I_gm a side (mA) | 3.50 | 3.03 | 4.26 |
| I_bleed a node (mA) | 0.897 | 0.769 | 1.104 |
| I_sw at each X node (mA) | 0.851 | 0.748 | 1.028 |

Every row of the pair holds at every crossing. The lowest gain is 14.31 dB at ss, 1.08 V, -40 C with bcs passives. The nominal balance stays within 0.013 dB and 0.075 degree, and the nominal LO leakage at or under -103.6 dBV. The supply current reaches 15.51 mA at fs, 1.32 V, -40 C with bcs passives, so an integrator should budget 15.6 mA for the pair, and I_sw falls to 0.566 mA a node at ss, 1.08 V, 85 C with wcs passives, under the 0.65 mA stretch floor.

The margins are thinnest at the three crossings at 1.08 V and 85 C with wcs passives: S11 reaches -9.0 dB and the droop 2.59 dB, against -11.1 and 1.97 dB on the schematic leaves with the 152 um switches (`make -j8 iq-crossings` on commit 0de5db9). The drawn core moves each side's input resonance down by about 3 Ohm of reactance (README, "I/Q pair"), and the wcs MIMs pull it further down, so the band sees an inductive input and a steeper gain tilt between the 2.31 and 2.45 GHz tones. Scratch copies of the S11 and IF-response decks with the gate coils at 5.85 nH in place of 6.18 nH (commit 5c3af46, outside CI) gave a worst S11 of -12.0 dB over the three locked corners and -11.3 dB over the nine crossings, and a droop of 1.84 to 1.85 dB at those three crossings. The gate coil is left at 6.18 nH here, because the I/Q IP's wiring at rf, rfb and gate moves the input again and the coils are retuned with it.

## Earlier runs

The first crossing runs were on the schematic, and the later ones on the extracted core with its fingers merged. That merge dropped the kit's per-finger fringe and took Magic's `pre_layout=0`, which flattered the gain by about 1.9 dB, so every extracted crossing figure recorded before the run above was on the flattering netlist and is superseded. The loads were shortened from 147 to 126 um for the intercept at ff, 1.08 V, 85 C with bcs passives on that netlist, where it was -10.15 dBm. On the honest netlist that crossing gives -6.00 dBm with the 126 um loads and the final input, and the loads stayed at 126 um because longer ones cost more intercept than the input change for each dB of gain (Attempts at the gain margin).

## Changes and what they moved

**IF droop.** The first circuit reached 2.78 dB at ff, 1.08 V, 85 C with wcs passives on the schematic. An AC run of the IF chain with the switches balanced showed most of it at the load nodes but not from the load pole. The 2 kOhm gate feeds and the LO coupling MIMs made a corner inside the IF band. With 5 kOhm feeds, C1 cut from 0.27 to 0.1 pF and the buffer's R2 and C3 reduced, the worst droop on the schematic fell to 1.58 dB.

**Switching with a weaker LO.** The pair went from 60 to 300 um per side at the same switch current, with the coupling MIMs (0.6 to 3 pF) and both switch replicas scaled with it. On the schematic this cut the gain lost for 3 dB less LO from 2.49 to 1.38 dB at tt and from 2.99 to 2.04 dB at ff_hot. The RF current splits between the switches as their small-signal gm do, and a DC sweep of the pair alone puts that split in moderate inversion even at 300 um. Wider pairs gain little more, because their own gate capacitance carries RF current at 2.4 GHz. On the final sizes the lo_drive bench (`signoff sim signoff/downmixer.toml lo_drive`) gives 1.30, 0.78 and 1.90 dB at tt, ss_cold and ff_hot, the same as before the gain margin work.

**IF droop, with every block drawn.** The droop rose to 2.86 dB at ff, 1.08 V, 85 C with wcs passives once the buffer was drawn. The follower's gate loaded the drains with about 0.2 pF a side, and the drain MIM added to it. With no drain MIM, R2 halved, no C2 and a 1.2 pF C3 that peaks the follower near the band edge, the worst droop is 1.88 dB (Design failures, "IF droop close to its row at the hot crossings with wcs passives").

**Intercept.** The a3-implied intercept is the pin amplitude sqrt(4/(3|a3/a1|)) referred to the EMF with pin_to_emf_db and taken as available power from 50 Ohm. The two-tone intercept that the model prints is the binding figure, and its table rows above come from each crossing's own compression sweep.

**Switch current at ss, 1.08 V, 85 C, wcs.** The bleed already tracks the transconductor, since I_bleed/I_gm stays between 0.49 and 0.53 at every corner and crossing, so deriving vbp from the gm replica would not move I_sw. The low I_sw follows I_gm, which the constant-gm reference sets so that gm goes as 1/R of its rsil. At wcs and 85 C the sheet resistance is about 1.34 times its tt value, so Gm falls by a similar factor (28.9 mS there against 36.6 mS at tt on the final sizes), and the floor of Gm times 40 mV falls with it. The model run at that crossing gives an intercept of -5.42 dBm, better than at ss_cold. The bleed was left as it is, because a smaller bleed raises I_sw, and with it the pair's overdrive, at every other corner.

**Start-up.** The weak pull-down on ngate was removed. The correct circuit starts at every corner and crossing (startup rows above). The planted start-up fault wires the start-up device's drain to ngate, which holds the reference dead at tt, ss_cold and ff_hot.
