Design review
=============

The plan was reviewed before any circuit existed, and the table below keeps what came of it. Each
row is a failing case that the review worked through the plan, with its severity, the fix that the
design carries, and the test or run that covers it. Rows 10 and 11 come from a second reading of
the plan and the specification. Rows 12 to 15 were found in the first transistor runs. Rows 16 to
22 come from a review of the first circuit's netlists and benches and its runs at the crossings,
and rows 23 to 27 from a review of the corner, layout and model steps.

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
       the README). The crossings and the iip3 row are still open in the pending list.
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
       is drawn with three 1 um fingers for it. The sweep exits with a clear message when it finds
       no 1 dB point.
     - Open in the pending list until the model exists. Its catching row is spec:iip3.
   * - 5
     - At gm/Id near 11 the transconductor alone limits IIP3 to about -10 dBm.
     - serious
     - The transconductor runs at 3.5 mA with a Vgs near 0.78 V, which is gm/Id of about 6
       (row 12).
     - The compression sweep's a3 at every corner. The iip3 row is open until the model exists.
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
     - The whole sign-off run took about 3 minutes on 8 cores.
   * - 10
     - Rows stated on the extracted circuit (gain, IF bandwidth, S11, LO leakage) sit in a
       configuration of kind models, which judges the schematic. A drawn core whose configuration
       measures one row could pass sign-off with extracted S11 missed.
     - serious
     - When the core is drawn, its configuration of kind analog will run conversion, if_response,
       s11 and quiescent on the whole mixer with the extracted core at every corner, and the model
       comparison and P1dB will use that netlist.
     - Listed as extracted_rows and layout in the pending list.
   * - 11
     - Once core replaces gm, bleed and switch, block runs on those cells lose their subcircuits,
       and X and the switch gates are not reachable through core's pins.
     - serious
     - core has x, gate_p and gate_n as pins now, left open in downmixer, so block runs on core
       work the same before and after extraction.
     - The noise bench already freezes the pair through these nets. The model's block runs are
       listed under model in the pending list.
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
