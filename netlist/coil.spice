* Lumped coil, Q = 8 at 2.44 GHz. The kit has no inductor model.
.subckt coil a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*2.44e9*l/8}
.ends coil
