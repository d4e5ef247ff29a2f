v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=rf}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=rfb}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=gate}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=src}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=x}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=vgm}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1 model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=rf}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=rfb}
T {6 pF DC block, 11 ohm at 2.44 GHz, cancelled by Lg} -190 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=143e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=vgm}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=rfb}
T {2 kohm gate feed, 2.5% of the 50 ohm match} 10 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=src}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {3.5 mA near gm/Id 6, about 20 mS, 2 um fingers for low gate resistance} 210 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=src}
T {0.65 pF, Cgs,tot 0.73 pF sets w_T and with it Gm} 410 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=x}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 700 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C5 model=cparasitic C=72f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=rfb}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l17 lab=src}
C {lab_pin.sym} 900 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C7 model=cparasitic C=29f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 lab=rf}
C {lab_pin.sym} 1000 30 0 0 {name=l20 lab=vss}
T {wire loads, from the merged extraction of the core} 610 50 0 0 0.2 0.2 {}
T {C3 15 fF of x's 294 fF, the rest on the switch leaf} 610 70 0 0 0.2 0.2 {}
T {C4 estimate, gate has 12 fF} 610 90 0 0 0.2 0.2 {}
T {C5 rfb 72 fF, C6 src 30 fF, C7 rf 29 fF} 610 110 0 0 0.2 0.2 {}
