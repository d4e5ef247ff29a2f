Greenband Downmixer I/Q pair, quiescent point, both LOs only, RF terminated
.include netlist/iq_downmixer.spice
* the drawn blocks that a configuration does not list, as extracted
.include build/extracted/bias_merged.spice
.include build/extracted/buffer_merged.spice

* From the operating point, 50 ns of settling before a window of 23 LO periods
.param f_lo=2.3e9 t_start=50n t_stop=60n

vsupply vdd 0 {vdd}

* Each bleed and each quad's loads are fed from vdd through a sense source, so vsupply still
* carries every current and the branch currents read the same on any netlist of the core.
vbleed_ip vdd vdd_bleed_ip 0
vbleed_in vdd vdd_bleed_in 0
vbleed_qp vdd vdd_bleed_qp 0
vbleed_qn vdd vdd_bleed_qn 0
vload_i vdd vdd_load_i 0
vload_q vdd vdd_load_q 0
* each side's current, at the source coil's ground end
vsource_p src_return_p 0 0
vsource_n src_return_n 0 0

rrf_p rf_p 0 25
rrf_n rf_n 0 25
* Each LO starts at zero, the Q LO a quarter period late, so the operating point leaves the
* coupling capacitors at their mean charge. Its first half period runs at half amplitude, because
* a full-amplitude start leaves an IF offset that decays with the gate feeds in about 20 ns.
vlo_i_p elo_i_p_half 0 sin(0 0.1 {f_lo})
vlo_i_p_late elo_i_p elo_i_p_half sin(0 0.1 {f_lo} {0.5/f_lo} 0 180)
vlo_i_n elo_i_n_half 0 sin(0 -0.1 {f_lo})
vlo_i_n_late elo_i_n elo_i_n_half sin(0 -0.1 {f_lo} {0.5/f_lo} 0 180)
vlo_q_p elo_q_p_half 0 sin(0 0.1 {f_lo} {0.25/f_lo})
vlo_q_p_late elo_q_p elo_q_p_half sin(0 0.1 {f_lo} {0.75/f_lo} 0 180)
vlo_q_n elo_q_n_half 0 sin(0 -0.1 {f_lo} {0.25/f_lo})
vlo_q_n_late elo_q_n elo_q_n_half sin(0 -0.1 {f_lo} {0.75/f_lo} 0 180)
rlo_i_p elo_i_p lo_i_p 50
rlo_i_n elo_i_n lo_i_n 50
rlo_q_p elo_q_p lo_q_p 50
rlo_q_n elo_q_n lo_q_n 50

xdut vdd 0 vdd_bleed_ip vdd_bleed_in vdd_bleed_qp vdd_bleed_qn vdd_load_i vdd_load_q
+ src_return_p src_return_n rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n 0 0 iq_mixer

rload_i_p if_i_p 0 10k
cload_i_p if_i_p 0 200f
rload_i_n if_i_n 0 10k
cload_i_n if_i_n 0 200f
rload_q_p if_q_p 0 10k
cload_q_p if_q_p 0 200f
rload_q_n if_q_n 0 10k
cload_q_n if_q_n 0 200f

* the same values reach the control block and post.py
.csparam f_lo={f_lo}
.csparam t_start={t_start}
.csparam t_stop={t_stop}

.option method=gear reltol=1e-4
.control
* Stop when the supply current shows the reference dead (a live pair draws 8 to 12 mA at the
* corners), because the transient starts from this point and would give figures of a dead circuit.
op
let idd_op_ma = -1000*vsupply#branch
if idd_op_ma < 2
  echo "Error: the operating point draws $&idd_op_ma mA, so the bias reference is dead and no figure is given"
  quit 1
end
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) vsupply#branch
+ vbleed_ip#branch vbleed_in#branch vbleed_qp#branch vbleed_qn#branch vload_i#branch vload_q#branch
+ vsource_p#branch vsource_n#branch
+ v(xdut.x_ip) v(xdut.x_qn) v(xdut.out_i_p) v(xdut.out_q_p) v(xdut.gate_i_p) v(xdut.gate_q_p)
+ v(xdut.vgm) v(xdut.vbp) v(xdut.vbn)
tran 5p $&t_stop 0 5p

