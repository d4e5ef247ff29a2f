Greenband Downmixer start-up on a 10 us supply ramp, LO and RF at rest
.include netlist/downmixer.spice
* the drawn blocks that a configuration does not list, as extracted
.include build/extracted/bias_merged.spice
.include build/extracted/core_merged.spice
.include build/extracted/buffer_merged.spice

vsupply vdd 0 pwl(0 0 10u {vdd})

rrf rf 0 50
rlop lo_p 0 50
rlon lo_n 0 50

xdut vdd 0 rf lo_p lo_n if_p if_n 0 0 downmixer

rload_p if_p 0 10k
cload_p if_p 0 200f
rload_n if_n 0 10k
cload_n if_n 0 200f

.option method=gear reltol=1e-4
.control
save vsupply#branch v(xdut.xmixer.xip.vbp) v(xdut.xmixer.xip.vgm)
tran 1n 12u 0 1n
meas tran idd_avg avg vsupply#branch from=11.5u to=12u
let idd_ma = -1000*idd_avg
print idd_ma
meas tran vgm_v avg v(xdut.xmixer.xip.vgm) from=11.5u to=12u
.endc
.end
