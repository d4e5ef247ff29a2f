v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ip.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -40 -120 3 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -120 3 0 {name=p2 lab=vss}
C {iopin.sym} 40 -120 3 0 {name=p3 lab=vdd_bleed}
C {ipin.sym} -120 -60 0 0 {name=p4 lab=rf}
C {iopin.sym} -120 -40 0 1 {name=p5 lab=rfb}
C {iopin.sym} -120 -20 0 1 {name=p6 lab=gate}
C {iopin.sym} -120 0 0 1 {name=p7 lab=src}
C {ipin.sym} -120 40 0 0 {name=p8 lab=lo_p}
C {ipin.sym} -120 60 0 0 {name=p9 lab=lo_n}
C {opin.sym} 120 0 0 0 {name=p10 lab=if_p}
C {opin.sym} 120 20 0 0 {name=p11 lab=if_n}
C {ipin.sym} -20 120 3 0 {name=p12 lab=trim0}
C {ipin.sym} 20 120 3 0 {name=p13 lab=trim1}
