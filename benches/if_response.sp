Greenband Downmixer IF response, RF at 2.31 and 2.45 GHz
.include netlist/downmixer.spice
* the drawn blocks that a configuration does not list, as extracted
.include build/extracted/bias_merged.spice
.include build/extracted/core_merged.spice
.include build/extracted/buffer_merged.spice

.param f_lo=2.3e9 f_low=2.31e9 f_high=2.45e9 p_rf=-40 t_start=200n t_stop=300n
.param a_rf={sqrt(8*50*1e-3*10**(p_rf/10))}

vsupply vdd 0 pwl(0 0 20n {vdd})

* two small tones in one run, 10 and 150 MHz IF
vrf_low emf_low 0 sin(0 {a_rf} {f_low})
vrf_high emf emf_low sin(0 {a_rf} {f_high})
rrf emf rf 50
vlop elo_p 0 sin(0 0.2 {f_lo})
vlon elo_n 0 sin(0 -0.2 {f_lo})
rlop elo_p lo_p 50
rlon elo_n lo_n 50

xdut vdd 0 rf lo_p lo_n if_p if_n 0 0 downmixer

rload_p if_p 0 10k
cload_p if_p 0 200f
rload_n if_n 0 10k
cload_n if_n 0 200f

* the same values reach the control block and post.py
.csparam f_lo={f_lo}
.csparam f_low={f_low}
.csparam f_high={f_high}
.csparam t_start={t_start}
.csparam t_stop={t_stop}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(rf) v(if_p) v(if_n)
tran 5p $&t_stop 0 5p
wrdata wave.txt v(rf) v(if_p) v(if_n)
echo "bench if_response" > params.txt
echo "f_lo $&f_lo" >> params.txt
echo "f_rf $&f_low" >> params.txt
echo "f_rf $&f_high" >> params.txt
echo "t_start $&t_start" >> params.txt
echo "t_stop $&t_stop" >> params.txt
.endc
.end