meas tran idd_avg avg vsupply#branch from=$&t_start to=$&t_stop
let idd_ma = -1000*idd_avg
print idd_ma

* operating levels for the headroom table
meas tran x_dc_v avg v(xdut.x_ip) from=$&t_start to=$&t_stop
meas tran x_qn_dc_v avg v(xdut.x_qn) from=$&t_start to=$&t_stop
meas tran out_dc_v avg v(xdut.out_i_p) from=$&t_start to=$&t_stop
meas tran out_q_dc_v avg v(xdut.out_q_p) from=$&t_start to=$&t_stop
meas tran if_dc_v avg v(if_i_p) from=$&t_start to=$&t_stop
meas tran gate_dc_v avg v(xdut.gate_i_p) from=$&t_start to=$&t_stop
meas tran gate_q_dc_v avg v(xdut.gate_q_p) from=$&t_start to=$&t_stop
meas tran vgm_v avg v(xdut.vgm) from=$&t_start to=$&t_stop
meas tran vbp_v avg v(xdut.vbp) from=$&t_start to=$&t_stop
meas tran vbn_v avg v(xdut.vbn) from=$&t_start to=$&t_stop

* The source coils carry each side's current. The I and Q halves of a side share gate and source,
* so I_sw per X node is half the side's current less that node's bleed. The quads' load currents
* give each channel's two X nodes together, as a check on that split.
meas tran gm_p_avg avg vsource_p#branch from=$&t_start to=$&t_stop
meas tran gm_n_avg avg vsource_n#branch from=$&t_start to=$&t_stop
meas tran bleed_ip_avg avg vbleed_ip#branch from=$&t_start to=$&t_stop
meas tran bleed_in_avg avg vbleed_in#branch from=$&t_start to=$&t_stop
meas tran bleed_qp_avg avg vbleed_qp#branch from=$&t_start to=$&t_stop
meas tran bleed_qn_avg avg vbleed_qn#branch from=$&t_start to=$&t_stop
meas tran load_i_avg avg vload_i#branch from=$&t_start to=$&t_stop
meas tran load_q_avg avg vload_q#branch from=$&t_start to=$&t_stop
let i_gm_p_ma = 1000*gm_p_avg
let i_gm_n_ma = 1000*gm_n_avg
let i_bleed_ip_ma = 1000*bleed_ip_avg
let i_bleed_in_ma = 1000*bleed_in_avg
let i_bleed_qp_ma = 1000*bleed_qp_avg
let i_bleed_qn_ma = 1000*bleed_qn_avg
let i_sw_ip_ma = 1000*(gm_p_avg/2 - bleed_ip_avg)
let i_sw_in_ma = 1000*(gm_n_avg/2 - bleed_in_avg)
let i_sw_qp_ma = 1000*(gm_p_avg/2 - bleed_qp_avg)
let i_sw_qn_ma = 1000*(gm_n_avg/2 - bleed_qn_avg)
let i_load_i_ma = 1000*load_i_avg
let i_load_q_ma = 1000*load_q_avg
print i_gm_p_ma i_gm_n_ma i_bleed_ip_ma i_bleed_in_ma i_bleed_qp_ma i_bleed_qn_ma
print i_sw_ip_ma i_sw_in_ma i_sw_qp_ma i_sw_qn_ma i_load_i_ma i_load_q_ma
let i_sw_min_ma = min(min(i_sw_ip_ma, i_sw_in_ma), min(i_sw_qp_ma, i_sw_qn_ma))
print i_sw_min_ma

wrdata wave.txt v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
echo "bench iq_quiescent" > params.txt
echo "f_lo $&f_lo" >> params.txt
echo "t_start $&t_start" >> params.txt
echo "t_stop $&t_stop" >> params.txt
.endc
.end
