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

## Gain fell steeply with a weaker LO

With the LO 3 dB below its nominal 400 mV peak EMF, the first pair (60 um per side) lost 2.5 dB of gain at tt and 3.0 dB at ff_hot. A DC sweep of the pair alone showed the cause. The RF current splits between the switches as their small-signal gm do, and at 14 uA/um the pair sits in moderate inversion, so that split needs about 0.3 V of gate difference to reach 90%, close to the gate swing itself. The pair is now 300 um per side at the same switch current, with the coupling MIMs and both switch replicas scaled by the same factor. Wider pairs help less and less, because the pair's own gate capacitance takes over at 2.4 GHz (480 um gave 0.3 dB more at ff_hot), and 3 dB less LO still costs more than the 1 dB aimed at, most at ff_hot. The crossing record lists every corner.

## IF droop came from the gate feed, not the load pole

An AC run of the IF chain with the switches balanced showed the load impedance falling by about 1 dB between 1 and 50 MHz, well below the load pole. The 2 kOhm gate feeds and the LO coupling MIMs form a corner near 26 MHz, and through the pair's gate-drain capacitance the load sees a different impedance on either side of it. Shrinking C1 moved the droop very little. The gate feeds are now 5 kOhm, which puts that corner near the 10 MHz edge of the IF response. In the same AC run the load-node droop at ff, 1.08 V, 85 C with wcs passives fell from 1.6 to about 0.7 dB, and C1 and the buffer's R2 and C3 were then reduced to leave room for the wiring of the drawn core.

## Switch gates still settling at 200 ns

With 10 kOhm feeds the crossing ss, 1.08 V, 85 C with wcs passives showed the switch gates 0.13 V low at 200 ns, X at 0.24 V and I_sw at 0.97 mA. The time constant of the feeds was not the cause. The replica's 45 uA had to charge both 3 pF coupling MIMs by about 0.77 V, which takes about 100 ns after the reference itself has settled. The replica now runs three times the current in three times the width (switch and bias cells alike), so its density and X are unchanged, and the gates are within 6 mV of their settled level at 200 ns.

## Start-up pull-down removed

The weak pull-down M10 from "Faulted start-up still started at tt" fought the start-up device in the correct circuit and existed only to keep a planted fault dead, so it was removed. The correct circuit starts at tt, ss_cold and ff_hot without it. Without M10 the start-up device with its gate on vss no longer stays dead, since ramp coupling starts the reference. The planted start-up fault now wires that device's drain to ngate instead of pgate, which holds the reference dead at all three corners.

## Extracted core too slow for CI

The first sign-off run with the drawn core took 12 minutes for each quiescent run and 17 for each if_response run, so the whole run with its 30 offset samples would have passed 100 minutes on 8 cores. Magic lists each of the core's 469 fingers as a transistor of its own, and the simulator evaluates each one. `layout/merge_fingers.py` now merges the fingers that are in parallel into the kit's multi-finger devices before simulation, and the whole `.ci/run` now takes about 6 minutes with the model bench included. The merged netlist gives 1.2 dB more gain at tt than the per-finger one, because the kit's model sets the gate capacitance by finger count. That gain was not real, and the merge now puts the capacitance back ("Merged extraction above the schematic's gain").


## Model gain 3.3 dB below the transistors

The model bench's first load run held the switch gates balanced, and the model's gain came out 14.15 dB against 17.48 dB on the transistors at tt (extracted core). A transient with the drains held at their DC level gave 18.4 mS from the RF pin to the IF current, which matched the model's transconductance and commutation within 0.1 dB, so the load run was wrong. With both switches half on, a differential current at the drains sees the pair's sources as a virtual ground, and the short-channel output resistance of the switches loads the 520 Ohm loads down to about 330 Ohm. In operation one switch is on for most of each LO period and acts as a cascode on X. Holding the gates at the LO's peak alone made it worse, because the switch that was on then carried the whole current through one load and fell into triode. The load run now holds the gates at the LO's peak and feeds each drain half the switch current from the bench, which is what the LO's average gives it. The model then agreed within 0.21, 0.03 and 0.11 dB at tt, ss_cold and ff_hot.

## Intercept short at ff, 1.08 V, 85 C

With the model in place, the crossing of ff, 1.08 V and 85 C with bcs passives gave a two-tone intercept of -10.15 dBm against the -10 dBm row (`make crossings`, extracted core), and ss_cold had only 0.27 dB of margin. The planted bleed faults showed the cause. Less switch current raised the intercept and more lowered it, so the compression comes from the drains' headroom under the IF swing, which is smallest at 1.08 V, and not from the pair running out of current. Two changes were tried on copies with the model bench at ss_cold and at that crossing. 10% more vbp current (M13 of the bias cell 7.7 um wide) raised the intercept to -8.82 and -9.59 dBm but took the switch current to 1.29 mA at ss_cold. Loads 15% shorter raised it to -7.38 and -7.57 dBm for about 1 dB less gain. The loads are now 126 um long (about 440 Ohm), drawn as three 42 um segments.

