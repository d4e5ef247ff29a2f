v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {downmixer.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -20 -100 3 0 {name=p1 lab=vdd}
C {iopin.sym} 20 -100 3 0 {name=p2 lab=vss}
C {ipin.sym} -100 -40 0 0 {name=p3 lab=rf}
C {ipin.sym} -100 20 0 0 {name=p4 lab=lo_p}
C {ipin.sym} -100 40 0 0 {name=p5 lab=lo_n}
C {opin.sym} 100 0 0 0 {name=p6 lab=if_p}
C {opin.sym} 100 20 0 0 {name=p7 lab=if_n}
C {ipin.sym} -20 100 3 0 {name=p8 lab=trim0}
C {ipin.sym} 20 100 3 0 {name=p9 lab=trim1}
