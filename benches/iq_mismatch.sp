Greenband Downmixer I/Q pair, one mismatch sample, -40 dBm at 2.40 GHz with both LOs
.include netlist/iq_downmixer.spice
* the drawn blocks that a configuration does not list, as extracted
.include build/extracted/bias_merged.spice
.include build/extracted/buffer_merged.spice

* From the operating point, 50 ns of settling before a window of one IF period
.param f_lo=2.3e9 f_rf=2.4e9 p_rf=-40 t_start=50n t_stop=60n
.param a_rf={sqrt(8*50*1e-3*10**(p_rf/10))}

vsupply vdd 0 {vdd}

* 50 ohm differential source, 25 ohm a side
vrf_p emf_p 0 sin(0 {a_rf/2} {f_rf})
vrf_n emf_n 0 sin(0 {-a_rf/2} {f_rf})
rrf_p emf_p rf_p 25
rrf_n emf_n rf_n 25

* Q lags I by 90 degrees at the LO.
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

xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n 0 0 iq_downmixer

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
.csparam f_rf={f_rf}
.csparam t_start={t_start}
.csparam t_stop={t_stop}

.option method=gear reltol=1e-4
.control
* Stop when the supply current shows the reference dead (a live pair draws 8 to 12 mA at the
* corners), because the transient starts from this point and would give figures of a dead circuit.
op
let idd_op_ma = -1000*vsupply#branch
if idd_op_ma < 2
  echo "Error: the operating point draws $&idd_op_ma mA, so the bias reference is dead and no sample is given"
  quit 1
end
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) vsupply#branch
tran 5p $&t_stop 0 5p
meas tran idd_avg avg vsupply#branch from=$&t_start to=$&t_stop
let idd_ma = -1000*idd_avg
print idd_ma
wrdata wave.txt v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
echo "bench iq_mismatch" > params.txt
echo "f_lo $&f_lo" >> params.txt
echo "f_rf $&f_rf" >> params.txt
echo "t_start $&t_start" >> params.txt
echo "t_stop $&t_stop" >> params.txt
.endc
.end
