Design review
=============

The plan was reviewed before any circuit existed, and the table below keeps what came of it. Each
row is a failing case that the review worked through the plan, with its severity, the fix that the
design carries, and the test or run that covers it. Rows 10 and 11 come from a second reading of
the plan and the specification. Rows 12 to 15 were found in the first transistor runs. Rows 16 to
22 come from a review of the first circuit's netlists and benches and its runs at the crossings,
rows 23 to 27 from a review of the corner, layout and model steps, rows 28 to 30 from the
model's first runs, rows 31 to 37 from a review of the drawn core, its extraction and the
model, with device runs of the kit's model and runs of the project's decks at corners outside CI,
rows 38 to 47 from drawing the bias and the buffer and assembling the IP, rows 48 to 60
from building the I/Q pair on transistors, rows 61 to 64 from the IP's integration views, a
transistor two-tone beside the model and the droop at the crossings, row 65 from an integrator's reading of the IP's abstract, and rows 66 to 72 from drawing the I/Q core, of which rows 66 to 71 answer rows 36 to 39, 41 and 42 of the review of the drawn pair's plan. Rows 48 to 58 answer rows 23 to 33 of the plan's review
of the pair, in the same order.

Figures in rows 1 to 15 are from the first circuit's schematic, in the sign-off run ``signoff run
signoff/downmixer.toml`` of that circuit, unless another run is named. Later rows name their run. The block runs named below simulated
one netlisted leaf at the three corners outside CI, with ideal sources around it, and their decks
are not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff_hot the load drop reaches the switch Vgs when the switch gates sit at vdd, so the pair
       goes into triode, shunts the loads and can cost up to 10 dB of gain.
     - serious
     - The pair biases itself from a replica (a scaled diode switch on a long-channel diode, fed
       from vbp), so X sits one long-channel Vgs above ground and the gates come down to 0.76 V at
       ff_hot.
     - The quiescent bench prints x_dc_v, out_dc_v, gate_dc_v and if_dc_v at every corner. The
       headroom table in the README comes from that run.
   * - 2
     - I_sw is the difference of two mirrored currents, so a DIBL or source-drop error in the
       transconductor's mirror lands on I_sw twice as large and starves the pair at ss_cold.
     - serious
     - The transconductor is mirrored from a replica stack with the coil's DC resistance (scaled)
       in its source and its drain held at a copy of X by a cascode under a copy of the switch
       bias. The bleed PMOS is 0.5 um long and drawn in the vbp diode's own 1 um fingers.
     - The quiescent bench prints i_gm_ma, i_bleed_ma and i_switch_ma at every corner (table in
       the README), ``make crossings`` at the five crossings, and the iip3 row at every corner
       (row 29).
   * - 3
     - With two poles at 400 MHz the IF droop misses 3 dB at the crossing of ff, 85 C and
       passives wcs.
     - serious
     - Three poles (Rd with C1, R2 with C2 where R2 is 5.2 Rd, C3 at the follower output). The
       buffer's two poles came out as a complex pair near 350 MHz with a Q of 0.63 and a real pole
       near 630 MHz in the buffer block run, because the follower's Cgs couples its gate to its output. Droop and LO
       rejection still meet their budget.
     - The if_response bench at every corner. The crossing runs are open in the pending list.
   * - 4
     - A planted fault that doubles the bleed cuts the pair off, so the compression sweep finds no
       1 dB point and the model bench crashes, which catches nothing.
     - serious
     - The planned fault moves to the bias cell's vbp diode (two thirds of its fingers). The diode
       is drawn with three 1 um fingers for it. When the sweep finds no 1 dB point, the model bench
       fits the cubic over every level and still prints its intercept and gain comparison.
     - The [[fault]] with fails = "spec:iip3". The two-thirds diode left the switches 0.9 to
       1.1 mA and raised the intercept, so it caught nothing, and the planted slip is the diode
       with twice its fingers (row 30).
   * - 5
     - At gm/Id near 11 the transconductor alone limits IIP3 to about -10 dBm.
     - serious
     - The transconductor runs at 3.5 mA with a Vgs near 0.78 V, which is gm/Id of about 6
       (row 12).
     - The compression sweep's a3 at every corner and the iip3 row through the model.
   * - 6
     - The follower's body effect was taken as too small.
     - minor
     - The follower gain came out at 0.85 into the load in the buffer's own block run.
     - The conversion bench.
   * - 7
     - A small DC block forces a larger Lg whose loss lowers Gm.
     - minor
     - 6 pF DC block, cancelled by Lg = 4.0 nH.
     - The s11 bench, -12.8 dB worst at ff_hot.
   * - 8
     - The start-up fault is not caught at ff_hot, where leakage starts a dead loop.
     - minor
     - The first circuit held the reference's NMOS gate low with a weak pull-down (M10) so that the
       faulted loop stayed dead. M10 was removed (row 19), and the planted slip is now the start-up
       device's drain on the wrong net, which stays dead without help. Only tt and ss_cold are
       cited as evidence.
     - The [[fault]] with fails = "spec:startup".
   * - 9
     - The CI time estimate left out the sweep and the start-up deck.
     - minor
     - The start-up deck uses a 1 ns step with LO and RF at rest, and the sweep is one staircase
       transient of 360 ns.
     - The whole of .ci/run on a clean clone, both sign-off runs with the model and the 30 offset
       samples included, took about 6 minutes on 8 cores.
   * - 10
     - Rows stated on the extracted circuit (gain, IF bandwidth, S11, LO leakage) sit in a
       configuration of kind models, which judges the schematic. A drawn core whose configuration
       measures one row could pass sign-off with extracted S11 missed.
     - serious
     - When the core is drawn, its configuration of kind analog will run conversion, if_response,
       s11 and quiescent on the whole mixer with the extracted core at every corner, and the model
       comparison and P1dB will use that netlist.
     - Every downmixer row, the model's comparison and P1dB included, runs on the extracted core
       in the sign-off run, and its note names only bias and buffer as simulated from SPICE.
   * - 11
     - Once core replaces gm, bleed and switch, block runs on those cells lose their subcircuits,
       and X and the switch gates are not reachable through core's pins.
     - serious
     - core has x, gate_p and gate_n as pins now, left open in downmixer, so block runs on core
       work the same before and after extraction.
     - The noise bench freezes the pair through these nets, and the model bench's block runs
       reach x, gate_p, gate_n, out_p, out_n and vdd_bleed the same way on the extracted core.
   * - 12
     - The budget's device data gave 3.4 mA at Vgs = 0.6 V for the transconductor. With 2 um
       fingers it carries a third of that, and a first run with that gate voltage cut the pair off.
     - serious
     - The replica stack sets vgm (0.78 V at tt). Gm is lower than budgeted, and the schematic gain
       is 15.3 dB at tt against the 16 dB aim.
     - The conversion bench at every corner, 13.8 dB worst at ff_hot.
   * - 13
     - The bleed copied its 1 um-finger diode in 4 um fingers and gave 8% less current than
       planned in the bias block run.
     - minor
     - The bleed is drawn in 80 fingers of 1 um.
     - i_bleed_ma in the quiescent bench, 1.80 mA at tt.
   * - 14
     - A unit beta-multiplier NMOS of 0.5 um by 0.13 um let mismatch move the supply current by a
       sigma of 0.38 mA over the 30 samples.
     - minor
     - The reference runs at four times the current in four times the width, and the replica at
       twice. The sigma fell to 0.27 mA.
     - The quiescent mismatch samples, printed by signoff sim.
   * - 15
     - In the buffer block run the tail keeps only 65 mV above its Vdsat at ss_cold, because its overdrive at
       10 uA/um and l = 1 um is 0.21 to 0.28 V, not the 0.12 V of the headroom budget.
     - minor
     - Not changed, because the gain and droop rows hold at ss_cold. The crossing runs will show
       whether the tail needs a lower overdrive.
     - if_dc_v at ss_cold in the quiescent bench (0.29 V).
   * - 16
     - IF droop reached 2.78 dB against 3 dB at the crossing of ff, 1.08 V, 85 C and wcs
       passives, before any wiring of the drawn core.
     - serious
     - Most of the droop came from the 2 kOhm gate feeds against the LO coupling MIMs, not from
       the load pole. The feeds are 5 kOhm, C1 fell from 0.27 to 0.1 pF, and the buffer's R2 and
       C3 were reduced. Worst droop at the crossings is now 1.58 dB on the schematic and 1.70 dB
       with the extracted core.
     - The if_response bench at every corner on the extracted core, and ``make crossings``
       (Crossings document) before and after extraction.
   * - 17
     - The pair did not switch hard. 3 dB less LO cost 2.5 dB of gain at tt and 3.0 dB at ff_hot.
     - serious
     - The pair is 300 um a side at the same switch current, with 3 pF coupling MIMs and the
       replicas scaled with it. The loss fell to 1.38, 0.78 and 2.04 dB at tt, ss_cold and ff_hot
       on the schematic and 1.02, 0.50 and 1.59 dB with the extracted core, still above the 1 dB
       aimed at at tt and ff_hot. The a3-implied intercept stayed at -6.6 dBm
       or better at tt and -7.4 dBm at ss_cold. Three attempts are kept in the attempts record for
       the LO drive row, which stays in the pending list.
     - The lo_drive bench and its stretch row at every corner, and the model bench's a3 at every
       corner.
   * - 18
     - I_sw fell to 1.14 mA at ss, 1.08 V, 85 C with wcs passives, under the plan's 1.3 mA.
     - serious
     - Not changed, with a reason. I_bleed over I_gm stays between 0.49 and 0.53 at every corner
       and crossing, so the bleed already tracks the transconductor. I_gm falls there because the
       constant-gm reference follows rsil, and Gm falls with it, so Gm times 40 mV is about
       1.0 mA at that crossing and the 1.3 mA floor is its tt value. The model bench at that
       crossing gave an intercept of -6.8 dBm and P1dB of -16.5 dBm, both better than ss_cold.
     - i_switch_ma of the quiescent bench in ``make crossings``, and the model bench at that
       crossing, recorded in the Crossings document.
   * - 19
     - The start-up pull-down M10 existed only to keep the planted start-up fault dead, and it
       fought the start-up device in the correct circuit.
     - serious
     - M10 was removed, and the correct circuit starts at every corner and crossing. Without it the
       old slip (start-up gate on vss) started anyway, so the planted slip is now the start-up
       device's drain on ngate instead of pgate.
     - The [[fault]] with fails = "spec:startup" in the sign-off run, which left 0.13 to 0.21 mA after the ramp at all three corners in the CI run.
   * - 20
     - A reference left dead by the operating point still gave an S11 and a noise figure.
     - serious
     - The s11 and noise decks stop with an error when the operating point draws under 1 mA.
     - Runs on a scratch copy outside CI. With the start-up slip the noise deck's operating point
       landed dead at 0.17 mA and the run was voided with the message. The s11 deck's operating
       point stayed live with that slip, so its check was shown with the reference forced dead.
   * - 21
     - The quiescent deck read currents from device names, which the extracted netlist renumbers,
       so lo_leakage, supply_current and if_offset would fail once the core is drawn.
     - serious
     - The core has a vdd_bleed pin. The netlist's inner ``mixer`` level brings it out, ``downmixer``
       joins it to vdd, and the quiescent deck feeds it through a 0 V source of its own. I_gm is
       the source coil's current and I_sw = I_gm - I_bleed. Device probes moved to the operating
       bench, which has no row and runs with ``--schematic``.
     - The quiescent bench at every corner and mismatch sample on the extracted core.
   * - 22
     - doc/plots.py needed matplotlib, which requirements.txt lacked, and ``make tt`` needed numpy
       before .ci/run had installed it.
     - minor
     - Every make target that runs Python installs requirements.txt first.
     - .ci/run in a clean clone with an empty HOME.
   * - 23
     - The kit's LU.b flags only an N+ area with no part within 20 um of a tie, weaker than the
       specification's every part.
     - serious
     - The tie_distance bench of the core's configuration measures the largest distance from any
       point of N+ active outside NWell to a contacted P+ tie. A ``tool:`` row in the pending list
       says what LU.b misses.
     - The tie_distance row, 10.1 um on the drawn core, and its pytest cases.
   * - 24
     - More bleeding as a way to lower the pair's overdrive breaks the switch-current floor and
       starves the pair.
     - serious
     - The pair was widened at the same switch current instead (row 17).
     - The model bench's a3 at every corner, recorded before and after in the Crossings document.
   * - 25
     - signoff's values.csv writes schematic for every bench that reaches a cell with no layout, so
       copying that column would mislabel extracted figures.
     - serious
     - The README marks each figure from the netlists its bench used. The downmixer run's note
       names only bias and buffer as simulated from SPICE, so those figures are marked extracted
       core with schematic bias and buffer.
     - The downmixer sign-off run's note.
   * - 26
     - Two crossings (ff with wcs passives, ss with bcs passives) cannot be reached from the
       locked corners, and ``at`` moves only supply and temperature.
     - serious
     - The crossings run from crossings/downmixer.toml, outside signoff/, which CI does not run.
     - ``make crossings`` before and after extraction (Crossings document).
   * - 27
     - The extracted core lists each of its 469 fingers as a transistor, and simulated about ten
       times slower than the schematic (12 minutes for one quiescent run), so a sign-off run with
       its 30 offset samples would take over 100 minutes on 8 cores.
     - serious
     - layout/merge_fingers.py merges the parallel fingers of Magic's extraction into the kit's
       multi-finger devices, with ng set and the junction areas summed, and signoff takes that
       netlist through its extracted key. The kit's model gives the merged pair less gate
       capacitance than 150 single-finger devices (0.28 against 0.40 pF per side in a device run),
       so gain is 17.48 dB at tt against 16.25 dB on the per-finger netlist. That merge flattered
       the gain, and row 31 puts the lost capacitance back.
     - The CI run's time, about 6 minutes for the whole of .ci/run, and the pytest cases of the
       merge script.
   * - 28
     - The model's first load run held the switches balanced, and the model's gain came out
       3.3 dB under the transistors' at tt.
     - serious
     - Balanced, the pair's sources are a virtual ground for a differential current, and the
       switches' short-channel output resistance loads the drains. The load run now holds the
       gates at the LO's peak and feeds each drain half the switch current from the bench, so the
       switch that is on works as a cascode on X, as it does for most of each LO period.
     - The model_gain row at every corner, and the model bench at the crossings.
   * - 29
     - The intercept missed the row at ff, 1.08 V, 85 C with bcs passives (-10.15 dBm) and had
       0.27 dB of margin at ss_cold, with 520 Ohm loads.
     - serious
     - The drains' headroom under the IF swing sets the compression at 1.08 V. The loads are
       126 um (about 440 Ohm) instead of 147 um, which gave 2.4 dB more intercept for about 1 dB
       less gain. 10% more vbp current gave only 0.6 to 0.9 dB and took the switch current lower.
     - The iip3 row at every corner and the model bench in ``make crossings`` (Crossings document).
   * - 30
     - The planned bias fault, the vbp diode with two thirds of its fingers, raised the intercept
       to -6.75, -7.38 and -6.39 dBm at tt, ss_cold and ff_hot (520 Ohm loads, from ``signoff run
       --only faults``), because the switches then carry less current and the loads drop less.
     - serious
     - The planted slip is the same diode drawn with six fingers instead of three, which sends
       more current through the switches and loads, so the pair compresses early.
     - The [[fault]] with fails = "spec:iip3" in the sign-off run.
   * - 31
     - The merged extraction flattered the gain by about 1.9 dB. The kit's wrapper sets the outer
       gate fringe to cfrw/ng, so a merged device of 150 fingers kept one finger's fringe
       (0.4 fF) where Magic's 150 single fingers had 59.6 fF a side, and Magic's extraction writes
       ``pre_layout=0``, which drops about 87 fF a switch side that Magic extracts only 10 to
       16 fF of. At tt the merged netlist gave 16.58 dB against 14.75 dB on the schematic.
     - serious
     - layout/merge_fingers.py reads cfrw from the kit's model card and adds the fringe that the
       merge drops as gate-to-source and gate-to-drain capacitors, cfrw times the width times
       (1 - 1/ng), and keeps ``pre_layout=1``. The ``extracted_gate_coupling`` row of the pending
       list says what signoff's extraction leaves out, and the merged netlist stands in through
       the extracted key. In a device deck at the pair's bias (gate 0.79 V, source 0.36 V, drain
       0.81 V, tt) the gate capacitance of 300 um was 282.0 fF as a schematic device, 400.6 fF
       as 150 single fingers with ``pre_layout=1`` and 401.2 fF merged with the added fringe.
     - The pytest cases of the merge (tests/test_merge_fingers.py). ``make finger-comparison``
       on the final core gave 16.227 dB merged and 16.228 dB per finger at tt. The extracted
       figures beside the schematic's at the three corners are in the README.
   * - 32
     - With the extraction honest the gain fell to 12.58 dB at ss, 1.08 V, -40 C and at fs,
       1.32 V, -40 C, both with bcs passives, 0.6 dB from the row. The constant-gm reference gave
       the fs crossing 58% more transconductor current than tt, but the matched input's Gm rose
       by 0.7 dB only, while the rsil loads were 3 dB under tt.
     - serious
     - A smaller gate-to-source MIM (0.65 against 0.83 pF) raises the input's w_T and with it
       Gm, with the coils retuned to 5.64 and 1.16 nH for the match and the gm replica's source
       resistor shortened with Ls. Four process-skew crossings were added. Three attempts and the
       longer loads tried for comparison are in the attempts record for the gain margin.
     - ``make -j4 crossings`` before and after (Crossings document). After, the lowest gain is
       14.44 dB and the lowest model IIP3 -6.59 dBm, both at ss, 1.08 V, -40 C with bcs
       passives.
   * - 33
     - ``make tt`` stopped on a fresh clone after 12 s, because it did not build the layout that
       the configuration names, and it failed when only a stretch row was missed.
     - serious
     - The target builds the layout, runs every bench at tt and reads each row's verdict from
       signoff's own row lines, with the stretch rows taken from the configuration. It fails on
       a missed binding row, a row with no verdict or a bench with no figure, and prints the
       missed stretch rows and the pending list.
     - ``HOME= make tt JOBS=4`` in a fresh clone of commit 74c8a25, which exited 0 and listed
       the missed lo_drive_loss stretch row and the pending list, and tests/test_tt_rows.py.
   * - 34
     - The README opened with prose and no table of results.
     - minor
     - A results table follows the block diagram, with each row's limit, its worst figure over
       the three corners with that corner, and its source.
     - Read at review.
   * - 35
     - The nominal circuit had 2.21 mV of IF offset at tt on the honest extraction from LO
       self-mixing through the drawn pair's unequal wiring. The two gates differed by 13% in
       wiring capacitance, because the halves of the pair had their gate bars on opposite sides.
     - minor
     - Every half of the pair has its gate bar on top, the gate lines and output tracks swap
       level at the pair's centre, and the LO capacitors and gate feeds are mirrored about it.
       layout/net_balance.py prints each differential net's wiring capacitance and the
       cross-couplings, and runs as the net_balance bench and row (at most 2 %) of the core's
       configuration.
     - The net_balance row in ``signoff run signoff/core.toml`` (0.96 %, out_p against out_n),
       and the quiescent bench's nominal offset, 0.03 mV at tt.
   * - 36
     - The model bench's decks defined the core twice ("redefinition of .subckt core, ignored")
       and worked only because ngspice keeps the first definition, which is signoff's extracted
       core. Once more cells are drawn, the order of includes would decide silently which netlist
       is simulated.
     - serious
     - The decks take bias, core and buffer from signoff's netlist alone and add the coil, mixer
       and downmixer levels from the project's files. A redefinition in any ngspice log fails the
       bench.
     - The model bench at every corner in the sign-off run, and tests/test_blocks.py.
   * - 37
     - On the honest extraction the model's gain stayed near 16.0 dB at tt while the
       transistors' fell to 14.63 dB, so the model's error was 1.38, 0.97 and 1.42 dB at tt,
       ss_cold and ff_hot. The drains' IF swing reaches the AC-coupled switch gates through the
       switches' gate-drain capacitance, and the pair turns that gate voltage back into IF current
       against the swing. No block run had IF at both the drains and the gates.
     - serious
     - Two block runs measure the loop on transistors (the share of the drains' IF swing at the
       gates, and the pair's IF transconductance from the gates), and the load run's drain
       response gives the drain resistance and pole. The model feeds its signal's drain voltage
       back through these terms. That brought the model within 0.63 dB of the extraction, but it
       stayed 1.16 to 1.38 dB above the schematic, because two more paths cancelled on the
       extraction and not on the schematic: the drains' RF common mode, which both switches turn
       into IF current at each LO crossing, and the drains' lower IF impedance with the LO
       running. Block runs with an ideal LO sine at the gates now measure both, so the model's
       gain stays a product of block terms on either netlist.
     - The model_gain row at every corner in the sign-off run (0.30, 0.35 and 0.04 dB on commit 843ff9b), the model
       bench with ``--schematic`` at the three corners on commit b938601 (0.05, 0.03 and 0.26 dB), and ``make -j4
       crossings`` on commit 843ff9b (within 0.34 dB at every crossing).
   * - 38
     - Both circuit faults patched the bias schematic alone. Once the bias is simulated from its
       extraction, a schematic patch no longer reaches the rows that must catch it, and only LVS
       would see it.
     - serious
     - Each circuit fault patches ``cells/bias.sch`` and ``layout/bias.tcl`` alike and rebuilds the
       bias's merged extraction, so the extracted circuit carries the slip. The layout script keeps
       the start-up drain's net and every size in one line each, so that a fault is one line.
     - The faults stage of the sign-off run on commit b7a0c35: the start-up fault left 0.17, 0.13
       and 0.21 mA after the ramp at tt, ss_cold and ff_hot (spec:startup), and the bias fault gave
       -7.20, -10.48 and -2.01 dBm (spec:iip3, caught at ss_cold by 0.48 dB).
   * - 39
     - The drawn bias ran 4% low. The reference resistor R1 was one rsil of 119.9 um in the
       schematic and five segments in the layout, and the kit's model adds 9 Ohm at each end of
       every 0.5 um resistor, so the drawn run had 72 Ohm more (1704 against 1632 Ohm in a device
       run at tt). The extracted mixer drew 4.99 mA against 5.21 mA, its LO leakage looked 0.4 dB
       better than the design, and the bias fault's intercept stayed at -9.37 dBm at ss_cold, above
       the row, because the lower switch current left the loads more headroom.
     - serious
     - R1 is five segments of 22.91 um in both the schematic and the layout, 1632 Ohm with their
       ends, so the drawn reference has its designed value and the schematic describes what is
       drawn.
     - The quiescent bench at tt with every block extracted (5.22 mA, 3.52 mA in the
       transconductor), and the bias fault caught at ss_cold.
   * - 40
     - A configuration that lists only the bias or the buffer takes the other blocks from the decks,
       and the decks defined the core twice, as its hierarchical level and as its extraction, so
       ngspice stopped on the missing leaves.
     - serious
     - The decks include the merged extraction of every drawn block, and signoff drops the copy of
       each block that a configuration lists and simulates its own. The hierarchical core level
       reaches a simulation only through the configurations that list core.
     - ``signoff run`` on ``signoff/bias.toml`` and ``signoff/buffer.toml``, each with its own block
       extracted and the others as drawn.
   * - 41
     - The kit's generators name their cells in the same sequence in every Magic session, so the
       built core and bias each held different transistors named sg13_lv_nmos_8P3PGU,
       sg13_lv_nmos_JT5R98 and sg13_lv_nmos_YE6RKU, and reading both into the IP would have
       drawn one block's devices in place of the other's.
     - serious
     - ``layout/ip.tcl`` renames every cell of a block with the block's name before it reads the
       next block.
     - LVS of ``signoff/ip.toml``.
   * - 42
     - The extracted buffer's IF droop is about 0.3 dB above its schematic's (1.63, 1.90 and 1.26
       dB against 1.32, 1.64 and 0.93 dB at tt, ss_cold and ff_hot, buffer.toml's own run). The
       restored gate fringe adds 23 fF from each follower's gate to vdd and 23 fF to its output, the gate wiring
       carries 19 fF against the schematic's 3 fF estimate, and R2's seven segments add their ends.
     - minor
     - None needed: the row's 3 dB leaves 1.1 dB at the worst corner, and the figure is the true
       one.
     - The if_bandwidth row of ``signoff/buffer.toml`` and of the whole mixer.
   * - 43
     - With every block extracted the LO leakage is about 5 dB below the schematic's, better than
       the schematic, which needs a cause. The core's output wiring gives 2.6 to 3.3 dB (row 31).
       The buffer gives 2.0 dB at tt: -42.70 dBV with the buffer from its schematic, -43.86 dBV
       with its extraction less the wiring capacitors, and -44.72 dBV with the wiring. The
       followers' restored fringe and their 19 fF of gate wiring deepen the input pole at 2.30 GHz.
     - minor
     - None: both are capacitance that the schematic understates, not capacitance that the
       extraction drops.
     - The quiescent bench at tt on scratch copies of the configuration with the buffer's netlist
       exchanged, outside CI, recorded in the README.
   * - 44
     - The nets between the blocks carry wiring that no block's own extraction sees, and an
       unequal route of out_p and out_n to the buffer would turn LO self-mixing into offset as the
       pair's own wiring did.
     - minor
     - out_p and out_n leave the pair's tracks at the same level and reach the buffer on Metal5
       with the same turns and lengths within 2.5 um. The IP's configuration holds the two nets
       within 2% in extracted capacitance and prints what the assembly adds to every net between
       blocks.
     - The out_pair row and the block_wiring bench of ``signoff/ip.toml`` (182.42 and 181.72 fF,
       0.38% apart), and conv_gain on the IP extracted as one netlist.
   * - 45
     - signoff runs no bench that no row uses, so a figure printed only for the record, such as the
       wiring between blocks, never appears in a sign-off run.
     - minor
     - The wiring bench carries the out_pair row.
     - The sign-off run of ``signoff/ip.toml``.
   * - 46
     - With every block extracted the IF droop at ff, 1.08 V, 85 C with wcs passives is 2.86 dB,
       0.14 dB inside the specification's 3 dB. It was 2.34 dB with the buffer from its
       schematic, and the extracted buffer's lower input pole (row 42) costs most where every RC
       is at its largest.
     - minor
     - None in this step: the row holds at every corner and crossing. The droop is the first
       figure to watch when the buffer or the IF poles change.
     - ``make -j3 crossings`` on commit b7a0c35 (Crossings document, "Every block drawn").
   * - 47
     - The model's LO leakage lies 0.95 to 1.12 dB under the transistors' with every block
       extracted, and up to 2.6 dB under at the hot crossings with wcs passives, where it agreed
       within 0.24 dB on the schematics and within 0.2 dB with the buffer from its schematic. An
       integrator reading the model's leakage would be told about 1 dB too little.
     - minor
     - Not traced yet. No row depends on the model's leakage, and the datasheet sets both figures
       side by side.
     - The model bench at every corner in the sign-off run and at the crossings.
   * - 48
     - The plan budgeted each I/Q channel's Gm 1 to 1.6 dB under half the single-balanced Gm
       because of the coils' loss, and an Rd of about 520 Ohm with 59% bleeding to win it back.
     - serious
     - At the match Gm is w_T/(w Rin) whatever share of Rin the coils take, so at 25 Ohm a side
       each half keeps the single-balanced Gm per X node. The block run gives a channel's Gm of
       37.3, 35.1 and 34.4 mS at tt, ss_cold and ff_hot against the single-balanced 36.6 mS at
       tt, so Rd stays at 440 Ohm and the bleed takes 51%, the single-balanced load drop.
     - The iq_gm bench (``signoff sim signoff/iq.toml iq_gm`` at each corner, no row), the
       iq_gain_i and iq_gain_q rows at every corner (at least 15.43 dB) and ``make iq-crossings``
       (at least 14.03 dB). I_sw at each X node in iq_quiescent and the iq_switch_current stretch
       row.
   * - 49
     - At 25 Ohm a side the -8 dB row allows 21.7 Ohm of reactance, and a match copied from the
       single-balanced input would sit near it at ff_hot.
     - serious
     - Ls of 0.45 nH and Lg of 6.18 nH centre each side at 2.44 GHz at tt (24.4 - j0.9 Ohm). At
       ff_hot the reactance is -13.8 Ohm at 2.40 GHz.
     - The iq_s11 row at every corner (-22.7, -12.9 and -12.0 dB) and at the crossings (worst
       -11.1 dB at ff, 1.08 V, 85 C with wcs passives).
   * - 50
     - The pair's samples, corner runs and faults could push CI past 30 minutes.
     - serious
     - One iq_mismatch bench over 30 samples serves the offset, leakage, supply and balance rows,
       from the operating point with 50 ns of settling. One run of the bench took 14.6 s on one
       thread at tt for the nominal circuit, and the whole sign-off run of ``signoff/iq.toml`` 4
       minutes 12 seconds on 8 cores before the pair's first commit.
     - ``.ci/run`` on a clean clone of commit e3c0786 took 1293 s on 8 cores, with the pair's
       spec check at 148 s and its faults at 92 s.
   * - 51
     - An unsigned phase error reads a swapped Q sideband as perfect.
     - serious
     - ``measure/quadrature.py`` gives the Q IF phase less the I IF phase less 90 degrees, wrapped
       to plus or minus 180, with pytest cases at +90 and -90 degrees in both orders.
     - iq_phase_nominal at every corner (0.009 degree at worst), and the swapped-LO fault, caught
       at 180 degrees.
   * - 52
     - On the nominal circuit the LO fundamental cancels, so a nominal leakage row cannot fail.
     - minor
     - The leakage row is the worst of the 30 samples (-66.8 dBV), and the conversion bench prints
       the nominal floor (-141 dBV at tt).
     - iq_lo_leakage; the drawn core later.
   * - 53
     - An odd finger count cannot be halved or split for a cross-quad.
     - minor
     - Each half is 12 fingers of 2 um, the vgm replica's finger, and each switch 76 fingers.
     - iq_gain_nominal, 0.0008 dB at worst.
   * - 54
     - The plan's supply budget was low.
     - minor
     - 9.76 mA at tt on the nominal circuit, and 10.65 mA at worst over 30 samples. Over 300
       samples the worst is 11.21 mA with a sigma of 0.53 mA, against the 12 mA row at tt. The
       crossings reach 15.6 mA at fs, 1.32 V, -40 C with bcs passives.
     - iq_supply; ``make iq-mismatch``; ``make iq-crossings``.
   * - 55
     - I_sw per X node cannot be read when the bleeds and the loads share vdd.
     - minor
     - Each bleed and each quad's loads have their own pin in iq_core, joined to vdd in
       iq_downmixer, and the source coils' ground ends are pins of the iq_mixer level, so the
       bench reads each side's current at a sense source of its own and probes no device by its
       instance name. I_sw a node is half the side's current less its bleed, and the quad's two
       loads carry the sum of its two nodes, which checks that split (1.732 mA against twice
       0.866 mA at tt).
     - iq_quiescent at every corner and crossing.
   * - 56
     - A MIM on vbp would only slow the bleeds' start-up.
     - minor
     - No MIM on vbp. At ss_cold the conversion bench's gain is within 0.08 dB and its phase error
       within 0.1 degree of their 200 ns values from 150 ns on, and moves 0.005 dB over the last
       10 ns before the window.
     - iq_startup at every corner, and the conversion bench's waveform at ss_cold in the sign-off
       run.
   * - 57
     - A configuration without locked limits might fail signoff's lock check.
     - minor
     - The rows stay the project's own. The lock check passes and notes that the limits are the
       configuration's own.
     - The lock check of ``signoff/iq.toml``.
   * - 58
     - The model's block runs will need the quads' gate nodes.
     - minor
     - gate_i_p, gate_i_n, gate_q_p and gate_q_n are iq_core pins, with x_ip, x_in, x_qp and x_qn.
     - The model's block runs, later.
   * - 59
     - The plan expected under 0.1 degree of phase error from mismatch. The 30 samples give a
       worst of 1.85 degrees against the 2 degree row, with a sigma of about 0.5 degree, and 300
       samples give the same worst. With the transconductor halves' mismatch switched off the
       sigma is 0.11 degree, and with the switches' or the bleeds' off it stays at 0.55. A half's
       DC mismatch moves I_sw by twice its share, and the X node's current divides between the
       switches' conductance and its own capacitance, so I_sw turns into phase (0.6 degree for a
       4% step of the Q bleeds).
     - minor
     - None in this step. The halves stay at the shared vgm replica's minimum length, and the row
       holds over 300 samples with 0.15 degree to spare. Less capacitance at X, or more I_sw for
       the same load drop, would lower the sensitivity once the core is drawn.
     - iq_phase_balance and iq_image_rejection (35.5 dB at worst); ``make iq-mismatch`` on commit
       049d167; the runs with the kit's ``mm_ok=0`` on scratch copies outside CI, recorded in the
       README.
   * - 60
     - I_sw falls to 0.54 mA a node at ss, 1.08 V, 85 C with wcs passives, under the 0.65 mA
       stretch floor, and the droop reaches 2.80 dB at ff, 1.08 V, 85 C with wcs passives, as the
       single-balanced mixer's 1.15 mA and 2.86 dB at the same crossings.
     - minor
     - None: both follow the shared bias and buffer. The gain there is 15.58 and 15.85 dB.
     - ``make -j8 iq-crossings`` on commit c26c6b9 (Crossings document, "I/Q pair").
   * - 61
     - The model's intercept lay 0.94, -0.01, 1.63 and 0.43 dB above a transistor two-tone (-30
       dBm a tone, tones at 2.400 and 2.410 GHz) at tt, ss_cold, ff_hot and ss, 1.08 V, -40 C with
       bcs passives, so an integrator's linearity budget built on it would be up to 1.6 dB
       optimistic. The staircase's IF phase falls with level, so the third-order coefficient
       turns 23 to 43 degrees from plain compression, and the fit of the gain's magnitude saw
       only its part in phase. The fit also reached the 1 dB point, where the fifth order bent the
       coefficient. The tone spacing (2.5, 5 and 10 MHz) and the bias lines (vgm, vbp and vbn held
       at DC) moved the two-tone by 0.3 dB at most.
     - serious
     - The staircase keeps each level's IF phasor against its pin's phase, the coefficient is
       fitted as a phasor up to 0.25 dB of compression, and the model's transconductor adds the
       quadrature part through a central difference of the cube. The model now lies 0.10 to
       0.57 dB above the transistors at the three corners and 0.13 to 0.29 dB below at the
       crossing, and the bias fault is caught at ss_cold by 2.76 dB.
     - ``make -j4 two-tone`` on commit 0de5db9 (Datasheet, "Two-tone on transistors"); the
       bench's measurement cases in ``tests/test_two_tone.py``; the phasor fit's cases in
       ``tests/test_compression.py`` and the quadrature case of ``tests/test_model.py``; the
       bleed_diode fault in the sign-off run on the same commit.
   * - 62
     - The IP had no abstract, so an integrator could not place it from a LEF, and nothing
       checked that its pins lie where the layout puts them.
     - minor
     - ``make layout`` has Magic write ``build/lef/ip.lef`` from the built layout: each pin on
       its label's metal, vdd and vss on their whole rings, the rest as obstruction, 339.09 um by
       251.87 um. ``signoff/ip.toml`` names it under ``lef``. The LEF is a build product.
     - The lef check of ``signoff run signoff/ip.toml`` (size, 13 pins, no metal outside a pin or
       an obstruction) on commit 5e966e4, and in every CI run.
   * - 63
     - The IP and the whole mixer had no xschem symbol, so an integrator would draw one, and a
       symbol whose pin order differs from the subcircuit's swaps nets without any error.
     - minor
     - ``symbols/ip.sym`` and ``symbols/downmixer.sym`` carry the subcircuits' pins in their
       order, grouped as the datasheet's Pins table, and call the subcircuits by name.
     - ``tests/test_symbols.py`` netlists a schematic with each symbol in xschem and checks the
       call's nodes against the ``.subckt`` line.
   * - 64
     - The IF droop reached 2.86, 2.85 and 2.82 dB at ff, fs and ss, 1.08 V, 85 C with wcs
       passives, 0.14 dB inside the 3 dB row (row 46). The follower's gate loaded the drains
       with about 0.2 pF a side, and the drain MIM added to it.
     - minor
     - No pole MIM across the drains, the buffer's R2 halved to 1.2 kOhm, no C2, and C3 at 1.2 pF,
       which peaks the follower near the band edge and keeps the LO's roll-off. The worst droop
       is 1.88 dB. It costs LO leakage (worst -31.4 dBV against -25), 0.37 to 0.95 dB of P1dB
       at the crossings and 0.15 to 0.28 dB more gain lost for 3 dB less LO, and the lowest gain
       (14.24 dB) and model intercept (-7.75 dBm) stay above the aims of 14 dB and -8 dBm.
     - ``make -j4 crossings`` and the sign-off run on commit 0de5db9 (Crossings document, "IF
       droop change and the model's phasor fit"); the attempts in Design failures, "IF droop close
       to its row at the hot crossings with wcs passives".
   * - 65
     - The IP put rf on its bottom edge, rfb on its right and gate and src on its left, 339 um
       from rfb, so the gate coil beside the IP needed a lead across it, past the LO or IF pins.
       A scratch run with 40 fF from gate to vss took the in-band S11 from -19.7 to -17.3 dB at
       tt and from -16.4 to -14.5 dB at ss_cold, and moved the best match down by 33 MHz. This
       is row 44 of the fifth review (Design review of the architecture plan, "Findings of the
       fifth review").
     - minor
     - rf, rfb, gate and src leave together on the left edge beside the transconductor, within
       37.9 um. The DC block lies at the core's far end, so rf and rfb cross the core on
       TopMetal2, which adds 33.5 fF to each, and gate and src keep their short routes. The IP
       keeps its size, 339.1 um by 251.9 um. The datasheet's Coil leads section gives S11 and gain
       with a stated lead at each coil.
     - The ``coil_pins`` bench and ``coil_pin_span`` row of ``signoff run signoff/ip.toml`` on
       commit d79eb19. ``layout/coil_pins.py`` reads the built LEF and fails on a missing pin,
       an unreadable LEF or pins on different edges, and the row holds their span within 60 um.
       Its pytest cases are in ``tests/test_coil_pins.py``. The lead budget is from ``make -j2
       coil-leads`` on commit 43cf99d (Datasheet, "Coil leads").
   * - 66
     - The pair's three circuit faults patched ``netlist/iq_core.spice`` and had no build line.
       Once iq_core is listed with its layout, signoff simulates the extraction and drops the
       deck's copy, so every fault would read as not caught (row 36 of the review of the drawn
       pair's plan).
     - serious
     - Each fault patches ``layout/iq_core.tcl`` and ``netlist/iq_core.spice`` alike, so LVS still
       matches and the extraction carries the slip, with ``build = "make -B
       build/extracted/iq_core_merged.spice"``. The load fault draws an rsil of nine times the
       load's length in series segments below the Q channel, and the in-phase fault lands the Q
       LO's straps on the I quad's MIMs on TopMetal2. A layout fault of its own puts the drains of
       one cross-quad half on the other output in the layout script alone.
     - The faults of ``signoff run signoff/iq.toml`` (iq_load_short 0.40 dB, iq_lo_in_phase 90.0
       degrees, iq_lo_swap 180.0 degrees at every corner) and the lvs fault of ``signoff run
       signoff/iq_core.toml``, in every CI run.
   * - 67
     - The CI time did not add up once the pair's core was extracted. Its sign-off run on the
       extraction took about 100 CPU-minutes, because every transient of the extracted core
       runs three to four times longer than on the leaves, and the three faults reran the
       ramped conversion bench at three corners (row 37 of the review of the drawn pair's plan).
     - serious
     - The single-balanced quiescent bench and the pair's quiescent and IF-response benches start
       from the operating point, each stopping with an error when the supply current there shows
       the reference dead, and every operating-point deck starts its LOs at zero with a
       half-amplitude first half period. The pair's nominal rows, and so its faults, take the
       sample bench's nominal run, a third of the ramped conversion. ``make check`` runs the
       kind-analog configurations beside the others, at most 8 cores in all. No row, corner or
       sample was dropped.
     - The comparisons with the ramped benches in the README's section "CI time", and the clean
       clone's ``.ci/run`` recorded there with its commit and CPU-minutes.
   * - 68
     - The phase error of the pair had no room for the layout: 1.75 degrees worst of 30 samples
       and 1.85 of 300 against the 2 degree row, while drawing adds capacitance at X, which
       raises the phase's sensitivity to switch current (row 38 of the review of the drawn pair's
       plan).
     - serious
     - The phase-step block run measures the phase per percent of switch current with
       capacitance added at X. The 152 um switches gave 0.148 to 0.229 degree per percent at tt
       from 0 to 100 fF added, and the quad's switches were narrowed to 56 um (0.070 to 0.146).
       Drawing then took each X net's wiring from 77 to 41 fF. The budget is met: the systematic
       phase on the extraction is at most 0.033 degree at the three corners against 0.25, and the
       random phase 1.27 degrees worst of 300 samples against 1.6. The 40 dB aim of image
       rejection worst of 300 is missed by 0.9 dB (39.1 dB).
     - ``make iq-phase-budget`` on commit 0e7252d, iq_phase_nominal and iq_phase_balance of
       ``signoff run signoff/iq.toml``, and ``make iq-mismatch`` over 300 samples on commit fa68135 (README, "I/Q
       pair").
   * - 69
     - The I/Q phase follows the supply difference between the I and Q bleeds (about 0.1 to 0.15
       degree per mV), which a capacitance-only extraction cannot show (row 39 of the review of
       the drawn pair's plan).
     - serious
     - The six supply pads of the bleeds and loads sit at the core's centre, with mirrored
       straps on TopMetal2. The layout script prints each strap's squares and IR drop from the
       kit's sheet resistances and stops when the I and Q drops differ by more than 0.3 mV. Each
       bleed's strap drops 0.141 mV and each quad's loads' 1.468 mV, and I and Q agree to 0.000 mV.
     - The drops printed by ``make layout``, and ``tests/test_straps.py`` on the procedure's
       arithmetic with a made-up strap.
   * - 70
     - A nominal LO-leakage row at -25 dBV could not fail, since the single-balanced mixer leaks
       about -40 dBV on its extraction with no cancellation (row 41 of the review of the drawn
       pair's plan).
     - minor
     - ``iq_lo_leakage_corners`` at -50 dBV at every corner, on the nominal extracted circuit.
     - The row of ``signoff run signoff/iq.toml`` in every CI run.
   * - 71
     - A cross-quad that puts one X node's two switches on a diagonal leaves each output's two
       switches side by side, so a process gradient becomes IF offset (row 42 of the review of the
       drawn pair's plan).
     - minor
     - Each switch is two halves of 14 fingers, and the halves that feed one output lie on a
       diagonal, so each output's four halves share the quad's centre.
     - iq_offset of ``signoff run signoff/iq.toml`` on the extraction, the lvs fault of the
       cross-quad's drain, and the layout picture (README, "I/Q pair").
   * - 72
     - The single-balanced leaves estimated 10 fF of wiring on out_p and out_n where the
       extraction has about 170 fF, so the schematic figures understated the intercept by 1.3 to
       2.4 dB and the LO leakage's attenuation by 5 to 6 dB against the extraction, and the I/Q
       leaves carried estimates of 5 to 10 fF a net.
     - minor
     - Every leaf's estimated wire load of a net above 20 fF now follows its drawn block's merged
       extraction and the IP's block wiring, grounded, each with its source beside it. Grounding
       the 200 fF that X couples to the outputs leaves the schematic 0.50 to 0.72 dB under the
       extracted gain, which the README explains.
     - ``make -j3 schematic`` on commit b771d83 and ``make iq-schematic`` (README, "Extracted and
       schematic figures" and "I/Q pair").
