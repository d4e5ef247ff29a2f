v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=vdd_load}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 -270 0 0 {name=p4 lab=lo_p}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=lo_n}
C {iopin.sym} -400 -210 0 0 {name=p6 lab=x_p}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=x_n}
C {iopin.sym} -400 -150 0 0 {name=p8 lab=out_p}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=out_n}
C {iopin.sym} -400 -90 0 0 {name=p10 lab=vbp}
C {iopin.sym} -400 -60 0 0 {name=p11 lab=gate_p}
C {iopin.sym} -400 -30 0 0 {name=p12 lab=gate_n}
T {switches} -200 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=x_p}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=vss}
T {0.43 mA at balance, 56 um so that I/Q phase moves 0.115 degree per 1% of I_sw with 60 fF more at X (0.199 at 152 um), 28 fingers split for a cross-quad} -190 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M2 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=x_p}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=vss}
T {matched to M1} 110 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=x_n}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {matched to M1} 410 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M4 l=0.13u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=out_n}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=gate_p}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=x_n}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}
T {matched to M1} 710 50 0 0 0.2 0.2 {}
T {LO coupling} -200 150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 250 0 0 {name=C1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 220 0 0 {name=l17 lab=lo_p}
C {lab_pin.sym} -200 280 0 0 {name=l18 lab=gate_p}
T {3 pF against about 0.2 pF of gates and wiring, 1.5 pF cost 0.12 dB of gain with 76 um switches} -190 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 250 0 0 {name=C2 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 220 0 0 {name=l19 lab=lo_n}
C {lab_pin.sym} 100 280 0 0 {name=l20 lab=gate_n}
T {matched to C1} 110 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 250 0 0 {name=R1 w=0.5e-6 l=358e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 0 {name=l21 lab=vreplica}
C {lab_pin.sym} 300 280 0 0 {name=l22 lab=gate_p}
T {5 kohm, puts the corner with C1 near the 10 MHz IF edge} 310 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 250 0 0 {name=R2 w=0.5e-6 l=358e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 220 0 0 {name=l23 lab=vreplica}
C {lab_pin.sym} 500 280 0 0 {name=l24 lab=gate_n}
T {matched to R1} 510 300 0 0 0.2 0.2 {}
T {replica bias} 700 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=M5 l=0.5u w=7.2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 250 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 720 280 0 1 {name=l27 lab=vreplica}
C {lab_pin.sym} 720 250 0 1 {name=l28 lab=vdd}
T {about 135 uA from vbp, charges C1 and C2 before 200 ns at ss, 85 C} 730 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 450 0 0 {name=M6 l=0.13u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l29 lab=vreplica}
C {lab_pin.sym} 680 450 0 0 {name=l30 lab=vreplica}
C {lab_pin.sym} 720 480 0 1 {name=l31 lab=xcopy}
C {lab_pin.sym} 720 450 0 1 {name=l32 lab=vss}
T {scaled switch, 0.8 of M1's density at balance as before} 730 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 650 0 0 {name=M7 l=1u w=108u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 620 0 1 {name=l33 lab=xcopy}
C {lab_pin.sym} 680 650 0 0 {name=l34 lab=xcopy}
C {lab_pin.sym} 720 680 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 650 0 1 {name=l36 lab=vss}
T {long-channel diode sets X near 0.35 V} 730 700 0 0 0.2 0.2 {}
T {loads and first IF pole} -200 450 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} -200 550 0 0 {name=R3 w=2e-6 l=126e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 520 0 0 {name=l37 lab=vdd_load}
C {lab_pin.sym} -200 580 0 0 {name=l38 lab=out_p}
T {Rd 440 ohm at 0.87 mA, the single-balanced load drop} -190 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 550 0 0 {name=R4 w=2e-6 l=126e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 520 0 0 {name=l39 lab=vdd_load}
C {lab_pin.sym} 100 580 0 0 {name=l40 lab=out_n}
T {matched to R3} 110 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 550 0 0 {name=C3 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 520 0 0 {name=l41 lab=out_p}
C {lab_pin.sym} 300 580 0 0 {name=l42 lab=out_n}
T {0.1 pF across the outputs, the switch drains add the rest of the first pole} 310 600 0 0 0.2 0.2 {}
T {wire loads} -200 750 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -200 850 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -200 820 0 0 {name=l43 lab=x_p}
C {lab_pin.sym} -200 880 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 850 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 820 0 0 {name=l45 lab=x_n}
C {lab_pin.sym} -100 880 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 850 0 0 {name=C6 model=cparasitic C=43f spiceprefix=X}
C {lab_pin.sym} 0 820 0 0 {name=l47 lab=out_p}
C {lab_pin.sym} 0 880 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 850 0 0 {name=C7 model=cparasitic C=43f spiceprefix=X}
C {lab_pin.sym} 100 820 0 0 {name=l49 lab=out_n}
C {lab_pin.sym} 100 880 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 850 0 0 {name=C8 model=cparasitic C=75f spiceprefix=X}
C {lab_pin.sym} 200 820 0 0 {name=l51 lab=gate_p}
C {lab_pin.sym} 200 880 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 850 0 0 {name=C9 model=cparasitic C=75f spiceprefix=X}
C {lab_pin.sym} 300 820 0 0 {name=l53 lab=gate_n}
C {lab_pin.sym} 300 880 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 850 0 0 {name=C10 model=cparasitic C=56f spiceprefix=X}
C {lab_pin.sym} 400 820 0 0 {name=l55 lab=xcopy}
C {lab_pin.sym} 400 880 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 850 0 0 {name=C11 model=cparasitic C=42f spiceprefix=X}
C {lab_pin.sym} 500 820 0 0 {name=l57 lab=vreplica}
C {lab_pin.sym} 500 880 0 0 {name=l58 lab=vss}
T {from the merged extraction of the drawn iq_core} -200 780 0 0 0.2 0.2 {}
T {x 20 of its 41 fF, out 43 fF, gate 75 fF, xcopy 56 fF, vreplica 42.5 fF} -200 930 0 0 0.2 0.2 {}
