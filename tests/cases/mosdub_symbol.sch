v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mosdub symbol test. Each pin of the symbol meets a port of its own name.} -170 -220 0 0 0.3 0.3 {}
C {mosdub.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} -170 -90 0 1 {name=p1 lab=VIN}
C {devices/opin.sym} 170 -90 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} 170 90 0 0 {name=p3 lab=GND}
C {devices/ipin.sym} -170 -70 0 0 {name=p4 lab=CLK}
C {devices/ipin.sym} -170 -50 0 0 {name=p5 lab=VREF}
C {devices/ipin.sym} -170 -30 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} -170 -10 0 0 {name=p7 lab=RANGE}
C {devices/ipin.sym} -170 10 0 0 {name=p8 lab=TRIM0}
C {devices/ipin.sym} -170 30 0 0 {name=p9 lab=TRIM1}
C {devices/ipin.sym} -170 50 0 0 {name=p10 lab=TRIM2}
C {devices/ipin.sym} -170 70 0 0 {name=p11 lab=TRIM3}
C {devices/ipin.sym} -170 90 0 0 {name=p12 lab=TRIM4}
