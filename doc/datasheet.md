# Greenband Downmixer datasheet

Greenband Downmixer is a 2.4 GHz receive mixer for a ZigBee and Bluetooth low-energy radio in IHP SG13G2. It converts the 2.400 to 2.4835 GHz band to an IF of 100 to 183.5 MHz with a 2.30 GHz low-side LO, and runs from 1.08 to 1.32 V over -40 to 85 C.

It is a single-balanced active mixer built around current bleeding. A common-source NMOS with inductive degeneration turns the RF pin voltage into current, and a PMOS source feeds about half of that current into the switching pair's common node. The pair and its rsil loads therefore carry only 1.7 mA of the transconductor's 3.5 mA, which keeps the LO fundamental at the IF output low and leaves headroom at 1.08 V. A differential source follower drives the next stage, and a beta-multiplier reference with start-up sets every current.

The whole IP is drawn: the bias, the core (transconductor, bleed source, switching pair, loads, DC block and LO coupling capacitors) and the buffer, assembled in one layout of 339.1 um by 251.9 um with a TopMetal2 supply ring. The gate and source coils are not part of the layout. The kit has no inductor model, so every figure below assumes lumped coils of 5.64 nH and 1.16 nH with a Q of 8 at 2.44 GHz, and the integrator must provide coils of that value and quality between the IP's rfb, gate and src pins.

## Pins

The IP's pins, in the order of the `ip` subcircuit in `netlist/ip.spice`, which the xschem symbol `symbols/ip.sym` carries too, and `symbols/downmixer.sym` keeps for the whole mixer without vdd_bleed, rfb, gate and src. Places are measured from the IP's lower-left corner.

| Pin | Direction | Function | Metal and place |
|---|---|---|---|
| vdd | supply | 1.2 V nominal, 1.08 to 1.32 V | TopMetal2 ring, inner |
| vss | supply | ground | TopMetal2 ring, outer |
| vdd_bleed | supply | the bleed source's own supply, about 1.8 mA, to be joined to vdd | Metal4, bottom edge at x = 54.5 um |
| rf | input | RF from a 50 Ohm source, DC blocked on chip by about 6 pF | TopMetal1, left edge at y = 103.5 um |
| rfb | coil | DC-blocked RF, to the 5.64 nH gate coil | TopMetal1, left edge at y = 98.5 um |
| gate | coil | the transconductor's gate, to the gate coil's other end | Metal4, left edge at y = 73.1 um |
| src | coil | the transconductor's source, to the 1.16 nH source coil whose other end is vss | Metal3, left edge at y = 68.1 um |
| lo_p, lo_n | input | 2.30 GHz differential LO, AC coupled on chip by 3 pF per side | TopMetal1, bottom edge at x = 98.9 and 148.0 um |
| if_p, if_n | output | Differential IF, 0.32 to 0.51 V DC over the corners, for 10 kOhm in parallel with 200 fF per side | Metal4, top edge at x = 252.0 and 318.0 um |
| trim0, trim1 | input | Static bias trim, default both at vss. trim0 raises the transconductor current by about 3% and trim1 by about 6% | Metal3, top edge at x = 207.1 and 242.9 um |

The abstract for placement is `build/lef/ip.lef`, which `make layout` has Magic write from the built layout. It is 339.09 um by 251.87 um, each pin lies on its label's metal at the place above, vdd and vss take their whole rings, and the rest of the layout is obstruction. The sign-off run `signoff run signoff/ip.toml` checks it against the layout.

Every figure in this datasheet is taken at the default trim code. The IF outputs sit at the follower's DC level, so the next stage must accept that common mode or be AC coupled.

## Coil leads

rf, rfb, gate and src leave the IP together on its left edge beside the transconductor, so that both coils can sit beside that edge with short leads, away from the LO pins on the bottom edge and the IF and trim pins on the top. The DC block lies at the far end of the core, so rf and rfb cross the IP on TopMetal2, which adds 33.5 fF to each, while gate and src keep their short routes.

| Pin | Metal | Place on the left edge, from the IP's lower-left corner |
|---|---|---|
| rf | TopMetal1 | y = 102.0 to 105.0 um |
| rfb | TopMetal1 | y = 97.0 to 100.0 um |
| gate | Metal4 | y = 72.1 to 74.1 um |
| src | Metal3 | y = 67.1 to 69.1 um |

The four pins span 37.9 um. `signoff run signoff/ip.toml` on commit d79eb19 reads them from the built LEF and holds them on one edge within 60 um, a quarter of the gate coil's estimated 230 um.

