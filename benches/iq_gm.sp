Greenband Downmixer I/Q pair, transconductance from the differential pin to the X nodes, a block run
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

xdut vdd 0 vdd vdd vdd vdd vdd vdd 0 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n 0 0 iq_mixer

* The I channel's X nodes held at AC ground by 1 uF each, which leaves their DC to the circuit,
* so the sense sources read the RF current that the halves deliver.
vsense_ip xdut.x_ip hold_ip 0
vsense_in xdut.x_in hold_in 0
chold_ip hold_ip 0 1u
chold_in hold_in 0 1u

rload_i_p if_i_p 0 10k
rload_i_n if_i_n 0 10k
rload_q_p if_q_p 0 10k
rload_q_n if_q_n 0 10k

.control
op
let idd_ma = -1000*vsupply#branch
print idd_ma
if idd_ma < 2
  echo "Error: the operating point draws $&idd_ma mA, so the bias reference is dead and no Gm is given"
  quit 1
end
ac lin 3 2.40e9 2.48e9
* the channel's differential X current over the differential pin voltage, as the single-balanced
* mixer's Gm is its X current over its pin voltage
let pin = v(rf_p) - v(rf_n)
let gm_channel = (vsense_ip#branch - vsense_in#branch)/pin
let gm_channel_ms = 1000*mag(gm_channel)
let zin_side = 25*(1 + 2*pin - 1)/(1 - (2*pin - 1))
let zin_side_real = real(zin_side)
let zin_side_imag = imag(zin_side)
meas ac gm_channel_240_ms find gm_channel_ms at=2.40e9
meas ac gm_channel_244_ms find gm_channel_ms at=2.44e9
meas ac zin_side_real_ohm find zin_side_real at=2.44e9
meas ac zin_side_imag_ohm find zin_side_imag at=2.44e9
meas ac zin_side_imag_240_ohm find zin_side_imag at=2.40e9
meas ac zin_side_imag_248_ohm find zin_side_imag at=2.48e9
.endc
.end
