* Greenband Downmixer
* The blocks under the IP come from signoff for the cells that a configuration lists, and from
* the decks' includes of their extractions for the others.
.include coil.spice
.include ip.spice

* The bleed source's supply is a pin of mixer, so that the quiescent bench can feed it through a
* sense source of its own and read I_bleed on the extracted blocks too.
.subckt mixer vdd vss vdd_bleed rf lo_p lo_n if_p if_n trim0 trim1
xip vdd vss vdd_bleed rf rfb gate src lo_p lo_n if_p if_n trim0 trim1 ip

* input match, Lg also cancels the DC block
xlg rfb gate coil l=5.64n
xls src vss coil l=1.16n
.ends mixer

.subckt downmixer vdd vss rf lo_p lo_n if_p if_n trim0 trim1
xmixer vdd vss vdd rf lo_p lo_n if_p if_n trim0 trim1 mixer
.ends downmixer
