Greenband Downmixer quiescent point, LO only, RF terminated
.include netlist/downmixer.spice
* the drawn blocks that a configuration does not list, as extracted
.include build/extracted/bias_merged.spice
.include build/extracted/core_merged.spice
.include build/extracted/buffer_merged.spice

* From the operating point, 80 ns of settling before a window of 23 LO periods. Once the LO
* runs, the offset settles with a time constant of about 20 ns, near that of the switch gates'
* bias resistors and coupling capacitors. Mismatch sample 3 at tt gave 6.80 mV from 10 to 20 ns,
* 6.38 mV from 50 to 60 ns, 6.33 mV from 80 to 90 ns and 6.31 mV from 140 to 150 ns.
.param f_lo=2.3e9 t_start=80n t_stop=90n

vsupply vdd 0 {vdd}

* The bleed source's supply is fed from vdd through a sense source, so vsupply still carries
* every current and I_bleed is read the same way on the schematic and on the extracted core.
vbleed vdd vdd_bleed 0

rrf rf 0 50
* The LO's first half period at half amplitude leaves the coupling capacitors at their mean
* charge. A sine switched on at full amplitude gave 0.84 mV of IF offset from 10 to 20 ns at tt,
* which decays with the switch gates' bias resistors in about 20 ns.
vlop elo_p 0 sin(0 0.1 {f_lo})
vlop_late elo_p_full elo_p sin(0 0.1 {f_lo} {0.5/f_lo} 0 180)
vlon elo_n 0 sin(0 -0.1 {f_lo})
vlon_late elo_n_full elo_n sin(0 -0.1 {f_lo} {0.5/f_lo} 0 180)
rlop elo_p_full lo_p 50
rlon elo_n_full lo_n 50

xdut vdd 0 vdd_bleed rf lo_p lo_n if_p if_n 0 0 mixer

rload_p if_p 0 10k
cload_p if_p 0 200f
rload_n if_n 0 10k
cload_n if_n 0 200f

* the same values reach the control block and post.py
.csparam f_lo={f_lo}
.csparam t_start={t_start}
.csparam t_stop={t_stop}

.option method=gear reltol=1e-4
.control
* Stop when the supply current shows the reference dead, because the transient starts from this
* point and would give figures of a dead circuit. A live mixer draws 4.40 to 6.19 mA here at the
* three corners and 3.32 mA after the start-up ramp at the lowest crossing, and the start-up
* fault's dead state draws 0.13 mA at ss_cold and 0.92 mA at ff_hot.
op
let idd_op_ma = -1000*vsupply#branch
if idd_op_ma < 2
  echo "Error: the operating point draws $&idd_op_ma mA, so the bias reference is dead and no sample is given"
  quit 1
end
set wr_singlescale
set wr_vecnames
save v(rf) v(if_p) v(if_n) vsupply#branch vbleed#branch l.xdut.xls.l1#branch
+ v(xdut.xip.x) v(xdut.xip.out_p) v(xdut.xip.gate_p) v(xdut.xip.vgm) v(xdut.xip.vbp) v(xdut.xip.vbn)
tran 5p $&t_stop 0 5p

meas tran idd_avg avg vsupply#branch from=$&t_start to=$&t_stop
let idd_ma = -1000*idd_avg
print idd_ma

* operating levels for the headroom table
meas tran x_dc_v avg v(xdut.xip.x) from=$&t_start to=$&t_stop
meas tran out_dc_v avg v(xdut.xip.out_p) from=$&t_start to=$&t_stop
meas tran if_dc_v avg v(if_p) from=$&t_start to=$&t_stop
meas tran gate_dc_v avg v(xdut.xip.gate_p) from=$&t_start to=$&t_stop
meas tran vgm_v avg v(xdut.xip.vgm) from=$&t_start to=$&t_stop
meas tran vbp_v avg v(xdut.xip.vbp) from=$&t_start to=$&t_stop
meas tran vbn_v avg v(xdut.xip.vbn) from=$&t_start to=$&t_stop

* Currents for the switch-current budget. The source coil lies outside the core and carries the
* transconductor's current, so I_sw = I_gm - I_bleed holds on any netlist of the core.
meas tran gm_avg avg l.xdut.xls.l1#branch from=$&t_start to=$&t_stop
meas tran bleed_avg avg vbleed#branch from=$&t_start to=$&t_stop
let i_gm_ma = 1000*gm_avg
let i_bleed_ma = 1000*bleed_avg
let i_switch_ma = 1000*(gm_avg - bleed_avg)
print i_gm_ma i_bleed_ma i_switch_ma

wrdata wave.txt v(rf) v(if_p) v(if_n)
echo "bench quiescent" > params.txt
echo "f_lo $&f_lo" >> params.txt
echo "t_start $&t_start" >> params.txt
echo "t_stop $&t_stop" >> params.txt
.endc
.end
