# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Pair cut off at the first bias guess

The first whole-circuit run at tt used 0.61 V on the transconductor's gate, the gate voltage that the error budget's gm/Id of 7 implied. The transconductor carried 1.3 mA, less than the bleed source, so node X rose to 0.93 V, the pair turned off and both IF outputs sat at vdd. The cause was the device data behind the budget. With 2 um fingers the sg13_lv_nmos at l = 0.13 um carries about 0.87 mA per 50 um at Vgs = 0.6 V, a third of the budget's figure, so 3.4 mA needs Vgs near 0.76 V and the device runs at gm/Id of about 6. The gate is now set by the replica stack in the bias cell, which finds that voltage by itself, and the gain budget was checked again with the lower gm (see the datasheet's results table).
