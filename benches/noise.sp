Greenband Downmixer noise figure estimate, switches frozen
.include netlist/downmixer.spice
* the drawn blocks that a configuration does not list, as extracted
.include build/extracted/bias_merged.spice
.include build/extracted/core_merged.spice
.include build/extracted/buffer_merged.spice

vsupply vdd 0 {vdd}

vrf emf 0 dc 0 ac 1
rrf emf rf 50
rlop lo_p 0 50
rlon lo_n 0 50

xdut vdd 0 rf lo_p lo_n if_p if_n 0 0 downmixer

* Freeze the pair at the LO peak by forcing its gates through the internal nets, which the
* flattened netlist names xdut.xmixer.xip.gate_p and xdut.xmixer.xip.gate_n.
vfreeze_p xdut.xmixer.xip.gate_p 0 {vdd}
vfreeze_n xdut.xmixer.xip.gate_n 0 0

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
  echo "Error: the operating point draws $&idd_ma mA, so the bias reference is dead and no noise figure is given"
  quit 1
end

* Output at the pair's drains, ahead of the IF poles, so that the RF-side sources are weighed
* against the signal at the same node. The buffer's own noise is left out of this estimate.
noise v(xdut.xmixer.xip.out_p, xdut.xmixer.xip.out_n) vrf lin 3 2.39e9 2.41e9
setplot noise1
let noise_factor_frozen = inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_frozen_db = 10*log10(noise_factor_frozen[1])
print nf_frozen_db
* Commutation keeps the output noise power but converts the signal with 2/pi of the frozen
* gain, and a DSB measurement collects both sidebands, so the excess factor grows by pi^2/8.
let nf_dsb = 10*log10(1 + (noise_factor_frozen - 1)*pi^2/8)
let nf_dsb_db = nf_dsb[1]
echo "estimate from .noise with the switches frozen, buffer noise left out"
print nf_dsb_db
.endc
.end
