v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=rf_p}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=rf_n}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=rfb_p}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=rfb_n}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=gate_p}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=gate_n}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=src_p}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=src_n}
C {iopin.sym} -400 -260 0 0 {name=p9 lab=x_ip}
C {iopin.sym} -400 -230 0 0 {name=p10 lab=x_in}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=x_qp}
C {iopin.sym} -400 -170 0 0 {name=p12 lab=x_qn}
C {iopin.sym} -400 -140 0 0 {name=p13 lab=vgm}
C {iopin.sym} -400 -110 0 0 {name=p14 lab=vss}
T {positive side} -200 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1 model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=rf_p}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=rfb_p}
T {6 pF DC block, 11 ohm at 2.44 GHz, cancelled by Lg} -190 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=143e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=vgm}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=rfb_p}
T {2 kohm gate feed, about 1.3% loss at the 25 ohm side} 10 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=x_ip}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=src_p}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {I half, 12 of the vgm replica's 2 um fingers, 1.76 mA at tt} 210 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=x_qp}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=gate_p}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=src_p}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vss}
T {Q half, matched to M1, so the gm ratio is the width ratio} 510 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=gate_p}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=src_p}
T {0.65 pF, Cgs,tot of the side sets w_T and with it Gm} 810 50 0 0 0.2 0.2 {}
T {negative side} -200 210 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 300 0 0 {name=C2 model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 270 0 0 {name=l15 lab=rf_n}
C {lab_pin.sym} -200 330 0 0 {name=l16 lab=rfb_n}
T {matched to C1} -190 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=R2 w=0.5e-6 l=143e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=vgm}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=rfb_n}
T {matched to R1} 10 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M3 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l19 lab=x_in}
C {lab_pin.sym} 180 300 0 0 {name=l20 lab=gate_n}
C {lab_pin.sym} 220 330 0 1 {name=l21 lab=src_n}
C {lab_pin.sym} 220 300 0 1 {name=l22 lab=vss}
T {matched to M1} 210 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M4 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l23 lab=x_qn}
C {lab_pin.sym} 480 300 0 0 {name=l24 lab=gate_n}
C {lab_pin.sym} 520 330 0 1 {name=l25 lab=src_n}
C {lab_pin.sym} 520 300 0 1 {name=l26 lab=vss}
T {matched to M1} 510 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C4 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l27 lab=gate_n}
C {lab_pin.sym} 800 330 0 0 {name=l28 lab=src_n}
T {matched to C3} 810 350 0 0 0.2 0.2 {}
T {wire loads} 1100 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C5 model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l29 lab=x_ip}
C {lab_pin.sym} 1100 30 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C6 model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l31 lab=x_qp}
C {lab_pin.sym} 1200 30 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C7 model=cparasitic C=27f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 lab=gate_p}
C {lab_pin.sym} 1300 30 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C8 model=cparasitic C=59f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l35 lab=rfb_p}
C {lab_pin.sym} 1400 30 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=C9 model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l37 lab=x_in}
C {lab_pin.sym} 1100 330 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=C10 model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l39 lab=x_qn}
C {lab_pin.sym} 1200 330 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 300 0 0 {name=C11 model=cparasitic C=27f spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l41 lab=gate_n}
C {lab_pin.sym} 1300 330 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=C12 model=cparasitic C=59f spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l43 lab=rfb_n}
C {lab_pin.sym} 1400 330 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C13 model=cparasitic C=36f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l45 lab=src_p}
C {lab_pin.sym} 1500 30 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C14 model=cparasitic C=27f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l47 lab=rf_p}
C {lab_pin.sym} 1600 30 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=C15 model=cparasitic C=36f spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l49 lab=src_n}
C {lab_pin.sym} 1500 330 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=C16 model=cparasitic C=27f spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l51 lab=rf_n}
C {lab_pin.sym} 1600 330 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=C17 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l53 lab=vgm}
C {lab_pin.sym} 1700 30 0 0 {name=l54 lab=vss}
T {from the merged extraction of the drawn iq_core} 1100 -60 0 0 0.2 0.2 {}
T {x 41 fF a node, of which the quad and bleed leaves carry 25 fF} 1100 400 0 0 0.2 0.2 {}
T {gate 27 fF, rfb 59 fF, src 36 fF, rf 27.5 fF, vgm 24 fF} 1100 420 0 0 0.2 0.2 {}
