* Greenband Downmixer
.include coil.spice
.include core.spice

* The bleed source's supply is a pin of mixer, so that the quiescent bench can feed it through a
* sense source of its own and read I_bleed on the extracted core too.
.subckt mixer vdd vss vdd_bleed rf lo_p lo_n if_p if_n trim0 trim1
xbias vdd vss trim0 trim1 vgm vbp vbn bias
xcore vdd vss vdd_bleed rf rfb gate src lo_p lo_n out_p out_n vgm vbp x gate_p gate_n core

* input match, Lg also cancels the DC block
xlg rfb gate coil l=5.64n
xls src vss coil l=1.16n

xbuffer vdd vss out_p out_n if_p if_n vbn buffer
.ends mixer

.subckt downmixer vdd vss rf lo_p lo_n if_p if_n trim0 trim1
xmixer vdd vss vdd rf lo_p lo_n if_p if_n trim0 trim1 mixer
.ends downmixer