A lead between a coil and its pin adds inductance in series with the coil and capacitance to ground. The table gives S11, worst in band, and conversion gain with the same lead in each of the three coil leads (rfb to Lg, Lg to gate, src to Ls). Each lead is a lossless inductance with its capacitance to vss split between its ends. The IP is simulated from its own extraction, so every block and the wiring between them are extracted. The figures are from `make -j2 coil-leads` on commit 43cf99d, with the coils at their nominal 5.64 nH and 1.16 nH.

| Lead, each (nH, fF) | S11 tt (dB) | S11 ss_cold (dB) | S11 ff_hot (dB) | Gain tt (dB) | Gain ss_cold (dB) | Gain ff_hot (dB) |
|---|---|---|---|---|---|---|
| none | -19.5 | -16.9 | -14.9 | 16.15 | 15.88 | 15.47 |
| 0.2, 40 | -18.3 | -14.3 | -21.4 | 15.08 | 14.54 | 14.77 |
| 0.5, 100 | -13.4 | -11.2 | -16.5 | 13.35 | 12.64 | 13.27 |
| 1.0, 200 | -9.7 | -8.6 | -11.0 | 10.94 | 10.19 | 10.86 |

With the coils at their nominal values, S11 stays under -8 dB at every corner up to 1 nH and 200 fF a lead, with only 0.6 dB to spare at ss_cold, and under -11 dB, 3 dB inside the row, up to 0.5 nH and 100 fF. The gain sets the tighter bound. The first step costs 0.7 to 1.4 dB, and 0.5 nH and 100 fF a lead leave 12.64 dB at ss_cold against the 12 dB row. The crossings, whose lowest gain is 1.7 dB under ss_cold's, were not run with leads.

The gain is lost in the source lead, whose inductance adds to Ls and raises the degeneration. Scratch copies of the decks on commit f496cc7 (not kept) put the first step in one lead group at a time. With the source lead alone the gain at tt was 15.17 dB and S11 -26.6 dB. With the two gate-coil leads alone the gain was 16.04 and 15.46 dB and S11 -16.5 and -13.5 dB at tt and ss_cold.

An integrator who knows the leads takes their inductance off the coils, the gate coil by both of its leads and the source coil by its one. The table repeats the runs with the coils made that much smaller, from `make -j2 coil-leads COIL_LEAD_ABSORBED=1` on commit 43cf99d.

| Lead, each (nH, fF) | S11 tt (dB) | S11 ss_cold (dB) | S11 ff_hot (dB) | Gain tt (dB) | Gain ss_cold (dB) | Gain ff_hot (dB) |
|---|---|---|---|---|---|---|
| 0.2, 40 | -18.0 | -15.2 | -14.6 | 16.40 | 16.02 | 15.83 |
| 0.5, 100 | -15.3 | -13.3 | -13.5 | 16.72 | 16.18 | 16.32 |
| 1.0, 200 | -12.2 | -11.1 | -11.3 | 17.13 | 16.39 | 16.96 |

Then the lead capacitance alone moves the match, and S11 stays 3 dB inside the row up to 1 nH and 200 fF a lead at every corner. The gain rises, partly because the model's coils keep their Q of 8, so a smaller coil has less loss, while the leads have none. The supply current rises with it (5.35 mA at tt with 1 nH taken off the source coil, against 5.21 mA), since the source coil's resistance carries the transconductor's current.

So the budget is 0.2 nH and 40 fF a lead with the coils at their nominal values, which costs at most 1.4 dB of gain, and 0.5 nH and 100 fF a lead with the leads' inductance taken off the coils, which keeps S11 under -13.3 dB and the gain at 16.18 dB or more at every corner. The source lead matters most and should be the shortest.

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

The figures below come from the sign-off run `signoff run signoff/downmixer.toml` on commit 0de5db9, whose verdict is PASS, and the plots name that run. It simulates every block (bias, core and buffer) from its merged extraction, with its wiring capacitance, the per-finger gate fringe that merging the fingers drops put back, and the kit's pre-layout gate capacitance, so every transistor figure here is marked "extracted". The run's note names no cell as simulated from SPICE, and the sign-off command's own table marks every row met. The tables are printed by `make plots` from the run, and the status is the one the run gave each row.

