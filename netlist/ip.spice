* Greenband Downmixer IP: the three drawn blocks wired, with the coil terminals as pins.
* vdd_bleed stays a pin of its own so that the bleed current can be read on every netlist.
.subckt ip vdd vss vdd_bleed rf rfb gate src lo_p lo_n if_p if_n trim0 trim1
xbias vdd vss trim0 trim1 vgm vbp vbn bias
xcore vdd vss vdd_bleed rf rfb gate src lo_p lo_n out_p out_n vgm vbp x gate_p gate_n core
xbuffer vdd vss out_p out_n if_p if_n vbn buffer
.ends ip
