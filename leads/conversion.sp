Greenband Downmixer conversion gain with coil leads, -40 dBm at 2.40 GHz, 100 MHz IF
.include leads/mixer.spice
* the drawn blocks that a configuration does not list, as extracted
.include build/extracted/bias_merged.spice
.include build/extracted/core_merged.spice
.include build/extracted/buffer_merged.spice

.param f_lo=2.3e9 f_rf=2.4e9 p_rf=-40 t_start=200n t_stop=210n
.param a_rf={sqrt(8*50*1e-3*10**(p_rf/10))}

* supply ramp with RF and LO running
vsupply vdd 0 pwl(0 0 20n {vdd})

vrf emf 0 sin(0 {a_rf} {f_rf})
rrf emf rf 50
vlop elo_p 0 sin(0 0.2 {f_lo})
vlon elo_n 0 sin(0 -0.2 {f_lo})
rlop elo_p lo_p 50
rlon elo_n lo_n 50

.param lead=0 absorbed=0
xdut vdd 0 rf lo_p lo_n if_p if_n 0 0 downmixer_leads lead={lead} absorbed={absorbed}

* next stage
rload_p if_p 0 10k
cload_p if_p 0 200f
rload_n if_n 0 10k
cload_n if_n 0 200f

* the same values reach the control block and post.py
.csparam f_lo={f_lo}
.csparam f_rf={f_rf}
.csparam t_start={t_start}
.csparam t_stop={t_stop}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(rf) v(if_p) v(if_n) vsupply#branch
tran 5p $&t_stop 0 5p
meas tran idd_avg avg vsupply#branch from=$&t_start to=$&t_stop
let idd_ma = -1000*idd_avg
print idd_ma
wrdata wave.txt v(rf) v(if_p) v(if_n)
echo "bench conversion" > params.txt
echo "f_lo $&f_lo" >> params.txt
echo "f_rf $&f_rf" >> params.txt
echo "t_start $&t_start" >> params.txt
echo "t_stop $&t_stop" >> params.txt
.endc
.end
