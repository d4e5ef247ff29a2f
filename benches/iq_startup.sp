Greenband Downmixer I/Q pair, start-up on a 10 us supply ramp, LOs and RF at rest
.include netlist/iq_downmixer.spice
* the drawn blocks that a configuration does not list, as extracted
.include build/extracted/bias_merged.spice
.include build/extracted/buffer_merged.spice

vsupply vdd 0 pwl(0 0 10u {vdd})

rrf_p rf_p 0 25
rrf_n rf_n 0 25
rlo_i_p lo_i_p 0 50
rlo_i_n lo_i_n 0 50
rlo_q_p lo_q_p 0 50
rlo_q_n lo_q_n 0 50

xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n 0 0 iq_downmixer

rload_i_p if_i_p 0 10k
cload_i_p if_i_p 0 200f
rload_i_n if_i_n 0 10k
cload_i_n if_i_n 0 200f
rload_q_p if_q_p 0 10k
cload_q_p if_q_p 0 200f
rload_q_n if_q_n 0 10k
cload_q_n if_q_n 0 200f

.option method=gear reltol=1e-4
.control
save vsupply#branch v(xdut.xmixer.vbp) v(xdut.xmixer.vgm)
tran 1n 12u 0 1n
meas tran idd_avg avg vsupply#branch from=11.5u to=12u
let idd_ma = -1000*idd_avg
print idd_ma
meas tran vgm_v avg v(xdut.xmixer.vgm) from=11.5u to=12u
* The bleeds follow vbp with no MIM of their own, so its settling after the ramp sets theirs.
meas tran vbp_v avg v(xdut.xmixer.vbp) from=11.5u to=12u
.endc
.end