| Row | Limit | tt | ss_cold | ff_hot | Status | Netlists |
|---|---|---|---|---|---|---|
| Whole circuit converts after power-up (dB) | at least 12 | 16.16 |  |  | met | extracted |
| Conversion gain, -40 dBm at 2.40 GHz (dB) | at least 12 | 16.16 | 15.91 | 15.46 | met | extracted |
| IF droop, 10 to 150 MHz (dB) | at most 3 | 1.02 | 1.36 | 0.64 | met | extracted |
| S11, worst over the band (dB) | at most -8 | -19.69 | -16.39 | -15.15 | met | extracted |
| LO leakage at the IF output (dBV rms) | at most -25 | -40.22 | -40.02 | -39.06 | met | extracted |
| IF offset without trim, worst of 30 samples (mV) | at most 30 | 6.97 |  |  | met | extracted |
| Supply current (mA) | at most 6 | 5.21 |  |  | met | extracted |
| Supply current after a 10 us ramp (mA) | at least 1 | 5.12 | 4.40 | 6.19 | met | extracted |
| Two-tone IIP3 (dBm) | at least -10 | -6.68 | -7.11 | -6.08 | met | model |
| Model against transistors, gain (dB) | at most 1 | 0.34 | 0.38 | 0.12 | met | model against extracted |
| DSB noise figure, estimate from .noise with the switches frozen (dB) | at most 12 (stretch) | 7.21 | 5.16 | 8.11 | met (stretch) | extracted |
| Input 1 dB compression (dBm) | at least -20 (stretch) | -15.79 | -17.10 | -14.14 | met (stretch) | extracted |
| Gain lost for 3 dB less LO (dB) | at most 1 (stretch) | 1.56 | 0.95 | 2.19 | missed (stretch) | extracted |

Conversion gain is the differential IF amplitude over the RF pin amplitude, with the source's EMF at -40 dBm available. The supply current and offset rows are stated at tt alone, and the offset is the worst of 30 fixed-seed mismatch samples. The supply current rises with the constant-gm reference's current as rsil falls, to 6.33 mA at ff_hot and 8.27 mA at fs, 1.32 V, -40 C with bcs passives, the highest over every corner and crossing in the Crossings document, so a supply budget over the specification's ranges should allow 8.4 mA. Over 300 fixed-seed samples at tt, run by `make mismatch` outside CI on commit 9e85cdf with the same circuit, the supply current had a mean of 5.21 mA, a sigma of 0.28 mA and a worst sample of 5.94 mA, and the worst offset was 15.79 mV. The gain lost for 3 dB less LO is a stretch row of the project's own and is missed at tt and ff_hot (see the LO drive table below).

The noise figure is an estimate, because ngspice has no periodic noise analysis. It comes from .noise with the pair frozen at the LO peak, taken at the pair's drains, with the excess noise scaled by pi squared over 8 for commutation and double-sideband detection. The buffer's own noise is left out.

IIP3 comes from the real-number model, as the specification's row asks. The model takes a third-order coefficient from that corner's transistor compression sweep and its other terms from block runs on transistors at the same corner (next section), and its two tones sit at 2.400 and 2.410 GHz. The model's gain agrees with the transistors' within 0.38 dB at every corner, and its intercept lies within 0.6 dB of a transistor two-tone at every corner (Two-tone on transistors, below).

### Operating point

| Quantity | tt | ss_cold | ff_hot | Netlists |
|---|---|---|---|---|
| Supply current, LO running (mA) | 5.21 | 4.47 | 6.33 | extracted |
| Switch current, both switches (mA) | 1.71 | 1.53 | 2.05 | extracted |
| IF output DC level (V) | 0.43 | 0.32 | 0.51 | extracted |
| Node X DC level (V) | 0.35 | 0.38 | 0.30 | extracted |

The supply current rises to 6.33 mA at ff_hot because the constant-gm reference raises its current with temperature, as rsil does. The specification states the supply current at tt only.

### Model and compression sweep

The model, `model/downmixer.sv`, runs in Verilator at 32 samples per LO period. The RF pin voltage drives an odd cubic transconductor whose third-order term has a part in quadrature with the linear one, the switching pair multiplies the RF current and the switch DC current by its commutation curves, and three first-order IF sections with the load transimpedance give the IF output. The drains' IF swing reaches the AC-coupled switch gates through the switches' gate-drain capacitance, and the pair turns that gate voltage back into IF current against the swing, so the model feeds its signal's drain voltage back through the gates. The model bench takes every term from block runs on the transistors at the same corner, through the core's own pins.

