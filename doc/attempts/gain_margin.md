# Attempts at the gain margin

Once the finger merge kept the kit's per-finger fringe and `pre_layout=1`, the extracted core lost about 1.9 dB of the conversion gain that the earlier merged netlist had shown. We aimed at 14 dB or more at every locked corner and every crossing, 2 dB over the specification's 12 dB, while the model's two-tone intercept keeps at least -8 dBm, the tt supply current stays at or under 6 mA and every other row still holds.

Every figure here is from the extracted core (`make layout`, then the merged netlist) with schematic bias and buffer. Each attempt was built in a scratch copy of the project and run with `signoff sim CONFIG BENCH --corner X --samples 0`, where CONFIG is `signoff/downmixer.toml` for tt, ss_cold and ff_hot and `crossings/downmixer.toml` for the crossings. The intercept is the model bench's `iip3_dbm`.

## Where the gain goes

The run before any change (`make -j4 crossings` and the locked corners, tables in the Crossings document) put the lowest gain at the two cold crossings with bcs passives, 12.58 dB at ss, 1.08 V, -40 C and at fs, 1.32 V, -40 C. The model bench's block runs show why.

| Figure | tt | ss_lovdd_cold_bcs | fs_hivdd_cold_bcs |
|---|---|---|---|
| I_gm (mA) | 3.52 | 3.89 | 5.56 |
| Transconductance from the RF pin, block run (mS) | 29.6 | 30.3 | 32.2 |
| Load and buffer transimpedance (Ohm) | 376 | 264 | 265 |
| Conversion gain (dB) | 14.62 | 12.58 | 12.58 |

The constant-gm reference gives the fs crossing 58% more transconductor current than tt, but the transconductance from the pin rises by only 0.7 dB. With the inductively degenerated input matched, Gm is close to gm/(w·Cgs,tot·Rin), and Rin itself grows with w_T·Ls, so Gm is set by w_T and the match and hardly follows the bias current. The gain then follows the rsil loads, which are lowest cold with bcs passives (3.0 dB under tt). The gain can therefore be won back either at the loads or at the input's w_T.

## Attempts

| Attempt | Change | Lowest gain of the runs (dB) | Intercept (dBm) | Kept |
|---|---|---|---|---|
| 1 | Pair 200 um per side (ng 100), replicas, feed and coupling MIMs scaled with it | 12.46 at fs_hivdd_cold_bcs (12.67 at ss_lovdd_cold_bcs) | not run | no |
| 2 | Gate-to-source MIM 21.1 um (0.67 pF), Lg 5.43 nH, Ls 1.20 nH | 14.27 at fs_hivdd_cold_bcs and ss_lovdd_cold_bcs | -6.46 at ss_cold | no |
| 3 | Gate-to-source MIM 20.5 um (0.63 pF), Lg 5.86 nH, Ls 1.11 nH | 14.76 at ss_lovdd_cold_bcs | -7.22 at ss_lovdd_cold_bcs | no |
| Final | Gate-to-source MIM 20.8 um (0.65 pF), Lg 5.64 nH, Ls 1.16 nH, gm replica's source resistor 27.8 Ohm | 14.49 at ss_lovdd_cold_bcs | -6.75 at ss_lovdd_cold_bcs | yes |

**Attempt 1.** The pair was widened to 300 um for the LO-drive stretch row, and the restored gate capacitance suggested that it might now load X at 2.4 GHz. At two thirds of the width, with everything that tracks it scaled, the conversion bench moved by -0.12 and +0.09 dB at the two cold crossings. The pair's capacitance at X is not what sets the gain there, so the pair stays at 300 um.

**Attempt 2.** A smaller MIM from gate to source lowers Cgs,tot from about 0.91 to 0.75 pF and raises w_T. Ls falls to keep w_T·Ls plus the coils' loss at 50 Ohm, and Lg grows to resonate the smaller capacitance with the DC block. The gain rose by 1.46 dB at tt (16.09 dB, S11 -19.5 dB) and by 1.69 dB at both cold crossings (S11 -15.7 and -16.0 dB). The intercept at ss_cold fell from -4.91 to -6.46 dBm.

**Attempt 3.** The same step taken further gave 14.76 dB at ss_lovdd_cold_bcs and 16.48 dB at tt, but the intercept fell to -7.22 dBm at ss_lovdd_cold_bcs and -6.12 dBm at tt. Against the first run the intercept fell by 2.35 dB for 2.18 dB of gain, which suggests that part of the compression is in the transconductor, whose gate swing for a given pin voltage grows with the input's Q. A margin of 0.78 dB on the intercept was too little to keep.

**Final.** The kept MIM lies between attempts 2 and 3. The gm replica in the bias cell carries 12.5 times the source coil's DC resistance, so its resistor was shortened from 9.5 to 6.7 um to follow the smaller Ls. The figures at every corner and crossing are in the Crossings document. The worst gain is 14.49 dB (ss_lovdd_cold_bcs), the worst intercept -6.75 dBm at the same crossing, and the tt supply current 5.21 mA.

## Longer loads, for comparison

Longer loads would raise the gain at every corner as well, so we ran them once on the sizes before any change, with the loads back at 147 um.

| Crossing | Gain, 126 um (dB) | Gain, 147 um (dB) | Intercept, 126 um (dBm) | Intercept, 147 um (dBm) |
|---|---|---|---|---|
| ss_lovdd_cold_bcs | 12.58 | 13.52 | -4.87 | -6.55 |
| fs_hivdd_cold_bcs | 12.58 | 13.43 | -3.34 | -4.57 |
| ff_lovdd_hot_bcs | 13.29 | 13.84 | -4.54 | -6.65 |
| sf_lovdd_cold_wcs | 14.44 | 15.31 | -5.03 | -6.90 |

The loads give 0.55 to 0.94 dB of gain for 1.2 to 2.1 dB of intercept, because the extra drop also takes headroom from the drains at 1.08 V. The input change gives about a dB of gain for each dB of intercept and leaves every DC level where it was, so the loads stay at 126 um.
