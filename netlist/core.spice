* Drawn core: transconductor, bleed source and switching pair.
* x, gate_p and gate_n are pins so that block runs reach them before and after extraction, and
* vdd_bleed is the bleed source's own supply so that its current can be read on any netlist.
.subckt core vdd vss vdd_bleed rf rfb gate src lo_p lo_n out_p out_n vgm vbp x gate_p gate_n
xgm rf rfb gate src x vgm vss gm
xbleed vdd_bleed x vbp bleed
xswitch vdd vss lo_p lo_n x out_p out_n vbp gate_p gate_n switch
.ends core
