v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist downmixer"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 17.5 -102.5 22.5 -97.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rf dir=in sim_pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=lo_p dir=in sim_pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=lo_n dir=in sim_pinnumber=5}
B 5 97.5 -2.5 102.5 2.5 {name=if_p dir=out sim_pinnumber=6}
B 5 97.5 17.5 102.5 22.5 {name=if_n dir=out sim_pinnumber=7}
B 5 -22.5 97.5 -17.5 102.5 {name=trim0 dir=in sim_pinnumber=8}
B 5 17.5 97.5 22.5 102.5 {name=trim1 dir=in sim_pinnumber=9}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
T {vdd} -20 -76 0 0 0.2 0.2 {layer=7 hcenter=true}
T {vss} 20 -76 0 0 0.2 0.2 {layer=7 hcenter=true}
T {rf} -75 -46 0 0 0.2 0.2 {layer=7}
T {lo_p} -75 14 0 0 0.2 0.2 {layer=7}
T {lo_n} -75 34 0 0 0.2 0.2 {layer=7}
T {if_p} 75 -6 0 1 0.2 0.2 {layer=7}
T {if_n} 75 14 0 1 0.2 0.2 {layer=7}
T {trim0} -20 64 0 0 0.2 0.2 {layer=7 hcenter=true}
T {trim1} 20 64 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {coils included} 0 15 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -105 0 0 0.2 0.2 {}
