* Greenband Downmixer with a lead between each coil and its pin, for the coil-lead budget.
* lead scales one unit lead of 0.2 nH and 40 fF, and at 0 the circuit is the product's downmixer.
* With absorbed at 1 the coils are made smaller by their leads' inductance.
.include netlist/coil.spice
.include netlist/ip.spice

* A lead's series inductance, with its capacitance to vss split between its ends
.subckt coil_lead a b vss l=0 c=0
l1 a b {l}
c1 a vss {c/2}
c2 b vss {c/2}
.ends coil_lead

.subckt downmixer_leads vdd vss rf lo_p lo_n if_p if_n trim0 trim1 lead=0 absorbed=0
.param l_lead={lead*0.2n} c_lead={lead*40f}
xip vdd vss vdd rf rfb gate src lo_p lo_n if_p if_n trim0 trim1 ip
xlead_rfb rfb lg_in vss coil_lead l={l_lead} c={c_lead}
xlg lg_in lg_out coil l={5.64n - absorbed*2*l_lead}
xlead_gate lg_out gate vss coil_lead l={l_lead} c={c_lead}
xlead_src src ls_in vss coil_lead l={l_lead} c={c_lead}
xls ls_in vss coil l={1.16n - absorbed*l_lead}
.ends downmixer_leads
