v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=lo_p}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=x}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=out_p}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=out_n}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vbp}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=gate_p}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=gate_n}
T {pair} -200 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1 l=0.13u w=300u ng=150 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=x}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=vss}
T {0.85 mA each at balance, 300 um for low overdrive so a weaker LO still switches it} -190 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M2 l=0.13u w=300u ng=150 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=x}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=vss}
T {matched to M1} 110 50 0 0 0.2 0.2 {}
T {LO coupling} -200 150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 250 0 0 {name=C1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 220 0 0 {name=l9 lab=lo_p}
C {lab_pin.sym} -200 280 0 0 {name=l10 lab=gate_p}
T {3 pF, scaled with the pair so the gates keep the LO swing} -190 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 250 0 0 {name=C2 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 220 0 0 {name=l11 lab=lo_n}
C {lab_pin.sym} 100 280 0 0 {name=l12 lab=gate_n}
T {matched to C1} 110 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 250 0 0 {name=R1 w=0.5e-6 l=358e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 0 {name=l13 lab=vreplica}
C {lab_pin.sym} 300 280 0 0 {name=l14 lab=gate_p}
T {5 kohm, puts the corner with C1 near the 10 MHz IF edge} 310 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 250 0 0 {name=R2 w=0.5e-6 l=358e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 220 0 0 {name=l15 lab=vreplica}
C {lab_pin.sym} 500 280 0 0 {name=l16 lab=gate_n}
T {matched to R1} 510 300 0 0 0.2 0.2 {}
T {replica bias} 700 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M3 l=0.5u w=7.2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 720 30 0 1 {name=l19 lab=vreplica}
C {lab_pin.sym} 720 0 0 1 {name=l20 lab=vdd}
T {about 135 uA from vbp, charges C1 and C2 before 200 ns at ss, 85 C} 730 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M4 l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l21 lab=vreplica}
C {lab_pin.sym} 680 200 0 0 {name=l22 lab=vreplica}
C {lab_pin.sym} 720 230 0 1 {name=l23 lab=xcopy}
C {lab_pin.sym} 720 200 0 1 {name=l24 lab=vss}
T {scaled switch, same density as M1 at balance} 730 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M5 l=1u w=108u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l25 lab=xcopy}
C {lab_pin.sym} 680 400 0 0 {name=l26 lab=xcopy}
C {lab_pin.sym} 720 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=l28 lab=vss}
T {long-channel diode sets X near 0.35 V} 730 450 0 0 0.2 0.2 {}
T {loads and first IF pole} -200 450 0 0 0.3 0.3 {}
T {no pole MIM, the drains' wiring, switches and follower gates set the first pole with Rd} -200 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -200 550 0 0 {name=R3 w=2e-6 l=126e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 520 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -200 580 0 0 {name=l30 lab=out_p}
T {Rd 440 ohm, leaves the drains room for the IF swing at 1.08 V} -190 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 550 0 0 {name=R4 w=2e-6 l=126e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 520 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 100 580 0 0 {name=l32 lab=out_n}
T {matched to R3} 110 600 0 0 0.2 0.2 {}
T {wire loads} 700 550 0 0 0.3 0.3 {}
T {from the merged extraction of the core and the IP's block-wiring report} 700 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 650 0 0 {name=C4 model=cparasitic C=269f spiceprefix=X}
C {lab_pin.sym} 700 620 0 0 {name=l35 lab=x}
C {lab_pin.sym} 700 680 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 650 0 0 {name=C5 model=cparasitic C=176f spiceprefix=X}
C {lab_pin.sym} 800 620 0 0 {name=l37 lab=out_p}
C {lab_pin.sym} 800 680 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 650 0 0 {name=C6 model=cparasitic C=177f spiceprefix=X}
C {lab_pin.sym} 900 620 0 0 {name=l39 lab=out_n}
C {lab_pin.sym} 900 680 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 650 0 0 {name=C7 model=cparasitic C=98f spiceprefix=X}
C {lab_pin.sym} 1000 620 0 0 {name=l41 lab=gate_p}
C {lab_pin.sym} 1000 680 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 650 0 0 {name=C8 model=cparasitic C=98f spiceprefix=X}
C {lab_pin.sym} 1100 620 0 0 {name=l43 lab=gate_n}
C {lab_pin.sym} 1100 680 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 650 0 0 {name=C9 model=cparasitic C=102f spiceprefix=X}
C {lab_pin.sym} 1200 620 0 0 {name=l45 lab=vreplica}
C {lab_pin.sym} 1200 680 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 650 0 0 {name=C10 model=cparasitic C=97f spiceprefix=X}
C {lab_pin.sym} 1300 620 0 0 {name=l47 lab=xcopy}
C {lab_pin.sym} 1300 680 0 0 {name=l48 lab=vss}
T {C4 x 294 fF, less the 25 fF on the gm and bleed leaves} 700 720 0 0 0.2 0.2 {}
T {C5 and C6 out_p and out_n 167 and 166 fF in the core, 10 and 11 fF added by the IP} 700 740 0 0 0.2 0.2 {}
T {C7 and C8 gate_p and gate_n 98 fF} 700 760 0 0 0.2 0.2 {}
T {C9 vreplica 102 fF, C10 xcopy 97 fF} 700 780 0 0 0.2 0.2 {}