## Model LO leakage below the transistors'

In the sign-off run on commit bf31434 the model's LO leakage lay 0.7 to 0.9 dB under the transistors' at the three corners. The model took its switch current from the pair's DC run with the gates balanced, where X sits at 0.31 V at tt. With the LO running, X sits at 0.36 V and the transconductor's drain with it, so the switches carry 1.75 mA and not 1.61 mA. Given the quiescent bench's switch current, the same model parameters gave leakage within 0.15 dB of the transistors'. The model bench now takes the switch current from a block run with the LO's sine at the gates, averaged over ten LO periods, and the load run feeds each drain half of that current. With this change, `signoff sim` of the model bench gave leakage within 0.11 dB at tt, ss_cold and ff_hot.

## Merged extraction above the schematic's gain

The extracted core gave 16.58 dB of conversion gain at tt against 14.75 dB on the schematic. An extracted figure better than the schematic's pointed at the finger merge. The kit's wrapper sets the outer gate fringe to cfrw/ng per um of width, so the merged devices kept one finger's fringe where Magic's single fingers had all of it, and Magic's extraction writes `pre_layout=0`, which leaves to the extractor a gate-to-contact coupling that Magic extracts only in small part. `layout/merge_fingers.py` now adds the dropped fringe back as capacitors, with cfrw read from the kit's model card, and keeps `pre_layout=1`. The same circuit then gave 14.63 dB, and Magic's per-finger netlist with `pre_layout=1` agrees with the merged one within 0.01 dB (`make finger-comparison`).

## Gain short at the cold crossings with bcs passives

With the finger merge keeping the kit's fringe and `pre_layout=1`, `make -j4 crossings` gave 12.58 dB of conversion gain at ss, 1.08 V, -40 C and at fs, 1.32 V, -40 C, both with bcs passives, 0.58 dB over the specification's row. The rsil loads are lowest there, and the transconductor's extra current from the constant-gm reference was wasted. At the fs crossing it carried 5.56 mA against 3.52 mA at tt, but its Gm from the pin rose only from 29.6 to 32.2 mS, because a matched degenerated input sets Gm by w_T and the match. The gate-to-source MIM is now 0.65 pF instead of 0.83 pF, the coils 5.64 and 1.16 nH instead of 4.0 and 1.55 nH, and the gm replica's source resistor follows the smaller source coil. The worst gain is 14.49 dB and the worst model intercept -6.75 dBm (Attempts at the gain margin).

## Narrower pair gave no gain back

The 300 um pair was widened for the LO-drive stretch row, and restoring its gate capacitance suggested that it now loaded X at 2.4 GHz. A 200 um pair with its replicas, feed and coupling MIMs scaled with it gave 12.46 and 12.67 dB at the two cold crossings with bcs passives, against 12.58 dB for both with 300 um. The pair's capacitance at X does not set the gain at those crossings, so the pair stays at 300 um and the gain was won at the input.

## Switch current under 1.3 mA at fs, 1.08 V, 85 C, wcs

The new crossing of fs at 1.08 V and 85 C with wcs passives gives 1.28 mA of switch current, under the plan's 1.3 mA floor, as ss at the same supply, temperature and passives does (1.15 mA). Both are hot with wcs passives, where the constant-gm reference and Gm fall together, so the plan's own floor of Gm times 40 mV falls with them, to 1.16 mA at both crossings with the final input. The model's intercept is -5.17 dBm at the fs crossing, and no row is missed. The bleed was left as it is (Crossings, "Switch current at ss, 1.08 V, 85 C, wcs").

## Model agreement worse with the smaller gate-to-source MIM

The model's gain already lay 1.39, 0.98 and 1.42 dB above the transistors' at tt, ss_cold and ff_hot on the honest extraction, against the specification's 1 dB. With the smaller MIM and the retuned coils it lies 1.56, 1.15 and 1.56 dB above, so the row now misses at ss_cold as well. At tt the transconductance of the model bench's block run rose by 1.83 dB and the model's gain with it, while the transistors' conversion gain rose by 1.65 dB, so about 0.2 dB of the new input's gain is lost in the whole circuit at a point that no block run sees. The cause was the model's missing drain-to-gate feedback (next entry), and with it the model lies 0.35 to 0.63 dB above the transistors at the three corners on the final sizes.

## Model gain 1.4 dB above the honest extraction

