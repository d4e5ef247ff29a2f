Greenband Downmixer transistor two-tone, 2.400 and 2.410 GHz at -30 and -35 dBm a tone
.include netlist/downmixer.spice
* the drawn blocks that a configuration does not list, as extracted
.include build/extracted/bias_merged.spice
.include build/extracted/core_merged.spice
.include build/extracted/buffer_merged.spice

* The window holds whole periods of the 10 MHz spacing, so every product sits on a bin.
.param f_lo=2.3e9 f_one=2.40e9 f_two=2.41e9 t_start=200n t_stop=300n
.param p_tone=-30
.param a_tone={sqrt(8*50*1e-3*10**(p_tone/10))}

vsupply vdd 0 pwl(0 0 20n {vdd})

* two equal tones in series behind 50 ohm
vrf_one emf_one 0 sin(0 {a_tone} {f_one})
vrf_two emf emf_one sin(0 {a_tone} {f_two})
rrf emf rf 50
vlop elo_p 0 sin(0 0.2 {f_lo})
vlon elo_n 0 sin(0 -0.2 {f_lo})
rlop elo_p lo_p 50
rlon elo_n lo_n 50

xdut vdd 0 rf lo_p lo_n if_p if_n 0 0 downmixer

* next stage
rload_p if_p 0 10k
cload_p if_p 0 200f
rload_n if_n 0 10k
cload_n if_n 0 200f

.csparam f_lo={f_lo}
.csparam f_one={f_one}
.csparam f_two={f_two}
.csparam t_start={t_start}
.csparam t_stop={t_stop}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(rf) v(if_p) v(if_n)
echo "bench two_tone" > params.txt
echo "f_lo $&f_lo" >> params.txt
echo "f_one $&f_one" >> params.txt
echo "f_two $&f_two" >> params.txt
echo "t_start $&t_start" >> params.txt
echo "t_stop $&t_stop" >> params.txt
* one transient a level, each from power-up
foreach level -30 -35
  alterparam p_tone = $level
  reset
  tran 5p $&t_stop 0 5p
  set wave = wave{$level}.txt
  wrdata $wave v(rf) v(if_p) v(if_n)
  echo "level $level $wave" >> params.txt
end
.endc
.end
