v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist ip"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -40 -120 -40 -100 {}
L 4 0 -120 0 -100 {}
L 4 40 -120 40 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 -122.5 2.5 -117.5 {name=vss dir=inout sim_pinnumber=2}
B 5 37.5 -122.5 42.5 -117.5 {name=vdd_bleed dir=inout sim_pinnumber=3}
B 5 -122.5 -62.5 -117.5 -57.5 {name=rf dir=in sim_pinnumber=4}
B 5 -122.5 -42.5 -117.5 -37.5 {name=rfb dir=inout sim_pinnumber=5}
B 5 -122.5 -22.5 -117.5 -17.5 {name=gate dir=inout sim_pinnumber=6}
B 5 -122.5 -2.5 -117.5 2.5 {name=src dir=inout sim_pinnumber=7}
B 5 -122.5 37.5 -117.5 42.5 {name=lo_p dir=in sim_pinnumber=8}
B 5 -122.5 57.5 -117.5 62.5 {name=lo_n dir=in sim_pinnumber=9}
B 5 117.5 -2.5 122.5 2.5 {name=if_p dir=out sim_pinnumber=10}
B 5 117.5 17.5 122.5 22.5 {name=if_n dir=out sim_pinnumber=11}
B 5 -22.5 117.5 -17.5 122.5 {name=trim0 dir=in sim_pinnumber=12}
B 5 17.5 117.5 22.5 122.5 {name=trim1 dir=in sim_pinnumber=13}
P 4 5 -100 -100 100 -100 100 100 -100 100 -100 -100 {}
T {vdd} -40 -96 0 0 0.2 0.2 {layer=7 hcenter=true}
T {vss} 0 -96 0 0 0.2 0.2 {layer=7 hcenter=true}
T {vdd_bleed} 40 -96 0 0 0.2 0.2 {layer=7 hcenter=true}
T {rf} -95 -66 0 0 0.2 0.2 {layer=7}
T {rfb} -95 -46 0 0 0.2 0.2 {layer=7}
T {gate} -95 -26 0 0 0.2 0.2 {layer=7}
T {src} -95 -6 0 0 0.2 0.2 {layer=7}
T {lo_p} -95 34 0 0 0.2 0.2 {layer=7}
T {lo_n} -95 54 0 0 0.2 0.2 {layer=7}
T {if_p} 95 -6 0 1 0.2 0.2 {layer=7}
T {if_n} 95 14 0 1 0.2 0.2 {layer=7}
T {trim0} -20 84 0 0 0.2 0.2 {layer=7 hcenter=true}
T {trim1} 20 84 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {coils outside} 0 15 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -125 0 0 0.2 0.2 {}
