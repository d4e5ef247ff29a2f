Greenband Downmixer quiescent point after a 20 ns supply ramp, LO only, RF terminated
.include netlist/downmixer.spice
* the drawn blocks that a configuration does not list, as extracted
.include build/extracted/bias_merged.spice
.include build/extracted/core_merged.spice
.include build/extracted/buffer_merged.spice

* The quiescent bench before it started from the operating point, kept for comparison
.param f_lo=2.3e9 t_start=200n t_stop=210n

vsupply vdd 0 pwl(0 0 20n {vdd})

* The bleed source's supply is fed from vdd through a sense source, so vsupply still carries
* every current and I_bleed is read the same way on the schematic and on the extracted core.
vbleed vdd vdd_bleed 0

rrf rf 0 50
vlop elo_p 0 sin(0 0.2 {f_lo})
vlon elo_n 0 sin(0 -0.2 {f_lo})
rlop elo_p lo_p 50
rlon elo_n lo_n 50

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
