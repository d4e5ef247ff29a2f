Greenband Downmixer conversion gain against LO drive, -40 dBm at 2.40 GHz
.include netlist/downmixer.spice
* the drawn blocks that a configuration does not list, as extracted
.include build/extracted/bias_merged.spice
.include build/extracted/core_merged.spice
.include build/extracted/buffer_merged.spice

* LO levels are peak differential EMF from 100 ohm, 3 dB apart around the nominal 400 mV
.param f_lo=2.3e9 f_rf=2.4e9 p_rf=-40 t_start=200n t_stop=210n t_step=20n t_ramp=1n
.param lo_1=0.2 lo_2=0.283 lo_3=0.4 lo_4=0.566
.param a_rf={sqrt(8*50*1e-3*10**(p_rf/10))}

vsupply vdd 0 pwl(0 0 20n {vdd})

vrf emf 0 sin(0 {a_rf} {f_rf})
rrf emf rf 50

* LO staircase, each level ramps in as the previous window closes. Steps of 20 and 30 ns gave
* gains within 0.002 dB of each other at tt, ss_cold and ff_hot, so 9 ns of settling is enough.
venvelope envelope 0 pwl(0 {lo_1/2} {t_stop} {lo_1/2} {t_stop+t_ramp} {lo_2/2}
+ {t_stop+t_step} {lo_2/2} {t_stop+t_step+t_ramp} {lo_3/2}
+ {t_stop+2*t_step} {lo_3/2} {t_stop+2*t_step+t_ramp} {lo_4/2})
vcarrier carrier 0 sin(0 1 {f_lo})
blop elo_p 0 v = v(envelope)*v(carrier)
blon elo_n 0 v = -v(envelope)*v(carrier)
rlop elo_p lo_p 50
rlon elo_n lo_n 50

xdut vdd 0 rf lo_p lo_n if_p if_n 0 0 downmixer

rload_p if_p 0 10k
cload_p if_p 0 200f
rload_n if_n 0 10k
cload_n if_n 0 200f

* the same values reach the control block and post.py
.csparam f_lo={f_lo}
.csparam f_rf={f_rf}
.csparam t_start={t_start}
.csparam t_stop={t_stop}
.csparam t_step={t_step}
.csparam t_end={t_stop+3*t_step}
.csparam lo_1={lo_1}
.csparam lo_2={lo_2}
.csparam lo_3={lo_3}
.csparam lo_4={lo_4}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(rf) v(if_p) v(if_n)
tran 5p $&t_end 0 5p
wrdata wave.txt v(rf) v(if_p) v(if_n)
echo "bench lo_drive" > params.txt
echo "f_lo $&f_lo" >> params.txt
echo "f_rf $&f_rf" >> params.txt
echo "t_start $&t_start" >> params.txt
echo "t_stop $&t_stop" >> params.txt
echo "t_step $&t_step" >> params.txt
echo "lo_emf $&lo_1" >> params.txt
echo "lo_emf $&lo_2" >> params.txt
echo "lo_emf $&lo_3" >> params.txt
echo "lo_emf $&lo_4" >> params.txt
.endc
.end