Once the finger merge kept the per-finger fringe and `pre_layout=1`, the model bench at tt gave 16.01 dB against 14.63 dB on the transistors, and the error was 0.97 and 1.42 dB at ss_cold and ff_hot. Block runs on the extracted core found the cause. With the LO at its pins and the drains held at their bias, a transient gave 17.56 mS from the RF pin to the IF current, within 0.13 dB of the model's product of transconductance and commutation at that run's gate amplitude, so the transconductor and the pair's steering were not at fault. In the whole circuit the drains' IF swing was about 1.4 dB below that current times the load run's drain impedance, and the gates carried an IF swing of 5.7% of the drains'. The drains' IF reaches the AC-coupled gates through the switches' gate-drain capacitance, which the restored fringe and pre-layout overlap enlarged, and the switching pair turns that gate voltage into IF current against the drain swing. With the gates driven by an ideal LO sine of the same amplitude the whole circuit gave 15.75 dB, 1.12 dB more. No block run had IF at both the drains and the gates, since the load run held the gates at fixed voltages and the other runs held the drains.

Two other causes were tried first and were not the one. An AC run at 2.40 GHz with the gates frozen at each voltage of the sweep put the capacitance at X into the RF steering, but its conversion came out at 17.81 mS, above the DC table's 17.62 mS and the transient's 17.31 mS with the same ideal gate drive. A time-domain drain node with the DC conductance between the drains, 3.30 mS with the switches balanced and 2.29 mS at the LO's peak, predicted a loss of 0.84 dB from commutation, where the circuit with ideal gate drive lost 0.13 dB.

The model bench now measures the drain-to-gate coupling in a transient with the LO at its pins and an IF current into the drains, and the pair's IF transconductance from the gates in a transient with the LO's sine and a small IF at the gates and the drains held. The load run also gives the drain response, fitted with one pole. The model feeds its drain signal back through these terms, and `signoff sim` of the model bench gave errors of 0.47, 0.27 and 0.22 dB at tt, ss_cold and ff_hot.

The rest of the error at tt comes from paths that no pin of the core separates. With ideal sources at the gates carrying the LO and the whole circuit's IF swing, the gain was 14.91 dB, so the IF feedback alone costs 0.84 dB, where the model takes 0.92 dB. Adding the whole circuit's RF common mode at the gates (1.5 mV, which reaches them from X through the gate-source capacitance and from the drains through the gate-drain capacitance) gave 14.53 dB. The transconductance run holds the drains at AC ground and so misses the drains' part of it. With ideal gate drive the pair's RF conversion into held drains was 0.15 dB below the DC table's, and the drains' IF swing was 0.13 dB below that current times the load run's drain impedance. On the netlist merged before, the same bench run by hand gave 16.14 dB against 16.58 dB at tt, and there the drains' IF swing with ideal gate drive lay 0.41 dB above that product. The drains' common mode takes part too. With the drains shorted to each other and free in common mode, the IF current was 1.1 dB (honest netlist) and 1.5 dB (netlist merged before) above the current into individually held drains, so the drains' RF common mode also turns into IF current through the switching pair. These paths are of a few tenths of a dB each, partly cancel, and change with the circuit.

## Model gain 1.4 dB above the schematic

On the schematic of every cell the model bench gave errors of 1.38, 1.16 and 1.26 dB at tt, ss_cold and ff_hot, while on the extracted core it gave 0.63, 0.44 and 0.35 dB. A term that the model lacked had to differ between the two netlists. Scratch decks at tt, on the netlists that `signoff sim` wrote for the model bench and with the core's pins at the top level as in the block runs, took the circuit apart path by path with a -40 dBm tone at 2.40 GHz and the LO's sine at the gates at the whole circuit's amplitude.

| Path at tt | Schematic (dB) | Extraction (dB) | In the model before |
|---|---|---|---|
| RF conversion into held drains, transistors over the model's product | +0.04 | -0.14 | Yes |
| Drains tied to each other and free in common mode, over held drains | -0.50 | +1.17 | No |
| Drains' IF impedance with the LO at the gates, over the load run's | -0.83 | -1.19 | No |
| RF common mode added at ideal gates that carry the LO and the circuit's IF | -0.09 | -0.46 | No |
| IF fed back through the gates, ideal gates carrying the circuit's IF | -0.55 | -0.88 | -0.54 and -0.96 |

The drains' RF common mode is the term that differs. The pair's RF current raises a common mode at the drains, 12.7 mV on the schematic and 8.7 mV on the extraction, with a phase against the pin's of 27 and 2 degrees, and the switches turn it into IF current. It takes 0.50 dB on the schematic and adds 1.17 dB on the extraction, which also has about 100 fF from each drain to X that the schematic lacks. At each LO crossing both switches conduct and join the drains through X, so with the LO running the drains' IF impedance at tt is 0.83 dB (schematic) and 1.19 dB (extraction) below the load run's, where the gates are held at the LO's peak. On the extraction the two terms cancelled and the model came within 0.63 dB without either, while on the schematic both lowered the gain.

