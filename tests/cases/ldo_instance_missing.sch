v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ldo_absent.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -160 3 0 {name=p1 lab=vin}
C {iopin.sym} 0 160 1 0 {name=p2 lab=vss}
C {ipin.sym} -160 -80 0 0 {name=p3 lab=vref}
C {iopin.sym} 160 -40 0 0 {name=p4 lab=vout}
C {ipin.sym} 160 0 0 1 {name=p5 lab=sns}
C {ipin.sym} -160 -40 0 0 {name=p6 lab=en}
C {ipin.sym} -160 0 0 0 {name=p7 lab=trim4}
C {ipin.sym} -160 20 0 0 {name=p8 lab=trim3}
C {ipin.sym} -160 40 0 0 {name=p9 lab=trim2}
C {ipin.sym} -160 60 0 0 {name=p10 lab=trim1}
C {ipin.sym} -160 80 0 0 {name=p11 lab=trim0}
