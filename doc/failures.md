# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Pair cut off at the first bias guess

The first whole-circuit run at tt used 0.61 V on the transconductor's gate, the gate voltage that the error budget's gm/Id of 7 implied. The transconductor carried 1.3 mA, less than the bleed source, so node X rose to 0.93 V, the pair turned off and both IF outputs sat at vdd. The cause was the device data behind the budget. With 2 um fingers the sg13_lv_nmos at l = 0.13 um carries about 0.87 mA per 50 um at Vgs = 0.6 V, a third of the budget's figure, so 3.4 mA needs Vgs near 0.76 V and the device runs at gm/Id of about 6. The gate is now set by the replica stack in the bias cell, which finds that voltage by itself, and the gain budget was checked again with the lower gm (see the Results section of Greenband Downmixer).

## Bleed current 8% low

The bleed PMOS was first drawn in 4 um fingers while the vbp diode that it copies has 1 um fingers. The narrow fingers carry about 9% more current per micron, so in a block run of the bias cell the bleed gave 1.65 mA instead of 1.8 mA and the switch current rose to 1.75 mA. The bleed is now drawn in 80 fingers of 1 um, the diode's own finger, and gives 1.80 mA at tt.

## Faulted start-up still started at tt

In a block run of the bias cell with the start-up device's gate on vss, the reference still came alive at tt about 8 us into the 10 us ramp. The ramp coupled about 1 nA into the reference's NMOS gate, and the loop's gain of about 8 below threshold grew it into the live state. A weak long NMOS (M10) now holds that gate at vss while the start node is high. It is far weaker than the start-up device, so the correct circuit still starts at every corner, and the faulted one stays dead at tt, ss_cold and ff_hot.

## Supply current spread over mismatch

The first bias cell used a beta multiplier with a unit NMOS of 0.5 um by 0.13 um, and the Vth mismatch of that pair appears across the reference resistor. Over the 30 mismatch samples the supply current moved with a sigma of 0.38 mA. The reference now runs four times the current in four times the width (the same current density, so the same resistor voltage), and the transconductor replica is twice as large. The sigma fell to 0.27 mA. The remaining spread comes mostly from the mirrors behind I_sw.

## Buffer poles came out complex

The plan asked for three real IF poles near 560 MHz. In the buffer the follower's gate-source capacitance couples the R2-C2 node to the output, so in a block run of the buffer alone the two buffer poles formed a complex pair near 350 MHz with a Q of about 0.63, and the third was real near 630 MHz. A larger C2 only adds droop. The response still meets its budget (droop 1.24 dB and LO leakage -48 dBV at tt on the whole mixer), so the pole plan was kept and the difference is recorded here.