The model bench now has five more block runs. Transients with the LO's sine at the gates and the -40 dBm tone at the pin give the IF current into held drains, into tied drains, and into tied drains with the gates' RF common mode added, which a run with the LO at its pins and the drains tied measures. Their ratios are the model's drain and gate common-mode terms, which scale the RF current in the pair. A transient with the LO's sine at the gates and an IF current into the drains gives the drain and IF output impedances at the IF with the LO running. Their ratios to the AC load run's fits at the IF scale the drain resistance of the feedback and the signal's load. The LO's own harmonic keeps the load with the gates held, which already gave the LO leakage within 0.26 dB. The IIP3 still comes from the compression sweep's third-order coefficient. `signoff sim signoff/downmixer.toml model --corner C --samples 0` with and without `--schematic`, one corner a run, gave these figures.

| Corner | Schematic model (dB) | Schematic transistors (dB) | Error before, after (dB) | Extraction model (dB) | Extraction transistors (dB) | Error before, after (dB) |
|---|---|---|---|---|---|---|
| tt | 16.51 | 16.55 | 1.38, 0.05 | 16.52 | 16.23 | 0.63, 0.30 |
| ss_cold | 16.33 | 16.30 | 1.16, 0.03 | 16.28 | 15.93 | 0.44, 0.35 |
| ff_hot | 15.40 | 15.66 | 1.26, 0.26 | 15.66 | 15.62 | 0.35, 0.04 |

## Model decks defined the core twice

The compression sweep's deck included `netlist/downmixer.spice`, which includes `netlist/core.spice` after the extracted core that signoff supplies, and every model run logged "redefinition of .subckt core, ignored". The run was right only because ngspice keeps the first definition. The model bench's decks now take bias, core and buffer from signoff's netlist alone and add the coil, mixer and downmixer subcircuits from the project's files, after checking that the netlist defines the listed cells and none of those levels. Any ngspice log that reports a redefinition fails the bench.

## IF offset from the drawn pair's wiring

On the extraction with the kit's fringe restored, the nominal circuit gave 2.21 mV of IF offset at tt (`signoff sim signoff/downmixer.toml quiescent --corner tt --samples 0`, extracted core). The A halves of the pair had their gate bars on top and the B halves below, so the drains of A crossed the gate_p plate while the sources of B crossed the gate_n plate, and the gate_p line ran over the B drains. The two gates then differed by 13% in wiring capacitance. To find which couplings set the offset, each pair of couplings was made equal on a scratch copy of the extracted netlist and the quiescent bench was run again at tt.

| Couplings made equal (gate_p or out_p side, other side) | Offset after (mV) | Share of the offset (mV) |
|---|---|---|
| None | -2.21 | |
| Gates to x (10.60, 15.60 fF) | -1.03 | -1.18 |
| Transconductor gate to lo_p and lo_n (0.95, 0 fF) | -1.67 | -0.54 |
| Outputs to x (101.94, 99.64 fF) | -1.67 | -0.54 |
| Gate to its own drain (14.59, 8.13 fF) | -2.69 | +0.48 |
| Gate to the other drain (5.61, 0.56 fF) | -1.87 | -0.34 |
| Outputs to vss (13.41, 21.57 fF) | -1.94 | -0.27 |
| All of the above and the smaller ones | -0.01 | |

Every half now has its gate bar on top. Two gate lines and two output tracks run the length of the pair and swap level in the middle gap, so each net spends half its length on each level and crosses the same drains. The right half's strips are the mirror image of the left's. The LO capacitors and the gate pins sit symmetrically about the pair's centre, at least 10 um from the degeneration capacitor, and the gate_n resistor is the mirror image of the gate_p one. The gates now agree within 0.3%, the outputs within 1.0% and the LO pins within 0.2%, and the offset at tt is 0.03 mV.

## Gate lines coupled the two gates

In the first symmetric drawing the two gate lines ran 0.35 um apart and 0.25 um above the plates of the other side's halves, which put 28.7 fF between gate_p and gate_n where the old drawing had 2.4 fF. The LO sees twice that capacitance on each side, and the gain lost for 3 dB less LO rose from 1.30 to 1.37 dB at tt (lo_drive bench, extracted core). The lines now sit 1 um above the plates and 1.3 um apart, which leaves 9.4 fF between the gates and a loss of 1.33 dB at tt.

## IF pole capacitor left its bottom plate open

A trial with the gate lines higher still failed the extraction's match with "port out_n lacks 1 cap_cmim bottom plate". The pole capacitor was placed from the top of the X bus, and the upper output track had moved above the capacitor's bottom plate, so the out_n tab ended in empty space. The capacitor is now centred between the two output tracks, and the script stops with an error if the plates do not span both.

## Main command stopped on a fresh clone

