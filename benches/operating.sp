Greenband Downmixer device operating points, LO only, schematic only
.include netlist/downmixer.spice
* the drawn blocks that a configuration does not list, as extracted
.include build/extracted/bias_merged.spice
.include build/extracted/core_merged.spice
.include build/extracted/buffer_merged.spice

* Per-device probes need the schematic's instance names, so run this bench with --schematic.
* It carries no row.

.param f_lo=2.3e9 t_start=200n t_stop=210n

vsupply vdd 0 pwl(0 0 20n {vdd})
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

.csparam t_start={t_start}
.csparam t_stop={t_stop}

.option method=gear reltol=1e-4
.control
save vbleed#branch l.xdut.xls.l1#branch
+ @n.xdut.xip.xcore.xgm.xm1.nsg13_lv_nmos[ids] @n.xdut.xip.xcore.xgm.xm1.nsg13_lv_nmos[gm]
+ @n.xdut.xip.xcore.xbleed.xm1.nsg13_lv_pmos[ids]
+ @n.xdut.xip.xcore.xswitch.xm1.nsg13_lv_nmos[ids] @n.xdut.xip.xcore.xswitch.xm2.nsg13_lv_nmos[ids]
tran 5p $&t_stop 0 5p

* devices
meas tran gm_device avg @n.xdut.xip.xcore.xgm.xm1.nsg13_lv_nmos[ids] from=$&t_start to=$&t_stop
meas tran gm_device_gm avg @n.xdut.xip.xcore.xgm.xm1.nsg13_lv_nmos[gm] from=$&t_start to=$&t_stop
meas tran bleed_device avg @n.xdut.xip.xcore.xbleed.xm1.nsg13_lv_pmos[ids] from=$&t_start to=$&t_stop
meas tran switch_p_device avg @n.xdut.xip.xcore.xswitch.xm1.nsg13_lv_nmos[ids] from=$&t_start to=$&t_stop
meas tran switch_n_device avg @n.xdut.xip.xcore.xswitch.xm2.nsg13_lv_nmos[ids] from=$&t_start to=$&t_stop
let gm_device_ma = 1000*gm_device
let gm_device_ms = 1000*gm_device_gm
let bleed_device_ma = 1000*abs(bleed_device)
let switch_p_ma = 1000*switch_p_device
let switch_n_ma = 1000*switch_n_device
print gm_device_ma gm_device_ms bleed_device_ma switch_p_ma switch_n_ma

* the quiescent bench's pin currents, for comparison
meas tran gm_coil avg l.xdut.xls.l1#branch from=$&t_start to=$&t_stop
meas tran bleed_pin avg vbleed#branch from=$&t_start to=$&t_stop
let i_gm_ma = 1000*gm_coil
let i_bleed_ma = 1000*bleed_pin
let i_switch_ma = 1000*(gm_coil - bleed_pin)
print i_gm_ma i_bleed_ma i_switch_ma
.endc
.end
