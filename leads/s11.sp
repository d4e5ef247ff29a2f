Greenband Downmixer RF input match with coil leads, LO pins at DC so the switches sit balanced
.include leads/mixer.spice
* the drawn blocks that a configuration does not list, as extracted
.include build/extracted/bias_merged.spice
.include build/extracted/core_merged.spice
.include build/extracted/buffer_merged.spice

vsupply vdd 0 {vdd}

vrf emf 0 dc 0 ac 1
rrf emf rf 50
rlop lo_p 0 50
rlon lo_n 0 50

.param lead=0 absorbed=0
xdut vdd 0 rf lo_p lo_n if_p if_n 0 0 downmixer_leads lead={lead} absorbed={absorbed}

rload_p if_p 0 10k
cload_p if_p 0 200f
rload_n if_n 0 10k
cload_n if_n 0 200f

.control
op
let idd_ma = -1000*vsupply#branch
print idd_ma
* Stop when the supply current shows the reference dead (0.17 mA at tt, against 4 to 6 mA live),
* because a failed operating point falls back to a transient one that can stay dead and still give a figure.
if idd_ma < 1
  echo "Error: the operating point draws $&idd_ma mA, so the bias reference is dead and no S11 is given"
  quit 1
end

* a unit EMF behind 50 ohm gives s11 = 2 v(rf) - 1
ac lin 21 2.40e9 2.4835e9
let s11_mag_db = db(2*v(rf) - 1)
meas ac s11_db max s11_mag_db
* the curve, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata s11.txt s11_mag_db
.endc
.end