`make tt` built the netlists and the model but not the layout, so on a fresh clone every bench stopped within 11 s with "schematic of core: there is no file build/lvs/core.spice". It also failed when only a stretch row was missed, because it judged each bench by its exit status. The target now builds the layout and its extraction, reads the verdict of every row from signoff's row lines, takes the stretch rows from the configuration, prints the missed stretch rows and the pending list, and fails only on a missed binding row, a row with no verdict or a bench with no figure.

## Crossing table lost the model's last figures

After the model bench took its common-mode and switching-load terms, `make crossings` printed "missing" for the intercept and the model's gain error at every crossing. The rule took each bench's figures from the summary line of `signoff sim`, which lists the first 30 figures and ends with "and 4 more", and the model bench now prints 34. The rule now takes every figure from the logs in the bench's own run folder (`crossings/table.py --collect`), and the table was written again from the same runs without simulating them again. `make tt` on a fresh clone failed for the same reason with "model: no figure printed", because `signoff/tt_rows.py` did not accept the "and N more" ending, and it now does.

## Drawn reference resistor 4% high

With the bias first drawn, the whole mixer at tt drew 4.99 mA against 5.21 mA with the bias from its schematic, and the transconductor carried 3.36 mA instead of 3.52 mA. The schematic had R1 as one rsil of 119.9 um, and the layout drew it as five segments of 23.98 um to fit the bias's height. The kit's rsil model adds 4.5 Ohm um / w at each end of every resistor, 9 Ohm at 0.5 um, so the four extra pairs of ends added 72 Ohm. A device run at tt gave 1632 Ohm for the single resistor and 1704 Ohm for the five segments. The beta multiplier sets its current by that resistor, so the drawn bias ran about 4% low, and the lower switch current made the LO leakage look 0.4 dB better than the design. R1 is now five segments of 22.91 um in both the schematic and the layout, 1632 Ohm with their ends, and the extracted mixer draws 5.22 mA at tt with 3.52 mA in the transconductor.

## Bias and buffer configurations defined the core twice

`signoff/bias.toml` and `signoff/buffer.toml` list only their own block, so the core came from the decks. `netlist/downmixer.spice` still included the hierarchical core level and the decks included the core's extraction as well, and ngspice stopped on "unknown subckt gm" because it kept the hierarchical copy, whose leaves no deck defines. The hierarchical core level is now used only where signoff supplies it (a configuration that lists core), and every other configuration takes the core from its extraction.

## Device cells of two blocks shared names in the IP

The first assembly of the IP read the three built GDS files into one Magic session, which printed "cell definition reused" for three transistor cells. The kit's generators name their cells in the same sequence in every Magic session, so the core and the bias each held a different sg13_lv_nmos_8P3PGU, sg13_lv_nmos_JT5R98 and sg13_lv_nmos_YE6RKU, and the IP would have drawn the core's devices in place of the bias's. `gds unique` did not rename them. `layout/ip.tcl` now renames every cell of a block with the block's name before it reads the next one, and the IP's LVS matches.

## Narrow start-up PMOS broke the kit generator's gate bar

The start-up pull-up M8 is 0.15 um wide. Below 0.3 um the kit's generator widens the diffusion under the contacts, and its gate bar came 0.12 um from the contacts' Metal1 (M1.b), while that Metal1 fell under the minimum area (M1.d). M8 is drawn without the generator's gate bar, its gate is contacted once in the middle of the channel, and the contacts' Metal1 is extended.

## Short diode fingers left Metal2 under its minimum area

The reference diode M1 has 0.5 um fingers, and the generator's Metal2 on them fell under the minimum area (M2.d). The diode connection in `layout/bias.tcl` extends that Metal2 on fingers under 1 um.

## rsil segments drawn 0.18 um off

In the buffer's first layout, twelve M2.a errors came from slivers between the thin Metal2 jumpers and the R2 segments. The rsil generator puts the resistor body's corner at the box, not the corner of its 0.18 um surround, so every segment sat 0.18 um left of and below where the script expected it. `layout/buffer.tcl` places the box at the body's corner. `layout/core.tcl` has the same offset, but its wider jumpers cover it, and its DRC is clean.

## TopMetal1 notches beside the MIM pads

The 2.0 um TopMetal1 joins between a via stack and a MIM top plate left notches under the 1.64 um TM1.b space in the buffer and the bias. Each join is now as tall as the stack's TopMetal1 pad.

## IP port strip short of its plate

The first IP layout ran the rf strip on TopMetal1 up to 10 um below the DC block's label, which was 0.24 um short of the capacitor's TopMetal1 sheet. DRC flagged the gap (MIM.e and TM1.b), and LVS found the rf port without its capacitor. Each port strip now runs up to its label inside the plate. The vss straps turned 1.05 um from the vdd ring, under the 2 um TM2.b space, and now turn 4 um inside it.

## I/Q bleed sized for the width ratio's current

