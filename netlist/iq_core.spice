* Core of the I/Q pair, drawn later: the shared transconductor, four bleed sources and two quads.
* Each bleed and each quad's loads have a supply pin of their own, so that the quiescent bench
* reads I_bleed and I_sw per X node on any netlist. The x and quad gate pins are there for block
* runs, and are left open above.
.subckt iq_core vdd vss vdd_bleed_ip vdd_bleed_in vdd_bleed_qp vdd_bleed_qn vdd_load_i vdd_load_q
+ rf_p rf_n rfb_p rfb_n gate_p gate_n src_p src_n lo_i_p lo_i_n lo_q_p lo_q_n
+ out_i_p out_i_n out_q_p out_q_n vgm vbp x_ip x_in x_qp x_qn gate_i_p gate_i_n gate_q_p gate_q_n
xgm rf_p rf_n rfb_p rfb_n gate_p gate_n src_p src_n x_ip x_in x_qp x_qn vgm vss gm_iq
xbleed_ip vdd_bleed_ip x_ip vbp bleed_iq
xbleed_in vdd_bleed_in x_in vbp bleed_iq
xbleed_qp vdd_bleed_qp x_qp vbp bleed_iq
xbleed_qn vdd_bleed_qn x_qn vbp bleed_iq
xquad_i vdd vdd_load_i vss lo_i_p lo_i_n x_ip x_in out_i_p out_i_n vbp gate_i_p gate_i_n quad
xquad_q vdd vdd_load_q vss lo_q_p lo_q_n x_qp x_qn out_q_p out_q_n vbp gate_q_p gate_q_n quad
.ends iq_core
