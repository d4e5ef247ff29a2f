v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=in_p}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=in_n}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=if_p}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=if_n}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vbn}
T {Positive side} -200 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} -200 0 0 0 {name=R2P w=0.5e-6 l=75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=gate_p}
T {R2 1.2 kohm as drawn, low so the follower gate's 0.2 pF is the second pole, high enough to peak the follower into C3} -190 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1P l=0.5u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=if_p}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {L 0.5 um for low Vth, 120 um sets the output near 0.38 V} 410 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2P l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=if_p}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=vss}
T {0.4 mA, 10x the vbn diode with its 2 um fingers} 710 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C3P model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=if_p}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=vss}
T {C3 1.2 pF, R2 makes the follower's output inductive, so C3 peaks it near the band edge and deepens the LO's roll-off} 1010 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=in_p}
C {lab_pin.sym} 1300 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l17 lab=gate_p}
C {lab_pin.sym} 1400 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CW3 model=cparasitic C=52f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=if_p}
C {lab_pin.sym} 1500 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW7 model=cparasitic C=31f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 1600 30 0 0 {name=l42 lab=vss}
T {wire loads, from the merged extraction of the buffer} 1310 50 0 0 0.2 0.2 {}
T {CW3 if_p 52 fF, CW7 vbn 31 fF, in_p and gate_p estimates under 20 fF} 1310 70 0 0 0.2 0.2 {}
T {Negative side} -200 290 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} -200 400 0 0 {name=R2N w=0.5e-6 l=75e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 370 0 0 {name=l21 lab=in_n}
C {lab_pin.sym} -200 430 0 0 {name=l22 lab=gate_n}
T {matched to R2P} -190 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M1N l=0.5u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=gate_n}
C {lab_pin.sym} 420 430 0 1 {name=l27 lab=if_n}
C {lab_pin.sym} 420 400 0 1 {name=l28 lab=vss}
T {matched to M1P} 410 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M2N l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l29 lab=if_n}
C {lab_pin.sym} 680 400 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 720 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=l32 lab=vss}
T {matched to M2P} 710 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=C3N model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l33 lab=if_n}
C {lab_pin.sym} 1000 430 0 0 {name=l34 lab=vss}
T {matched to C3P} 1010 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l35 lab=in_n}
C {lab_pin.sym} 1300 430 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l37 lab=gate_n}
C {lab_pin.sym} 1400 430 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=CW6 model=cparasitic C=52f spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l39 lab=if_n}
C {lab_pin.sym} 1500 430 0 0 {name=l40 lab=vss}
T {wire loads, CW6 if_n 52 fF} 1310 450 0 0 0.2 0.2 {}
