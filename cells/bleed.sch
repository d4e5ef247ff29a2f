v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=x}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=80u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1.8 mA, 80 fingers of the vbp diode's 1 um, L 0.5 um keeps the copy within 5% over Vsd} 30 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=C2 model=cparasitic C=53f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=vdd}
T {wire loads, from the merged extraction of the core} 210 50 0 0 0.2 0.2 {}
T {C1 10 fF of x's 294 fF, the rest on the switch leaf} 210 70 0 0 0.2 0.2 {}
T {C2 vbp 53 fF, the core's part with the switches' replica} 210 90 0 0 0.2 0.2 {}