The first bleed_iq had 36 fingers, sized for the 3.36 mA a side that the transconductor's 48 um against the single-balanced 50 um implied on the same vgm. The quiescent bench at tt gave 3.51 mA a side, so I_sw was 0.95 mA a node and each load dropped 30 mV more than the single-balanced one. The I/Q side's 0.45 nH source coil drops less DC than the 1.16 nH coil that the bias's replica copies, so the halves sit at a higher Vgs. The bleed now has 40 fingers, 0.90 mA, which leaves 0.87 mA a node and the single-balanced load drop (quad drains 0.818 V against 0.813 V at tt).

## IF droop close to its row at the hot crossings with wcs passives

With every block drawn, the IF droop reached 2.86, 2.85 and 2.82 dB at ff, fs and ss, 1.08 V, 85 C with wcs passives, against the specification's 3 dB (`signoff sim crossings/downmixer.toml if_response --corner C --samples 0` on commit 2c3ff68, extracted). Two AC runs on each crossing's run folder split it. The model bench's load run (gates held at the LO's peak, a differential current into the drains) gives the IF chain from the drains to the output at 150 MHz against 10 MHz, and its transconductance run, swept from 2.31 to 2.45 GHz, gives the tilt of the input between the two RF tones. What is left is the drains' lower load with the LO switching, which no AC run sees.

