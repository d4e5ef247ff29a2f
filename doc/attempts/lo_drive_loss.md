# Attempts at the LO drive row

The project's stretch row `lo_drive_loss` asks that 3 dB less LO (283 instead of 400 mV peak differential EMF) cost at most 1 dB of conversion gain. Every attempt below was simulated on the schematic. The gains at 400 and 283 mV come from `signoff sim signoff/downmixer.toml conversion` and a copy of that deck with the LO at 283 mV, at the corner named.

| Attempt | Pair per side | Coupling MIM | tt loss (dB) | ss_cold loss (dB) | ff_hot loss (dB) |
|---|---|---|---|---|---|
| 1, first circuit | 60 um, ng 30 | 0.6 pF | 2.49 | 1.85 | 2.99 |
| 2, wider pair at the same switch current, 5 kOhm gate feeds, replica at three times its current (now in the cells) | 300 um, ng 150 | 3 pF | 1.38 | 0.78 | 2.04 |
| 3, wider still | 480 um | scaled with the pair | | | about 1.7 |

Attempt 3 was run at ff_hot only. It took about 0.3 dB off the loss of attempt 2 there and lowered the gain at the full LO, so it was not kept.

The loss is set by how the RF current splits between the two switches. The split follows their small-signal gm, and even at 300 um the pair sits in moderate inversion at balance, so about 0.3 V of gate difference is needed to steer 90% of the current. The gate swing is at most the LO EMF less the divider of the coupling MIM against the pair's gate capacitance, and a wider pair loads that divider and the X node at 2.4 GHz. Without an inductor at the gates, which the specification's device list does not allow, the gate swing cannot rise above the EMF. The row stays in the pending list with its best figure, 1.38, 0.78 and 2.04 dB at tt, ss_cold and ff_hot (attempt 2).

With the core drawn and extracted, attempt 2 loses 1.02, 0.50 and 1.59 dB at tt, ss_cold and ff_hot (lo_drive bench in the sign-off run `signoff run signoff/downmixer.toml`), because the merged extracted pair carries less gate capacitance than the schematic device.

With the loads shortened to 126 um for the intercept (doc/failures.md), the same sign-off run gives 0.97, 0.50 and 1.53 dB, so the row now holds at tt and ss_cold and is missed at ff_hot only.

Those extracted figures were on a merged netlist that dropped the kit's per-finger fringe and pre-layout gate capacitance (README, Extraction). With that capacitance put back, the smaller gate-to-source MIM of the gain margin work and the redrawn pair, the sign-off run on commit aaf9ede gives 1.33, 0.80 and 1.94 dB at tt, ss_cold and ff_hot, so the row is missed at tt and ff_hot. The pair's larger gate capacitance takes more of the LO's swing in the coupling MIM's divider (296 against 324 mV peak differential at the gates at tt, extracted against schematic), and the schematic without wire loads gives nearly the same loss, 1.32, 0.77 and 1.96 dB. With the bias and the buffer drawn as well, the sign-off run on commit b7a0c35 gives 1.33, 0.80 and 1.91 dB, and the schematics of every block with their wire loads give 1.30, 0.76 and 1.91 dB (`make -j3 schematic` on the same commit).

Without the pole MIM across the drains, which the IF droop change removed (Design failures, "IF droop close to its row at the hot crossings with wcs passives"), the LO's swing at the drains is larger and reaches the gates through the pair's gate-drain capacitance. The LO at the gates fell from 296 to 284 mV peak differential at tt, and the sign-off run on commit 0de5db9 gives 1.56, 0.95 and 2.19 dB at tt, ss_cold and ff_hot. The schematics of every block with their wire loads give 1.62, 0.85 and 2.39 dB (`make -j3 schematic` on the same commit). The row stays in the pending list with these figures.