| Term | Block run |
|---|---|
| Transconductance and pin ratio | AC at 2.40 GHz from the RF source to the current into the pair, with the drains held at AC ground and the switches balanced |
| LO at the gates | gate_p minus gate_n in the first window of the compression transient |
| Commutation curves | DC sweep of the gates about their bias with the drains held, and a 50 uA step of the current at X for the small-signal share |
| Switch current | transient with the LO's sine at the gates and the drains held, the transconductor current at the source coil less the bleed current at vdd_bleed, averaged over ten LO periods |
| Transimpedance and poles | AC from a differential current at the drains to the IF output, with the gates held at the LO's peak, and three real poles fitted up to 1 GHz |
| Third-order coefficient | the whole-circuit compression staircase, each level's IF phasor against its pin's phase, fitted as a phasor up to the first level whose gain has fallen by 0.25 dB |
| Drain resistance and pole | the same AC run's response at the drains, fitted with one pole |
| Share of the drains' IF swing at the gates | transient with the LO at its pins and an IF current into the drains |
| IF transconductance of the pair from its gates | transient with the LO's sine and a 5 mV IF at the gates, the drains held |
| Loads with the LO running | transient with an ideal LO sine at the gates and an IF current into the drains, against the AC load run |
| RF common mode at the drains and gates | transients with an ideal LO sine at the gates and the -40 dBm tone, into held drains, into tied drains, and into tied drains with the gates' RF common mode added, and one with the LO at its pins that measures that common mode |

The model's gain is the product of these terms, and it is compared with the transistors' gain in the staircase's first window, which is the conversion bench's transient (-40 dBm, 100 MHz IF). The three poles come out together, because the buffer's follower gives the response a complex pair that real poles can follow only as a triple pole. They match the transistor response within 0.31 dB from 10 to 150 MHz. The model's LO leakage lies 0.60 to 0.96 dB under the transistors'. The cause is not traced, and no row depends on the model's leakage.

The IF phase falls with level in the staircase (3.3 degrees at -16 dBm at tt), so the third-order coefficient turns 23 to 43 degrees away from plain compression. The gain's magnitude shows only the part in phase with the linear term, while a two-tone's products carry all of it, so the model takes both parts and its transconductor applies the quadrature part through a central difference of the cube. The fit stops at 0.25 dB of compression because the fifth order of the higher levels bent the coefficient by up to 0.4 dB of intercept (Design failures, "Model intercept 1.1 to 1.6 dB above the transistor two-tone").

| Figure | tt | ss_cold | ff_hot | Netlists |
|---|---|---|---|---|
| Conversion gain (dB) | 16.50 | 16.29 | 15.58 | model |
| Conversion gain (dB), transistors | 16.16 | 15.91 | 15.46 | extracted |
| Model against transistors, gain (dB) | 0.34 | 0.38 | 0.12 | model against extracted |
| LO leakage (dBV rms) | -41.12 | -40.98 | -39.66 | model |
| LO leakage (dBV rms), transistors | -40.22 | -40.02 | -39.06 | extracted |
| First IF pole (MHz) | 596.93 | 639.33 | 602.26 | model |
| Second IF pole (MHz) | 596.93 | 639.33 | 602.26 | model |
| Third IF pole (MHz) | 596.93 | 639.33 | 602.26 | model |
| IF bandwidth, -3 dB (MHz) | 304.38 | 326.01 | 307.10 | model |
| IF bandwidth of the load and buffer run, -3 dB (MHz) | 370.00 | 398.78 | 374.03 | extracted |
| Largest error of the three poles, 10 to 150 MHz (dB) | 0.29 | 0.24 | 0.31 | model against extracted |
| IIP3, lower IM3 at 90 MHz (dBm) | -6.68 | -7.11 | -6.08 | model |
| IIP3, upper IM3 at 120 MHz (dBm) | -6.63 | -7.05 | -6.04 | model |
| Two-tone IIP3, worse side (dBm) | -6.68 | -7.11 | -6.08 | model |
| RF pin voltage over source EMF, AC run (dB) | -6.82 | -6.92 | -6.65 | extracted |
| Transconductance, RF pin to the pair (mS) | 36.58 | 35.52 | 35.55 | extracted |
| LO at the switch gates, peak differential (mV) | 284.12 | 290.48 | 273.88 | extracted |
| Switch current, both switches (mA) | 1.73 | 1.54 | 2.07 | extracted |
| Load and buffer transimpedance (Ohm) | 378.56 | 349.24 | 373.65 | extracted |
| Input 1 dB compression (dBm) | -15.79 | -17.10 | -14.14 | extracted |
| Small-signal gain of the cubic fit (dB) | 16.16 | 15.92 | 15.46 | extracted |
| Third-order coefficient a3/a1 at the pin, in phase (1/V2) | -60.86 | -76.26 | -45.07 | extracted |
| Third-order coefficient a3/a1 at the pin, in quadrature (1/V2) | -41.15 | -31.87 | -42.03 | extracted |
| Third-order coefficient a3/a1 at the pin, magnitude (1/V2) | 73.47 | 82.65 | 61.63 | extracted |
| RF pin voltage over source EMF, compression sweep (dB) | -6.70 | -6.76 | -6.68 | extracted |
| Drain resistance of the load run, one-pole fit (Ohm) | 425.88 | 391.72 | 420.30 | extracted |
| Drain pole of the load run (MHz) | 573.52 | 608.30 | 591.96 | extracted |
| Largest error of the drain pole, 10 to 150 MHz (dB) | 0.17 | 0.15 | 0.18 | model against extracted |
| Share of the drains' IF swing at the gates | 0.05 | 0.05 | 0.06 | extracted |
| IF transconductance of the pair from its gates (mS) | 5.35 | 4.79 | 6.53 | extracted |
| Loop gain from the drains through the gates | 0.11 | 0.09 | 0.14 | model |
| Drain impedance at the IF with the LO running, against the load run (dB) | -1.20 | -0.91 | -1.21 | extracted |
| IF output with the LO running, against the load run (dB) | -1.28 | -1.02 | -1.28 | extracted |
| IF current into tied drains, against held drains (dB) | 1.13 | 1.14 | 1.19 | extracted |
| IF current with the gates' RF common mode, against without (dB) | -0.36 | -0.34 | -0.41 | extracted |
| RF common mode at the gates (mV) | 1.84 | 1.72 | 1.85 | extracted |