| Part of the droop (dB) | ff | fs | ss |
|---|---|---|---|
| Drains | 1.23 | 1.24 | 1.27 |
| Buffer input (R2, C2 and the follower's gate) | 0.43 | 0.41 | 0.36 |
| Follower output | 0.18 | 0.19 | 0.22 |
| Transconductor, 2.31 against 2.45 GHz | 0.61 | 0.62 | 0.63 |
| Rest, with the LO switching | 0.41 | 0.39 | 0.34 |
| Whole circuit | 2.86 | 2.85 | 2.82 |

The follower's gate loads the drains with about 0.2 pF a side (its bootstrapped gate-source capacitance, the restored fringe to vdd, its overlap and wiring), and R2 of 2.8 kOhm at wcs hides little of it at 150 MHz. In the load run at ff, 1.08 V, 85 C with wcs passives the drains lost 0.65 dB in place of 1.23 dB with the buffer disconnected, and 0.89 dB with the 8.2 um pole MIM across the drains removed. About 0.5 dB of the transconductor's tilt is the 1/w of a matched degenerated stage and stays. The buffer's two poles were a low-Q pair, so they cost droop in the band without deepening the LO's roll-off above it.

Changes were tried on scratch copies of the crossings' run folders with the extracted netlist edited (commit 2c3ff68, outside CI). The droop is the if_response bench at ff, 1.08 V, 85 C with wcs passives, the gain the conversion bench and the intercept the model bench at ss, 1.08 V, -40 C with bcs passives, and the leakage the quiescent bench at fs, 1.32 V, -40 C with bcs passives.

| Change | Droop (dB) | Gain (dB) | IIP3, model (dBm) | LO leakage (dBV) |
|---|---|---|---|---|
| None | 2.86 | 14.41 | -6.61 | -35.2 |
| Buffer: C2 removed, R2 at 0.7 times, C3 1.2 pF | 2.21 | | | -35.8 |
| Buffer: C2 removed, R2 at half, C3 1.2 pF | 2.07 | 14.41 | -6.65 | |
| The same with the drain MIM at half its area | 1.95 | | | |
| The same with no drain MIM | 1.84 | 14.31 | -7.27 | -31.5 |
| No drain MIM, follower 90 um in place of 120 um | 1.78 | 14.21 | | |
| Gate feeds 10 kOhm in place of 5 kOhm, nothing else | 2.74 | | | |
| Gate feeds 20 kOhm, nothing else | 2.93 | | | |

Through R2 the follower's output impedance is inductive, so a larger C3 peaks it near the band edge. In the load run at ff, 1.08 V, 85 C with wcs passives a C3 of 1.2 pF alone left the chain's loss at 150 MHz at 1.84 dB and deepened its attenuation at 2.30 GHz from 48.3 to 52.4 dB, which pays for a smaller R2. Removing C2 took 0.24 dB off the chain's loss and 0.4 dB off its attenuation at 2.30 GHz, since the follower's gate carries more than ten times its capacitance. The drain MIM is the costly part. Without it the gain falls by 0.1 to 0.2 dB at the cold crossings with bcs passives and the intercept by 0.6 to 1.0 dB, because the MIM also held down the LO's swing at the drains, whose headroom sets the compression ("Intercept short at ff, 1.08 V, 85 C"). It was removed all the same, because with half of it the droop at ff, 1.08 V, 85 C with wcs passives was still 1.95 dB, and ss at the same supply, temperature and passives runs about 0.05 dB above ff. The smaller follower lost gain where the margin is smallest, and the longer gate feeds gained 0.12 dB at 10 kOhm and lost at 20 kOhm, so neither was kept.

The buffer's R2 is now seven segments of 10.72 um (1.2 kOhm with their ends at tt), C2 is gone, and C3 is 28 um (1.2 pF). The core has no pole MIM at the drains. With `make -j3 crossings` on commit 2c3175b the droop is 1.82, 1.84 and 1.88 dB at ff, fs and ss, 1.08 V, 85 C with wcs passives. The drains now lose 0.62 to 0.64 dB, the buffer's gate gains 0.42 to 0.43 dB, the follower's output loses 0.42 to 0.52 dB, the transconductor's tilt is unchanged and the rest is 0.53 to 0.59 dB (the same AC runs on that commit's crossing runs). The lowest gain is 14.24 dB at fs, 1.32 V, -40 C with bcs passives, the lowest intercept -7.54 dBm at sf, 1.08 V, -40 C with wcs passives from the model's magnitude fit of that commit and -7.75 dBm at ss, 1.08 V, -40 C with bcs passives from its phasor fit (`make -j4 crossings` on commit 0de5db9), and the worst LO leakage -31.4 dBV at fs, 1.32 V, -40 C with bcs passives. The sign-off run `signoff run signoff/downmixer.toml` on the same commit gives 1.02, 1.36 and 0.64 dB at tt, ss_cold and ff_hot.

The I/Q pair uses the same buffer. `signoff run signoff/iq.toml` on commit 2c3175b gives a worst droop of 1.29 dB at ss_cold against 1.68 dB before, with the pair's core on its schematic and the buffer extracted, and its lowest gain rose from 15.43 to 15.61 dB. Its quads keep their own pole MIM, and its crossings were not run again.
## Model intercept 1.1 to 1.6 dB above the transistor two-tone

A transistor two-tone (bench `two_tone`, tones at 2.400 and 2.410 GHz, on the circuit of commit b3b3b18 with every block extracted) gave -6.58, -6.37 and -6.14 dBm at tt, ss_cold and ff_hot at -30 dBm a tone, where the model gave -5.64, -6.38 and -4.51 dBm. The model fitted its cubic to the magnitude of the staircase's gain, which shows only the part of the third-order term in phase with the linear one. The IF phase falls with level (2.8 degrees at -16 dBm at tt), so the third-order term turns 30 to 45 degrees from plain compression, and the two-tone's products carry all of it. The fit also ran up to the 1 dB point, where the fifth order moved the coefficient by up to 0.4 dB of intercept. Two-tones with 2.5 and 5 MHz spacing gave the same intercept as 10 MHz within 0.1 dB, and holding vgm, vbp or vbn at their DC levels moved it by 0.3 dB at most, so neither the tone spacing nor the bias lines were the cause (scratch copies of the tt run outside CI). The staircase now keeps each level's IF phasor against its pin's phase, the cubic is fitted as a phasor up to the first level whose gain has fallen by 0.25 dB, and the model's transconductor takes the quadrature part through a central difference of the cube. On the same circuit the model then gave -6.14, -6.05 and -5.82 dBm, and on the circuit after the IF droop change it lies 0.10 to 0.57 dB above the transistors at the three corners and 0.13 to 0.29 dB below at ss, 1.08 V, -40 C with bcs passives (`make -j4 two-tone` on commit 0de5db9, Datasheet, "Two-tone on transistors").

## I/Q phase error would have missed its row once drawn

With the quads' switches at 152 um, the worst phase error of the pair's 30 CI samples was 1.75 degrees and of 300 samples 1.85 degrees, against the 2 degree row. The transconductor halves' DC mismatch moves each X node's switch current, and the X node divides its RF current between the switches' conductance and its own capacitance, so switch current turns into I/Q phase. Drawing adds capacitance at X (the restored fringe of two switches, about 30 fF each at 152 um, and the routes), and the design review's run of the same 30 samples with 60 fF added at each X node gave 2.35 degrees.

The phase-step block run (`make iq-phase-budget`, benches/iq_phase_step.sp) steps both Q X nodes' switch current by 1% with capacitance added at every X node. At tt on the schematic leaves the 152 um switches moved the phase 0.148, 0.174, 0.199 and 0.229 degree per percent with 0, 30, 60 and 100 fF added (the former quad in a scratch copy of the pair's schematic configuration, commit 0e7252d). In a switch pair at 0.43 mA the conductance barely falls with width while the capacitance does, so the switches were narrowed first. Scratch runs at tt with 2% steps and 30 and 60 fF added (commit 54cd3d8, outside CI) gave 0.119 and 0.142 degree per percent at 104 um, 0.099 and 0.121 at 76 um, 0.087 and 0.108 at 56 um and 0.078 and 0.100 at 40 um, and at ss_cold and ff_hot the 40 um pair lost 0.2 and 0.5 dB of gain against 0.05 and 0.23 dB at 56 um. The switches are now 56 um in 28 fingers and the replica's copy 22 um in 11, which keeps its density ratio to the switches. With 60 fF added at each X node, 30 samples gave a worst phase error of 1.30 degrees (sigma 0.44) and a worst image rejection of 38.4 dB, (scratch runs on commit 54cd3d8, outside CI), where the design review's run with 152 um gave 2.35 degrees and 33.3 dB (Design review, row 38). On the schematic leaves alone the sign-off run of the pair on commit 0e7252d gives 0.76 degree and 42.7 dB worst of 30.

## Coil pin check refused as a command bench

The first coil pin check read only the IP's LEF, and signoff refused the bench because its figures were not the circuit's. The script now also reads the netlist that signoff passes and checks that the LEF's macro is the `ip` subcircuit there and that rf, rfb, gate and src are among its ports.

## Coil lead named like its parameter

The coil-lead decks first had a subcircuit and a parameter both named `lead`, and ngspice stopped with "Undefined parameter [lead]". The subcircuit is now `coil_lead`.

## Source-coil lead cost a decibel of gain

With 0.2 nH and 40 fF in each coil lead, the gain at tt fell 1.07 dB, and 0.98 dB of that came with the source coil's lead alone (scratch copies of the coil-lead decks on commit 43cf99d, every block extracted). The lead adds to Ls and raises the degeneration. The datasheet's budget therefore takes each lead's inductance off its coil (`make coil-leads COIL_LEAD_ABSORBED=1`) and asks for the shortest source lead.

## I/Q core's X nets at 77 fF of wiring

The first I/Q core that passed DRC and LVS had 77 fF of wiring on each X net against the schematic's 25 fF estimate, and the phase-step bench moves the I/Q phase 0.092 degree per percent of switch current with 30 fF added at tt and 0.146 with 100 fF. Of the 77 fF, 39 fF coupled to the quad's outputs, because the switches' Metal2 drain strips covered whole fingers and the output tracks ran beside the X strips, and 16 fF to src, because the transconductor's sources and drains left on the same side past a shared source track. The strips now carry their vias only where they leave the device, sources leave opposite their drains, each source track lies over its own units only, the X tracks are narrower beyond the devices and the outputs moved 1 um away. Each X net carries 41 fF (18 fF of it to the outputs) and the devices' restored fringe adds 30 fF.

## Tcl read a via anchor of "+20" as a number

The strip procedure of the I/Q core takes a signed anchor for where a strip's vias sit. `expr` turned "+20" into 20, which centred the vias and left 148 Metal2 areas under their minimum and strips open. The anchor is now compared as a string.

## I/Q core's output pair 2.24% apart after the switches were split

With each switch split into two halves on a diagonal, the replica's vss link ran under the pole MIM's bottom plate and along the out_n track only, and the net-balance script gave out_i_p and out_i_n 2.24% apart against its 2% row. A mirrored detour round the MIM brought them to 0.73%, and later to under 1% with the X changes.

## I/Q core wiring slips that LVS caught

A load's out_n drop on Metal2 ran through the replica copy's strips and shorted out_i_n to vreplica, so the replica moved past the drop. The bleeds' gate bar extension started beyond the PMOS bar's end, which the generator puts 0.46 um inside the cell, and left the bleeds' gates open. The replica diode's source reached vss only through the substrate, which signoff's LVS treats as open, and is now joined by metal to the centre tie. A PMOS with its gate bar at the bottom was first placed with a 0.5 um margin where the generator uses 0.37 um, which gave Metal1 spacing errors until a test device was measured.

## Operating-point benches started the LO off its mean

The single-balanced quiescent bench, started from the operating point with the LO switched on at full amplitude, left 0.84 mV of IF offset that decayed with the switch gates' feeds in about 20 ns. A cosine start was worse (264 mV), because the operating point charges the coupling capacitors to the LO's value at zero time. The pair's sample bench had the same fault in its Q LO, which started at its negative peak, and at tt its nominal gain balance read 0.0074 dB against 0.0005 dB when settled. Every operating-point deck now starts each LO at zero (the Q LO a quarter period late) with a half-amplitude first half period, and the single-balanced bench settles 80 ns, four time constants, since 50 ns left about 1% of each sample's offset.

## Schematic wire loads to ground understate the gain

With each leaf's wire loads raised to the extraction's totals, all to ground, the single-balanced schematic gives 0.50 to 0.72 dB less gain than the extraction (`make -j3 schematic` on commit b771d83). About 200 fF of the X net's extracted capacitance couples to the outputs rather than to ground. Kept as a coupling on a scratch copy at tt, the schematic gain went from 15.61 to 17.15 dB. The leaves keep the ground loads, which are the cautious estimate.
