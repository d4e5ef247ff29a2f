* Greenband Downmixer I/Q pair
* The coil is the single-balanced mixer's lumped model, the one leaf of that netlist reused here.
.include coil.spice
.include iq_core.spice

* The six supply pins of the core and the source coils' ground ends stay separate at this level,
* so that the quiescent bench can feed each through a sense source of its own.
.subckt iq_mixer vdd vss vdd_bleed_ip vdd_bleed_in vdd_bleed_qp vdd_bleed_qn vdd_load_i vdd_load_q
+ src_return_p src_return_n rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n trim0 trim1
xbias vdd vss trim0 trim1 vgm vbp vbn bias
xcore vdd vss vdd_bleed_ip vdd_bleed_in vdd_bleed_qp vdd_bleed_qn vdd_load_i vdd_load_q
+ rf_p rf_n rfb_p rfb_n gate_p gate_n src_p src_n lo_i_p lo_i_n lo_q_p lo_q_n
+ out_i_p out_i_n out_q_p out_q_n vgm vbp x_ip x_in x_qp x_qn gate_i_p gate_i_n gate_q_p gate_q_n iq_core
xbuffer_i vdd vss out_i_p out_i_n if_i_p if_i_n vbn buffer
xbuffer_q vdd vss out_q_p out_q_n if_q_p if_q_n vbn buffer

* input match a side, 25 ohm from half the differential source
xlg_p rfb_p gate_p coil l=6.18n
xlg_n rfb_n gate_n coil l=6.18n
xls_p src_p src_return_p coil l=0.45n
xls_n src_n src_return_n coil l=0.45n
.ends iq_mixer

.subckt iq_downmixer vdd vss rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n trim0 trim1
xmixer vdd vss vdd vdd vdd vdd vdd vdd vss vss rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n
+ trim0 trim1 iq_mixer
.ends iq_downmixer