### Two-tone on transistors

The specification takes the intercept from the model. A transistor two-tone sets it beside the model at the three corners and at ss, 1.08 V, -40 C with bcs passives, the crossing with the lowest model intercept. `make -j4 two-tone` runs the bench `benches/two_tone.sp` with the model bench at each of them, outside CI. Two tones of -30 or -35 dBm each at 2.400 and 2.410 GHz come from 50 Ohm with the LO of the conversion bench, and after 200 ns of settling a 100 ns window gives the products at 90 and 120 MHz IF against their neighbouring tones. The intercept is that of the worse side. The products stand 32 to 55 dB above the median of the IF spectrum's bins from 5 to 500 MHz and rise 2.90 to 3.07 dB for each dB of tone, and the measurement fails under 20 dB or outside 2.5 to 3.5. The figures are from `make -j4 two-tone` on commit 0de5db9, every block extracted.

| Figure | tt | ss_cold | ff_hot | ss, 1.08 V, -40 C, bcs |
|---|---|---|---|---|
| IIP3, transistors, -30 dBm a tone (dBm) | -7.07 | -7.21 | -6.29 | -7.63 |
| IIP3, transistors, -35 dBm a tone (dBm) | -7.25 | -7.42 | -6.39 | -7.46 |
| IIP3, model (dBm) | -6.68 | -7.11 | -6.08 | -7.75 |
| Model above transistors, -30 dBm a tone (dB) | 0.38 | 0.10 | 0.21 | -0.13 |
| Model above transistors, -35 dBm a tone (dB) | 0.57 | 0.32 | 0.31 | -0.29 |

The model lies within 0.6 dB of the transistors everywhere, and its figure is the one that the intercept row judges. While it fitted the magnitude of the staircase's gain up to the 1 dB point, it stood 0.94, -0.01, 1.63 and 0.43 dB above the same bench at -30 dBm on the circuit before the IF droop change (the transistors gave -6.58, -6.37, -6.14 and -7.04 dBm, the model -5.64, -6.38, -4.51 and -6.61 dBm). On that circuit the phasor fit gave -6.14, -6.05, -5.82 and -7.07 dBm (model bench on commit b3b3b18).

### LO drive

Conversion gain at -40 dBm and 2.40 GHz for four LO levels 3 dB apart.

| LO peak differential EMF (mV) | tt | ss_cold | ff_hot | Netlists |
|---|---|---|---|---|
| 200 | 11.73 | 12.57 | 10.08 | extracted |
| 283 | 14.59 | 14.95 | 13.27 | extracted |
| 400 | 16.16 | 15.91 | 15.46 | extracted |
| 566 | 16.71 | 16.12 | 16.45 | extracted |

