v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -1600 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -300 -1560 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -300 -1520 0 0 {name=p3 lab=GND}
C {devices/ipin.sym} -300 -1480 0 0 {name=p4 lab=PRECHARGE}
T {mosdub_precharge} -300 -1700 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1600 0 0 {name=MPsw
L=0.15
W=280
nf=56
mult=1
ad=40.6 as=42.05 pd=296.2 ps=306.8
nrd=0.001036 nrs=0.001036
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 220 -1630 2 0 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 180 -1600 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 220 -1570 2 0 {name=l7 lab=VOUT}
C {devices/lab_pin.sym} 220 -1600 2 0 {name=l8 lab=well}
T {280 um, about 10 mA saturated and 15 ohm at 1.2 V, charges 4.7 nF to 0.95 VIN in about 0.8 us} 140 -1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1340 0 0 {name=MPwi
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 220 -1370 2 0 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 180 -1340 0 0 {name=l10 lab=VOUT}
C {devices/lab_pin.sym} 220 -1310 2 0 {name=l11 lab=well}
C {devices/lab_pin.sym} 220 -1340 2 0 {name=l12 lab=well}
T {well to VIN while VIN is higher} 140 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1340 0 0 {name=MPwo
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 580 -1370 2 0 {name=l13 lab=VOUT}
C {devices/lab_pin.sym} 540 -1340 0 0 {name=l14 lab=VIN}
C {devices/lab_pin.sym} 580 -1310 2 0 {name=l15 lab=well}
C {devices/lab_pin.sym} 580 -1340 2 0 {name=l16 lab=well}
T {well to VOUT while VOUT is higher} 500 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -1340 0 0 {name=MPwn
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 940 -1370 2 0 {name=l17 lab=VIN}
C {devices/lab_pin.sym} 900 -1340 0 0 {name=l18 lab=gate}
C {devices/lab_pin.sym} 940 -1310 2 0 {name=l19 lab=well}
C {devices/lab_pin.sym} 940 -1340 2 0 {name=l20 lab=well}
T {holds the well at VIN while the switch is on, where both well PMOS are off} 860 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1080 0 0 {name=MNpin
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 220 -1110 2 0 {name=l21 lab=precharge_b}
C {devices/lab_pin.sym} 180 -1080 0 0 {name=l22 lab=PRECHARGE}
C {devices/lab_pin.sym} 220 -1050 2 0 {name=l23 lab=GND}
C {devices/lab_pin.sym} 220 -1080 2 0 {name=l24 lab=GND}
T {complement for the level shifter} 140 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1080 0 0 {name=MPpin
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 580 -1110 2 0 {name=l25 lab=VIN}
C {devices/lab_pin.sym} 540 -1080 0 0 {name=l26 lab=PRECHARGE}
C {devices/lab_pin.sym} 580 -1050 2 0 {name=l27 lab=precharge_b}
C {devices/lab_pin.sym} 580 -1080 2 0 {name=l28 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 920 -1080 0 0 {name=MNls1
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 940 -1110 2 0 {name=l29 lab=gate}
C {devices/lab_pin.sym} 900 -1080 0 0 {name=l30 lab=PRECHARGE}
C {devices/lab_pin.sym} 940 -1050 2 0 {name=l31 lab=GND}
C {devices/lab_pin.sym} 940 -1080 2 0 {name=l32 lab=GND}
T {pulls the switch gate down, outpowers the long PMOS} 860 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -1080 0 0 {name=MNls2
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 1300 -1110 2 0 {name=l33 lab=gate_b}
C {devices/lab_pin.sym} 1260 -1080 0 0 {name=l34 lab=precharge_b}
C {devices/lab_pin.sym} 1300 -1050 2 0 {name=l35 lab=GND}
C {devices/lab_pin.sym} 1300 -1080 2 0 {name=l36 lab=GND}
T {level shifter input} 1220 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -1080 0 0 {name=MPls1
L=0.3
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 1660 -1110 2 0 {name=l37 lab=well}
C {devices/lab_pin.sym} 1620 -1080 0 0 {name=l38 lab=gate_b}
C {devices/lab_pin.sym} 1660 -1050 2 0 {name=l39 lab=gate}
C {devices/lab_pin.sym} 1660 -1080 2 0 {name=l40 lab=well}
T {weak pull-up, long channel so the NMOS wins} 1580 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1080 0 0 {name=MPls2
L=0.3
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 2020 -1110 2 0 {name=l41 lab=well}
C {devices/lab_pin.sym} 1980 -1080 0 0 {name=l42 lab=gate}
C {devices/lab_pin.sym} 2020 -1050 2 0 {name=l43 lab=gate_b}
C {devices/lab_pin.sym} 2020 -1080 2 0 {name=l44 lab=well}
T {weak pull-up, long channel so the NMOS wins} 1940 -1030 0 0 0.2 0.2 {}
