v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=trim0}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=trim1}
C {iopin.sym} -500 -180 0 0 {name=p5 lab=vgm}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=vbp}
C {iopin.sym} -500 -120 0 0 {name=p7 lab=vbn}
T {beta multiplier} -200 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=2u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ngate}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ngate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {unit at the transconductor l, gm of M1 follows 1/R, four fingers for matching} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2 w=16u l=0.13u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=pgate}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ngate}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=resistor}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {eight units, K = 8, 0.15 V across R} 640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M3 w=16u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l9 lab=ngate}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 1420 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vdd}
T {86 uA at 5.4 uA/um, low Vsg leaves M2 headroom at 1.08 V} 1340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M4 w=16u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=vdd}
T {equal to M3} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2800 0 0 0 {name=R1 w=0.5e-6 l=22.91e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l103 lab=resistor}
C {lab_pin.sym} 2800 30 0 0 {name=l104 lab=reference1}
C {sg13g2_pr/rsil.sym} 2880 0 0 0 {name=R1B w=0.5e-6 l=22.91e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 -30 0 0 {name=l105 lab=reference1}
C {lab_pin.sym} 2880 30 0 0 {name=l106 lab=reference2}
C {sg13g2_pr/rsil.sym} 2960 0 0 0 {name=R1C w=0.5e-6 l=22.91e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2960 -30 0 0 {name=l107 lab=reference2}
C {lab_pin.sym} 2960 30 0 0 {name=l108 lab=reference3}
C {sg13g2_pr/rsil.sym} 3040 0 0 0 {name=R1D w=0.5e-6 l=22.91e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 -30 0 0 {name=l109 lab=reference3}
C {lab_pin.sym} 3040 30 0 0 {name=l110 lab=reference4}
C {sg13g2_pr/rsil.sym} 3120 0 0 0 {name=R1E w=0.5e-6 l=22.91e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 -30 0 0 {name=l111 lab=reference4}
C {lab_pin.sym} 3120 30 0 0 {name=l112 lab=segment1}
T {five segments as drawn, 1.63 kOhm with their heads; with R2 and R3 3.4 mA in the transconductor at tt} 2740 60 0 0 0.2 0.2 {}
T {trim} -200 290 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 400 0 0 {name=R2 w=2e-6 l=29.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l19 lab=segment1}
C {lab_pin.sym} 0 430 0 0 {name=l20 lab=segment0}
T {108 ohm, trim1 step +6%} -60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 700 400 0 0 {name=R3 w=2e-6 l=14.2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l21 lab=segment0}
C {lab_pin.sym} 700 430 0 0 {name=l22 lab=vss}
T {54 ohm, trim0 step +3%} 640 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M5 w=32u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l23 lab=segment1}
C {lab_pin.sym} 1380 400 0 0 {name=l24 lab=trim1}
C {lab_pin.sym} 1420 430 0 1 {name=l25 lab=segment0}
C {lab_pin.sym} 1420 400 0 1 {name=l26 lab=vss}
T {about 24 ohm on, a fifth of R2} 1340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=M6 w=64u l=0.13u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l27 lab=segment0}
C {lab_pin.sym} 2080 400 0 0 {name=l28 lab=trim0}
C {lab_pin.sym} 2120 430 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l30 lab=vss}
T {about 12 ohm on, a fifth of R3} 2040 460 0 0 0.2 0.2 {}
T {start-up} -200 690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M7 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l31 lab=pgate}
C {lab_pin.sym} -20 800 0 0 {name=l32 lab=start}
C {lab_pin.sym} 20 830 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l34 lab=vss}
T {start-up device, tens of uA while start is high, long for low leakage} -60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=M8 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l35 lab=start}
C {lab_pin.sym} 680 800 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 720 770 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 720 800 0 1 {name=l38 lab=vdd}
T {weak pull-up, 0.6 uA} 640 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l39 lab=start}
C {lab_pin.sym} 1380 800 0 0 {name=l40 lab=ngate}
C {lab_pin.sym} 1420 830 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l42 lab=vss}
T {short channel, trips only near the live ngate level} 1340 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 800 0 0 {name=C7 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 770 0 0 {name=l47 lab=start}
C {lab_pin.sym} 2800 830 0 0 {name=l48 lab=vdd}
T {54 fF, start follows a fast supply ramp} 2740 860 0 0 0.2 0.2 {}
T {mirror outputs} -200 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M11 w=7.9u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} -20 1200 0 0 {name=l50 lab=pgate}
C {lab_pin.sym} 20 1170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l52 lab=vdd}
T {40 uA into the vbn diode} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=M12 w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 680 1200 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 720 1230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 720 1200 0 1 {name=l56 lab=vss}
T {vbn diode, 10 uA/um at l = 1u for the buffer tails} 640 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=M13 w=7u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} 1380 1200 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1420 1230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 1200 0 1 {name=l60 lab=vss}
T {67.5 uA, widened for its lower Vds} 1340 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=M14 w=3u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l61 lab=vbp}
C {lab_pin.sym} 2080 1200 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 2120 1170 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2120 1200 0 1 {name=l64 lab=vdd}
T {vbp diode, 22.5 uA/um in three 1 um fingers for the bleed} 2040 1260 0 0 0.2 0.2 {}
T {gm replica} -200 1490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M15 w=54.4u l=1u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l65 lab=vgm}
C {lab_pin.sym} -20 1600 0 0 {name=l66 lab=pgate}
C {lab_pin.sym} 20 1570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l68 lab=vdd}
T {272 uA, twice a 25th of the transconductor} -60 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=M16 w=100u l=0.13u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l69 lab=vgm}
C {lab_pin.sym} 680 1600 0 0 {name=l70 lab=swgate}
C {lab_pin.sym} 720 1630 0 1 {name=l71 lab=xcopy}
C {lab_pin.sym} 720 1600 0 1 {name=l72 lab=vss}
T {cascode at the switch density, holds xcopy at X} 640 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=M17 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l73 lab=xcopy}
C {lab_pin.sym} 1380 1600 0 0 {name=l74 lab=vgm}
C {lab_pin.sym} 1420 1630 0 1 {name=l75 lab=degen}
C {lab_pin.sym} 1420 1600 0 1 {name=l76 lab=vss}
T {two 25ths of the transconductor, for matching} 1340 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 1600 0 0 {name=R4 w=2e-6 l=6.7e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1570 0 0 {name=l77 lab=degen}
C {lab_pin.sym} 2100 1630 0 0 {name=l78 lab=vss}
T {27.8 ohm, 12.5 times the source coil} 2040 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1600 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1570 0 0 {name=l79 lab=vgm}
C {lab_pin.sym} 2800 1630 0 0 {name=l80 lab=vss}
T {1 pF, RF ground for the gate feed and loop pole} 2740 1660 0 0 0.2 0.2 {}
T {switch replica copy} -200 1890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M18 w=7.2u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l81 lab=swgate}
C {lab_pin.sym} -20 2000 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 20 1970 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l84 lab=vdd}
T {same feed as the switch cell replica} -60 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2000 0 0 {name=M19 w=60u l=0.13u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1970 0 1 {name=l85 lab=swgate}
C {lab_pin.sym} 680 2000 0 0 {name=l86 lab=swgate}
C {lab_pin.sym} 720 2030 0 1 {name=l87 lab=xdiode}
C {lab_pin.sym} 720 2000 0 1 {name=l88 lab=vss}
T {same scaled switch} 640 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=M20 w=108u l=1u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 1 {name=l89 lab=xdiode}
C {lab_pin.sym} 1380 2000 0 0 {name=l90 lab=xdiode}
C {lab_pin.sym} 1420 2030 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1420 2000 0 1 {name=l92 lab=vss}
T {same long diode, xdiode copies X} 1340 2060 0 0 0.2 0.2 {}
T {wire loads} -200 2290 0 0 0.3 0.3 {}
T {from the merged extraction of the bias and the IP's block-wiring report} -200 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=C2 model=cparasitic C=71f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l93 lab=pgate}
C {lab_pin.sym} 0 2430 0 0 {name=l94 lab=vdd}
T {71 fF extracted} -60 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 2400 0 0 {name=C3 model=cparasitic C=35f spiceprefix=X}
C {lab_pin.sym} 700 2370 0 0 {name=l95 lab=ngate}
C {lab_pin.sym} 700 2430 0 0 {name=l96 lab=vss}
T {35 fF extracted} 640 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2400 0 0 {name=C4 model=cparasitic C=38f spiceprefix=X}
C {lab_pin.sym} 1400 2370 0 0 {name=l97 lab=vbp}
C {lab_pin.sym} 1400 2430 0 0 {name=l98 lab=vdd}
T {21 fF, 17 fF added by the IP} 1340 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2400 0 0 {name=C5 model=cparasitic C=17f spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 0 {name=l99 lab=vbn}
C {lab_pin.sym} 2100 2430 0 0 {name=l100 lab=vss}
T {10 fF, 7 fF added by the IP} 2040 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 2400 0 0 {name=C6 model=cparasitic C=98f spiceprefix=X}
C {lab_pin.sym} 2800 2370 0 0 {name=l101 lab=vgm}
C {lab_pin.sym} 2800 2430 0 0 {name=l102 lab=vss}
T {90 fF, 7 fF added by the IP} 2740 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 2400 0 0 {name=C8 model=cparasitic C=57f spiceprefix=X}
C {lab_pin.sym} 3500 2370 0 0 {name=l113 lab=xdiode}
C {lab_pin.sym} 3500 2430 0 0 {name=l114 lab=vss}
T {57 fF extracted} 3440 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 2400 0 0 {name=C9 model=cparasitic C=56f spiceprefix=X}
C {lab_pin.sym} 4200 2370 0 0 {name=l115 lab=segment0}
C {lab_pin.sym} 4200 2430 0 0 {name=l116 lab=vss}
T {56 fF extracted} 4140 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4900 2400 0 0 {name=C10 model=cparasitic C=47f spiceprefix=X}
C {lab_pin.sym} 4900 2370 0 0 {name=l117 lab=xcopy}
C {lab_pin.sym} 4900 2430 0 0 {name=l118 lab=vss}
T {47 fF extracted} 4840 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5600 2400 0 0 {name=C11 model=cparasitic C=43f spiceprefix=X}
C {lab_pin.sym} 5600 2370 0 0 {name=l119 lab=swgate}
C {lab_pin.sym} 5600 2430 0 0 {name=l120 lab=vss}
T {43 fF extracted} 5540 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6300 2400 0 0 {name=C12 model=cparasitic C=26f spiceprefix=X}
C {lab_pin.sym} 6300 2370 0 0 {name=l121 lab=segment1}
C {lab_pin.sym} 6300 2430 0 0 {name=l122 lab=vss}
T {26 fF extracted} 6240 2460 0 0 0.2 0.2 {}