The gain falls by 1.56 dB at tt, 0.95 dB at ss_cold and 2.19 dB at ff_hot when the LO drops to 283 mV. The pair sits in moderate inversion at balance and needs about 0.3 V of gate difference to steer 90% of the current, and the coupling capacitors pass only part of the LO EMF to the gates, 284 mV peak differential at tt. The LO should therefore be held at 400 mV peak differential EMF or above.

## Curves

Each plot is drawn by `doc/datasheet_plots.py` (`make plots`) from the sign-off run named above, and its title line and footer give its netlists and run.

![Conversion gain against RF available power at tt, ss_cold and ff_hot, extracted, from the compression sweep of the sign-off run](datasheet_compression.png)

![Conversion gain against LO peak differential EMF at tt, ss_cold and ff_hot, extracted, from the lo_drive bench of the sign-off run](datasheet_lo_drive.png)

![S11 from 2.40 to 2.4835 GHz with the switches held balanced, at tt, ss_cold and ff_hot, extracted, against the -8 dB limit](datasheet_s11.png)

![IF response from 1 MHz to 3 GHz, normalised to 0 dB at 1 MHz, of the transistor load and buffer block run with the gates at the LO's peak (extracted) and of the model's three poles](datasheet_if_response.png)

![Two-tone IF output spectrum of the model at tt, tones at 2.400 and 2.410 GHz](datasheet_two_tone.png)

## Layout

![The drawn IP, from build/layout/ip.gds](ip_layout.png)

| Block | Size | Largest N+ to tie distance | Differential nets within | From |
|---|---|---|---|---|
| core | 309.1 um by 138.5 um | 12.40 um | 0.23 % | `signoff run signoff/core.toml` on commit 2c3175b |
| bias | 221.2 um by 72.3 um | 4.77 um | | `signoff run signoff/bias.toml`, same commit |
| buffer | 71.0 um by 62.3 um | 6.00 um | 0.00 % | `signoff run signoff/buffer.toml`, same commit |
| IP | 339.1 um by 251.9 um (85,407 um2) | 12.40 um | 0.38 % (out_p and out_n) | `signoff run signoff/ip.toml` on commit d79eb19 |
| I/Q core | 286.7 um by 288.8 um | 10.35 um | 1.19 % (every differential and I/Q pair) | `signoff run signoff/iq_core.toml` in the clean-clone CI run on commit ab8229c |

The tie distance's limit is 20 um and the differential nets' 2 %. Every configuration shows zero DRC errors in the kit's deck with the recommended rules and an LVS match. The core's switching pair is common-centroid with dummies at both ends, its gate lines and output tracks swap level at its centre so that both sides see the same wiring, and the loads are interdigitated rsil segments. The bias's reference pair is common-centroid with dummies, its PMOS mirrors are interdigitated, and its reference resistor and trim segments are one rsil run. The buffer's two halves are mirror images. The IP joins the blocks with straight wires and two TopMetal2 supply rings, vdd inside and vss outside. Commit 2c3175b is the circuit of the sign-off run above, and commit d79eb19 the same blocks with the IP's rf and rfb pins moved to its left edge (Coil leads). With the IP extracted as one netlist the conversion gain is 16.15, 15.88 and 15.47 dB at tt, ss_cold and ff_hot, within 0.02 dB of the blocks extracted one by one. The nominal IF offset at tt is 0.018 mV. The I/Q core is drawn as described in the README's section "I/Q pair", and its own configuration's gain row gives the I channel 16.18, 14.74 and 15.88 dB at tt, ss_cold and ff_hot with the core extracted.

## Schematic and extracted figures

