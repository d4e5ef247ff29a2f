Greenband Downmixer I/Q pair, differential RF input match, LO pins at DC so the quads sit balanced
.include netlist/iq_downmixer.spice
* the drawn blocks that a configuration does not list, as extracted
.include build/extracted/bias_merged.spice
.include build/extracted/buffer_merged.spice

vsupply vdd 0 {vdd}

* differential unit EMF behind 50 ohm, 25 ohm a side
vrf_p emf_p 0 dc 0 ac 0.5
vrf_n emf_n 0 dc 0 ac 0.5 180
rrf_p emf_p rf_p 25
rrf_n emf_n rf_n 25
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

.control
op
let idd_ma = -1000*vsupply#branch
print idd_ma
* Stop when the supply current shows the reference dead, because a failed operating point falls
* back to a transient one that can stay dead and still give a figure.
if idd_ma < 2
  echo "Error: the operating point draws $&idd_ma mA, so the bias reference is dead and no S11 is given"
  quit 1
end

* a unit differential EMF behind 50 ohm gives s11 = 2 (v(rf_p) - v(rf_n)) - 1
ac lin 21 2.40e9 2.4835e9
let s11_mag_db = db(2*(v(rf_p) - v(rf_n)) - 1)
meas ac s11_db max s11_mag_db
set wr_singlescale
set wr_vecnames
wrdata s11.txt s11_mag_db
.endc
.end