The table sets the sign-off run's extracted figures beside a run of the same benches on the schematics of every block, `make -j3 schematic` on commit b771d83. That run simulates `schematic/downmixer.toml`, a configuration outside CI whose cells are the xschem leaves with their `cparasitic` wire loads. (`signoff sim --schematic` would take each block from its LVS schematic, which leaves the loads out.) Each leaf's load on a net is now the capacitance of that net in the block's merged extraction for every net above 20 fF, with what the IP's assembly adds to vgm, vbp, vbn, out_p and out_n (the IP's block-wiring report), so the switch leaf carries 176 and 177 fF on out_p and out_n and the core's three leaves 294 fF on x. Each load goes to ground, coupling between two nets included. The extracted figures are from the sign-off run on commit 0de5db9, the same circuit. The quiescent bench of commit b771d83 settled 50 ns, and the same bench settling 80 ns (`signoff sim schematic/downmixer.toml quiescent` on commit 59e0fed) gives the same leakage and supply current to two decimals.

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

### How the extraction is simulated

Magic extracts each finger as a transistor of its own, 469 in the core, 279 in the bias, 88 in the buffer and 836 in the IP, and a sign-off run on the core's netlist alone would take over 100 minutes on 8 cores. `layout/merge_fingers.py` merges the fingers that are in parallel into the kit's multi-finger devices, for every block and for the IP, (widths, junction areas and perimeters summed, ng set), and signoff simulates that netlist through its `extracted` key after matching it against the schematic. The merge must not change the circuit, and the kit's model makes that less simple than it looks.

- The kit's wrapper sets the outer gate fringe to cfrw/ng per um of width, so a device of 150 fingers keeps one finger's fringe (0.4 fF a side for the 300 um switch), where the 150 single fingers kept 59.6 fF. The merge reads cfrw from the kit's model card and adds the fringe that it would drop as gate-to-source and gate-to-drain capacitors, cfrw times the width times (1 - 1/ng). The model's fringe does not depend on bias, so this is exact.
- signoff's extraction writes the devices with `pre_layout=0`, which shortens dlq and lov and leaves the gate-to-contact coupling to the extractor. Magic extracts only 10 to 16 fF of it per switch side against about 87 fF that the model then leaves out. The merged devices keep `pre_layout=1`, the kit's pre-layout value. The coupling that Magic did extract is then counted twice, which errs towards less gain. The `extracted_gate_coupling` row of `signoff/pending` records this.

In a device deck at the pair's bias (gate 0.79 V, source 0.36 V, drain 0.81 V, tt), 300 um of switch had 282.0 fF of gate capacitance as the schematic's device, 400.6 fF as 150 single fingers with `pre_layout=1`, and 401.2 fF merged with the added fringe. On the circuit before the gain margin work, the merged netlist without the fix gave 16.58 dB of conversion gain at tt against 14.75 dB on the schematic, about 1.9 dB too much, and 14.63 dB with the fix (`signoff sim signoff/downmixer.toml conversion --corner tt` on commit a8dedc1). `make finger-comparison` runs the conversion bench at tt on Magic's per-finger netlist with `pre_layout=1` on every finger (about 6 minutes) and on the merged netlist. On commit aaf9ede it gave 16.228 dB per finger and 16.227 dB merged.

## I/Q pair

The double-balanced I/Q pair, `iq_downmixer` in `netlist/iq_downmixer.spice`, gives a quadrature IF so that image rejection can be done after the mixer. Two double-balanced current-bleeding mixers share one bias cell and one differential transconductor, and each channel has the single-balanced mixer's Rd and load drop and a buffer of its own. Its core is drawn (286.7 um by 288.8 um), and the rows below simulate the merged extractions of the bias, the I/Q core and the buffers, marked "extracted", beside the core's xschem leaves with their estimated wire loads, marked "schematic". Its model, its IIP3, its noise figure and its assembled IP are not built yet.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V, and ground |
| rf_p, rf_n | input | RF from a 50 Ohm differential source (25 Ohm a side), DC blocked on chip by about 6 pF a side |
| lo_i_p, lo_i_n | input | I channel's 2.30 GHz LO, 400 mV peak differential EMF from 100 Ohm, AC coupled by 3 pF a side |
| lo_q_p, lo_q_n | input | Q channel's LO, the same, lagging the I LO by 90 degrees |
| if_i_p, if_i_n | output | I channel's differential IF, 0.32 to 0.51 V DC over the corners, for 10 kOhm in parallel with 200 fF a side |
| if_q_p, if_q_n | output | Q channel's differential IF, the same load; the wanted Q IF leads the I IF by 90 degrees |
| trim0, trim1 | input | static bias trim shared by both channels, default both at vss |

Each side needs a gate coil of 6.18 nH and a source coil of 0.45 nH with a Q of 8 at 2.44 GHz. The operating conditions and corners are those of the single-balanced mixer above, with the RF source differential.

The figures come from `signoff run signoff/iq.toml` on commit fa68135, whose verdict is PASS, and for the schematic lines from `make iq-schematic` on commit f86c1df and `signoff sim schematic/iq.toml iq_mismatch --corner tt --samples 30` on commit 75ab2fc. Its rows are the project's own, carrying the specification's per-channel limits, because the specification names no row for the pair. Gain is the differential IF amplitude of a channel over the differential RF pin amplitude. The phase error is the Q IF phase less the I IF phase less 90 degrees, and the mismatch rows take the worst of 30 fixed-seed samples at tt.

| Row | Limit | Netlist | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| I channel converts after power-up (dB) | at least 12 | extracted | 16.18 | | | met |
| I channel gain, -40 dBm at 2.40 GHz (dB) | at least 12 | extracted | 16.18 | 14.73 | 15.88 | met |
| | | schematic | 16.57 | 15.29 | 15.87 | |
| Q channel gain, -40 dBm at 2.40 GHz (dB) | at least 12 | extracted | 16.18 | 14.73 | 15.88 | met |
| | | schematic | 16.57 | 15.28 | 15.87 | |
| IF droop of the worse channel, 10 to 150 MHz (dB) | at most 3 | extracted | 0.86 | 1.90 | 0.55 | met |
| | | schematic | 0.34 | 1.60 | 1.05 | |
| Differential S11, worst over the band (dB) | at most -8 | extracted | -15.3 | -10.3 | -16.5 | met |
| | | schematic | -19.2 | -11.7 | -13.1 | |
| Supply current after a 10 us ramp (mA) | at least 1 | extracted | 9.47 | 8.11 | 11.47 | met |
| Gain of I over Q, nominal (dB) | at most 0.1 | extracted | 0.0005 | 0.0008 | 0.0001 | met |
| Phase error, nominal (degree) | at most 0.25 | extracted | 0.021 | 0.024 | 0.019 | met |
| LO leakage, nominal (dBV rms) | at most -50 | extracted | -109.1 | -108.6 | -108.9 | met |
| LO leakage of either channel, worst of 30 samples (dBV rms) | at most -25 | extracted | -66.0 | | | met |
| | | schematic | -64.2 | | | |
| IF offset of the worse channel, worst of 30 samples (mV) | at most 30 | extracted | 7.65 | | | met |
| | | schematic | 6.53 | | | |
| Supply current with both LOs, worst of 30 samples (mA) | at most 12 | extracted | 10.55 | | | met |
| | | schematic | 10.56 | | | |
| Gain of I over Q, worst of 30 samples (dB) | at most 0.3 | extracted | 0.117 | | | met |
| | | schematic | 0.121 | | | |
| Phase error, worst of 30 samples (degree) | at most 2 | extracted | 1.02 | | | met |
| | | schematic | 0.91 | | | |
| Image rejection, worst of 30 samples (dB) | at least 30 | extracted | 41.1 | | | met |
| | | schematic | 41.7 | | | |

The clean-clone CI run on commit ab8229c, whose gain rows take the sample bench's nominal run, gives every extracted figure above within 0.02 dB, 0.01 mA and 0.001 degree, with 14.74 dB of gain at ss_cold. At ff_hot the extracted S11 and droop are better than the schematic's, because the drawn core moves each side's input resonance down by about 3 Ohm of reactance, which brings the capacitive ff_hot input nearer resonance and costs S11 at ss_cold (README, "I/Q pair"). The extracted LO leakage over 30 samples is 1.8 dB lower than the schematic's, within the spread of two independent mismatch draws, since the merged devices draw other mismatch than the leaves (README, "I/Q pair"). The gain rows at every corner and the nominal rows take the sample bench's nominal run from the operating point.

Over 300 fixed-seed samples at tt (`make iq-mismatch SAMPLES=300` on commit fa68135, extracted, outside CI) every sample meets every row. The phase error has a worst of 1.27 degrees and a mean magnitude of 0.29 degree, the image rejection a worst of 39.1 dB and a mean of 50.2 dB, the gain of I over Q a worst of 0.117 dB, the IF offset a worst of 10.41 mV, the LO leakage a worst of -64.6 dBV, and the supply current a mean of 9.71 mA, a sigma of 0.52 mA and a worst of 11.11 mA.

Over the nine crossings of the specification's ranges (`make -j4 iq-crossings` on commit fa68135, extracted) every row holds. The lowest gain is 14.31 dB, the worst S11 -9.0 dB and the worst droop 2.59 dB, both at 1.08 V and 85 C with wcs passives. The supply current reaches 15.51 mA at fs, 1.32 V, -40 C with bcs passives, so a supply budget over the specification's ranges should allow 15.6 mA for the pair. The drawn core moves each side's input resonance below the band centre, and gate coils of 5.85 nH gave a worst S11 of -11.3 dB over the crossings on scratch copies. The gate coil is stated at 6.18 nH here and is retuned with the I/Q IP.
