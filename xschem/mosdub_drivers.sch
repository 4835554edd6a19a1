v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -1600 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -300 -1560 0 0 {name=p2 lab=GND}
C {devices/ipin.sym} -300 -1520 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -300 -1480 0 0 {name=p4 lab=PHASE_A}
C {devices/ipin.sym} -300 -1440 0 0 {name=p5 lab=PHASE_B}
C {devices/opin.sym} -300 -1400 0 0 {name=p6 lab=TICK}
C {devices/opin.sym} -300 -1360 0 0 {name=p7 lab=TICKD}
C {devices/opin.sym} -300 -1320 0 0 {name=p8 lab=PLATEA1}
C {devices/opin.sym} -300 -1280 0 0 {name=p9 lab=PLATEA2}
C {devices/opin.sym} -300 -1240 0 0 {name=p10 lab=PLATEB1}
C {devices/opin.sym} -300 -1200 0 0 {name=p11 lab=PLATEB2}
T {mosdub_drivers} -300 -1700 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1600 0 0 {name=MNrx1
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
C {devices/lab_pin.sym} 220 -1630 2 0 {name=l12 lab=clk_b}
C {devices/lab_pin.sym} 180 -1600 0 0 {name=l13 lab=CLK}
C {devices/lab_pin.sym} 220 -1570 2 0 {name=l14 lab=GND}
C {devices/lab_pin.sym} 220 -1600 2 0 {name=l15 lab=GND}
T {receiver, smallest that keeps the 1 ns input edge crisp} 140 -1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1600 0 0 {name=MPrx1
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
C {devices/lab_pin.sym} 580 -1630 2 0 {name=l16 lab=VIN}
C {devices/lab_pin.sym} 540 -1600 0 0 {name=l17 lab=CLK}
C {devices/lab_pin.sym} 580 -1570 2 0 {name=l18 lab=clk_b}
C {devices/lab_pin.sym} 580 -1600 2 0 {name=l19 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 920 -1600 0 0 {name=MNrx2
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
C {devices/lab_pin.sym} 940 -1630 2 0 {name=l20 lab=ck}
C {devices/lab_pin.sym} 900 -1600 0 0 {name=l21 lab=clk_b}
C {devices/lab_pin.sym} 940 -1570 2 0 {name=l22 lab=GND}
C {devices/lab_pin.sym} 940 -1600 2 0 {name=l23 lab=GND}
T {receiver second stage} 860 -1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -1600 0 0 {name=MPrx2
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
C {devices/lab_pin.sym} 1300 -1630 2 0 {name=l24 lab=VIN}
C {devices/lab_pin.sym} 1260 -1600 0 0 {name=l25 lab=clk_b}
C {devices/lab_pin.sym} 1300 -1570 2 0 {name=l26 lab=ck}
C {devices/lab_pin.sym} 1300 -1600 2 0 {name=l27 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1340 0 0 {name=MNdl0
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
C {devices/lab_pin.sym} 220 -1370 2 0 {name=l28 lab=dl0}
C {devices/lab_pin.sym} 180 -1340 0 0 {name=l29 lab=ck}
C {devices/lab_pin.sym} 220 -1310 2 0 {name=l30 lab=GND}
C {devices/lab_pin.sym} 220 -1340 2 0 {name=l31 lab=GND}
T {ladder driver, small against the ladder resistance} 140 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1340 0 0 {name=MPdl0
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
C {devices/lab_pin.sym} 580 -1370 2 0 {name=l32 lab=VIN}
C {devices/lab_pin.sym} 540 -1340 0 0 {name=l33 lab=ck}
C {devices/lab_pin.sym} 580 -1310 2 0 {name=l34 lab=dl0}
C {devices/lab_pin.sym} 580 -1340 2 0 {name=l35 lab=VIN}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -1340 0 0 {name=R1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -1370 0 0 {name=l36 lab=dl0}
C {devices/lab_pin.sym} 920 -1310 0 0 {name=l37 lab=n1}
C {devices/lab_pin.sym} 900 -1340 0 0 {name=l38 lab=GND}
T {100 um of poly with the ladder load sets the 7.7 ns TICK width, steadier over corners than MOS delay} 860 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -1340 0 0 {name=C1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1370 0 0 {name=l39 lab=n1}
C {devices/lab_pin.sym} 1280 -1310 0 0 {name=l40 lab=GND}
T {24 fF per tap, kept small for the 10 MHz switching charge} 1220 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 -1340 0 0 {name=R2
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1640 -1370 0 0 {name=l41 lab=n1}
C {devices/lab_pin.sym} 1640 -1310 0 0 {name=l42 lab=n2}
C {devices/lab_pin.sym} 1620 -1340 0 0 {name=l43 lab=GND}
T {80 um brings TICKD 14.5 ns after TICK} 1580 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -1340 0 0 {name=C2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -1370 0 0 {name=l44 lab=n2}
C {devices/lab_pin.sym} 2000 -1310 0 0 {name=l45 lab=GND}
T {ladder tap 2 capacitance} 1940 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2360 -1340 0 0 {name=R3
L=420
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2360 -1370 0 0 {name=l46 lab=n2}
C {devices/lab_pin.sym} 2360 -1310 0 0 {name=l47 lab=n3}
C {devices/lab_pin.sym} 2340 -1340 0 0 {name=l48 lab=GND}
T {420 um sets the TICKD width near 8 ns} 2300 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 -1340 0 0 {name=C3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -1370 0 0 {name=l49 lab=n3}
C {devices/lab_pin.sym} 2720 -1310 0 0 {name=l50 lab=GND}
T {ladder tap 3 capacitance} 2660 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1080 0 0 {name=MNrd1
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
C {devices/lab_pin.sym} 220 -1110 2 0 {name=l51 lab=e1}
C {devices/lab_pin.sym} 180 -1080 0 0 {name=l52 lab=n1}
C {devices/lab_pin.sym} 220 -1050 2 0 {name=l53 lab=GND}
C {devices/lab_pin.sym} 220 -1080 2 0 {name=l54 lab=GND}
T {tap reader, minimum gate keeps crowbar small} 140 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1080 0 0 {name=MPrd1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 580 -1110 2 0 {name=l55 lab=VIN}
C {devices/lab_pin.sym} 540 -1080 0 0 {name=l56 lab=n1}
C {devices/lab_pin.sym} 580 -1050 2 0 {name=l57 lab=e1}
C {devices/lab_pin.sym} 580 -1080 2 0 {name=l58 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 920 -1080 0 0 {name=MNrb1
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
C {devices/lab_pin.sym} 940 -1110 2 0 {name=l59 lab=e1_b}
C {devices/lab_pin.sym} 900 -1080 0 0 {name=l60 lab=e1}
C {devices/lab_pin.sym} 940 -1050 2 0 {name=l61 lab=GND}
C {devices/lab_pin.sym} 940 -1080 2 0 {name=l62 lab=GND}
T {tap buffer} 860 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -1080 0 0 {name=MPrb1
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
C {devices/lab_pin.sym} 1300 -1110 2 0 {name=l63 lab=VIN}
C {devices/lab_pin.sym} 1260 -1080 0 0 {name=l64 lab=e1}
C {devices/lab_pin.sym} 1300 -1050 2 0 {name=l65 lab=e1_b}
C {devices/lab_pin.sym} 1300 -1080 2 0 {name=l66 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -1080 0 0 {name=MNrd2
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
C {devices/lab_pin.sym} 1660 -1110 2 0 {name=l67 lab=e2}
C {devices/lab_pin.sym} 1620 -1080 0 0 {name=l68 lab=n2}
C {devices/lab_pin.sym} 1660 -1050 2 0 {name=l69 lab=GND}
C {devices/lab_pin.sym} 1660 -1080 2 0 {name=l70 lab=GND}
T {tap reader, minimum gate keeps crowbar small} 1580 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1080 0 0 {name=MPrd2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 2020 -1110 2 0 {name=l71 lab=VIN}
C {devices/lab_pin.sym} 1980 -1080 0 0 {name=l72 lab=n2}
C {devices/lab_pin.sym} 2020 -1050 2 0 {name=l73 lab=e2}
C {devices/lab_pin.sym} 2020 -1080 2 0 {name=l74 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -1080 0 0 {name=MNrb2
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
C {devices/lab_pin.sym} 2380 -1110 2 0 {name=l75 lab=e2_b}
C {devices/lab_pin.sym} 2340 -1080 0 0 {name=l76 lab=e2}
C {devices/lab_pin.sym} 2380 -1050 2 0 {name=l77 lab=GND}
C {devices/lab_pin.sym} 2380 -1080 2 0 {name=l78 lab=GND}
T {tap buffer} 2300 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -1080 0 0 {name=MPrb2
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
C {devices/lab_pin.sym} 2740 -1110 2 0 {name=l79 lab=VIN}
C {devices/lab_pin.sym} 2700 -1080 0 0 {name=l80 lab=e2}
C {devices/lab_pin.sym} 2740 -1050 2 0 {name=l81 lab=e2_b}
C {devices/lab_pin.sym} 2740 -1080 2 0 {name=l82 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 200 -820 0 0 {name=MNrd3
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
C {devices/lab_pin.sym} 220 -850 2 0 {name=l83 lab=e3}
C {devices/lab_pin.sym} 180 -820 0 0 {name=l84 lab=n3}
C {devices/lab_pin.sym} 220 -790 2 0 {name=l85 lab=GND}
C {devices/lab_pin.sym} 220 -820 2 0 {name=l86 lab=GND}
T {tap reader, minimum gate keeps crowbar small} 140 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -820 0 0 {name=MPrd3
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 580 -850 2 0 {name=l87 lab=VIN}
C {devices/lab_pin.sym} 540 -820 0 0 {name=l88 lab=n3}
C {devices/lab_pin.sym} 580 -790 2 0 {name=l89 lab=e3}
C {devices/lab_pin.sym} 580 -820 2 0 {name=l90 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 920 -820 0 0 {name=MNrb3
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
C {devices/lab_pin.sym} 940 -850 2 0 {name=l91 lab=e3_b}
C {devices/lab_pin.sym} 900 -820 0 0 {name=l92 lab=e3}
C {devices/lab_pin.sym} 940 -790 2 0 {name=l93 lab=GND}
C {devices/lab_pin.sym} 940 -820 2 0 {name=l94 lab=GND}
T {tap buffer} 860 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -820 0 0 {name=MPrb3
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
C {devices/lab_pin.sym} 1300 -850 2 0 {name=l95 lab=VIN}
C {devices/lab_pin.sym} 1260 -820 0 0 {name=l96 lab=e3}
C {devices/lab_pin.sym} 1300 -790 2 0 {name=l97 lab=e3_b}
C {devices/lab_pin.sym} 1300 -820 2 0 {name=l98 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 200 -560 0 0 {name=MNtk1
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
C {devices/lab_pin.sym} 220 -590 2 0 {name=l99 lab=tick_b}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l100 lab=ck}
C {devices/lab_pin.sym} 220 -530 2 0 {name=l101 lab=tk_x1}
C {devices/lab_pin.sym} 220 -560 2 0 {name=l102 lab=GND}
T {AOI22 stack, minimum size} 140 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -560 0 0 {name=MNtk2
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
C {devices/lab_pin.sym} 580 -590 2 0 {name=l103 lab=tk_x1}
C {devices/lab_pin.sym} 540 -560 0 0 {name=l104 lab=e1_b}
C {devices/lab_pin.sym} 580 -530 2 0 {name=l105 lab=GND}
C {devices/lab_pin.sym} 580 -560 2 0 {name=l106 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 920 -560 0 0 {name=MNtk3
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
C {devices/lab_pin.sym} 940 -590 2 0 {name=l107 lab=tick_b}
C {devices/lab_pin.sym} 900 -560 0 0 {name=l108 lab=clk_b}
C {devices/lab_pin.sym} 940 -530 2 0 {name=l109 lab=tk_x2}
C {devices/lab_pin.sym} 940 -560 2 0 {name=l110 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -560 0 0 {name=MNtk4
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
C {devices/lab_pin.sym} 1300 -590 2 0 {name=l111 lab=tk_x2}
C {devices/lab_pin.sym} 1260 -560 0 0 {name=l112 lab=e1}
C {devices/lab_pin.sym} 1300 -530 2 0 {name=l113 lab=GND}
C {devices/lab_pin.sym} 1300 -560 2 0 {name=l114 lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -560 0 0 {name=MPtk1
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
C {devices/lab_pin.sym} 1660 -590 2 0 {name=l115 lab=VIN}
C {devices/lab_pin.sym} 1620 -560 0 0 {name=l116 lab=ck}
C {devices/lab_pin.sym} 1660 -530 2 0 {name=l117 lab=tk_y}
C {devices/lab_pin.sym} 1660 -560 2 0 {name=l118 lab=VIN}
T {AOI22 pull-up stack} 1580 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -560 0 0 {name=MPtk2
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
C {devices/lab_pin.sym} 2020 -590 2 0 {name=l119 lab=VIN}
C {devices/lab_pin.sym} 1980 -560 0 0 {name=l120 lab=e1_b}
C {devices/lab_pin.sym} 2020 -530 2 0 {name=l121 lab=tk_y}
C {devices/lab_pin.sym} 2020 -560 2 0 {name=l122 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -560 0 0 {name=MPtk3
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
C {devices/lab_pin.sym} 2380 -590 2 0 {name=l123 lab=tk_y}
C {devices/lab_pin.sym} 2340 -560 0 0 {name=l124 lab=clk_b}
C {devices/lab_pin.sym} 2380 -530 2 0 {name=l125 lab=tick_b}
C {devices/lab_pin.sym} 2380 -560 2 0 {name=l126 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -560 0 0 {name=MPtk4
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
C {devices/lab_pin.sym} 2740 -590 2 0 {name=l127 lab=tk_y}
C {devices/lab_pin.sym} 2700 -560 0 0 {name=l128 lab=e1}
C {devices/lab_pin.sym} 2740 -530 2 0 {name=l129 lab=tick_b}
C {devices/lab_pin.sym} 2740 -560 2 0 {name=l130 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MNtko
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
C {devices/lab_pin.sym} 220 -330 2 0 {name=l131 lab=TICK}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l132 lab=tick_b}
C {devices/lab_pin.sym} 220 -270 2 0 {name=l133 lab=GND}
C {devices/lab_pin.sym} 220 -300 2 0 {name=l134 lab=GND}
T {TICK output, a few fF of level shifter load} 140 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=MPtko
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
C {devices/lab_pin.sym} 580 -330 2 0 {name=l135 lab=VIN}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l136 lab=tick_b}
C {devices/lab_pin.sym} 580 -270 2 0 {name=l137 lab=TICK}
C {devices/lab_pin.sym} 580 -300 2 0 {name=l138 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=MNtd1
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
C {devices/lab_pin.sym} 220 -70 2 0 {name=l139 lab=tickd_b}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l140 lab=e2}
C {devices/lab_pin.sym} 220 -10 2 0 {name=l141 lab=td_x1}
C {devices/lab_pin.sym} 220 -40 2 0 {name=l142 lab=GND}
T {AOI22 stack, minimum size} 140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -40 0 0 {name=MNtd2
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
C {devices/lab_pin.sym} 580 -70 2 0 {name=l143 lab=td_x1}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l144 lab=e3_b}
C {devices/lab_pin.sym} 580 -10 2 0 {name=l145 lab=GND}
C {devices/lab_pin.sym} 580 -40 2 0 {name=l146 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 920 -40 0 0 {name=MNtd3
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
C {devices/lab_pin.sym} 940 -70 2 0 {name=l147 lab=tickd_b}
C {devices/lab_pin.sym} 900 -40 0 0 {name=l148 lab=e2_b}
C {devices/lab_pin.sym} 940 -10 2 0 {name=l149 lab=td_x2}
C {devices/lab_pin.sym} 940 -40 2 0 {name=l150 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -40 0 0 {name=MNtd4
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
C {devices/lab_pin.sym} 1300 -70 2 0 {name=l151 lab=td_x2}
C {devices/lab_pin.sym} 1260 -40 0 0 {name=l152 lab=e3}
C {devices/lab_pin.sym} 1300 -10 2 0 {name=l153 lab=GND}
C {devices/lab_pin.sym} 1300 -40 2 0 {name=l154 lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -40 0 0 {name=MPtd1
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
C {devices/lab_pin.sym} 1660 -70 2 0 {name=l155 lab=VIN}
C {devices/lab_pin.sym} 1620 -40 0 0 {name=l156 lab=e2}
C {devices/lab_pin.sym} 1660 -10 2 0 {name=l157 lab=td_y}
C {devices/lab_pin.sym} 1660 -40 2 0 {name=l158 lab=VIN}
T {AOI22 pull-up stack} 1580 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -40 0 0 {name=MPtd2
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
C {devices/lab_pin.sym} 2020 -70 2 0 {name=l159 lab=VIN}
C {devices/lab_pin.sym} 1980 -40 0 0 {name=l160 lab=e3_b}
C {devices/lab_pin.sym} 2020 -10 2 0 {name=l161 lab=td_y}
C {devices/lab_pin.sym} 2020 -40 2 0 {name=l162 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -40 0 0 {name=MPtd3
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
C {devices/lab_pin.sym} 2380 -70 2 0 {name=l163 lab=td_y}
C {devices/lab_pin.sym} 2340 -40 0 0 {name=l164 lab=e2_b}
C {devices/lab_pin.sym} 2380 -10 2 0 {name=l165 lab=tickd_b}
C {devices/lab_pin.sym} 2380 -40 2 0 {name=l166 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -40 0 0 {name=MPtd4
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
C {devices/lab_pin.sym} 2740 -70 2 0 {name=l167 lab=td_y}
C {devices/lab_pin.sym} 2700 -40 0 0 {name=l168 lab=e3}
C {devices/lab_pin.sym} 2740 -10 2 0 {name=l169 lab=tickd_b}
C {devices/lab_pin.sym} 2740 -40 2 0 {name=l170 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MNtdo
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 220 190 2 0 {name=l171 lab=TICKD}
C {devices/lab_pin.sym} 180 220 0 0 {name=l172 lab=tickd_b}
C {devices/lab_pin.sym} 220 250 2 0 {name=l173 lab=GND}
C {devices/lab_pin.sym} 220 220 2 0 {name=l174 lab=GND}
T {TICKD output, 10 flip-flop clock pins and wire} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 220 0 0 {name=MPtdo
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 580 190 2 0 {name=l175 lab=VIN}
C {devices/lab_pin.sym} 540 220 0 0 {name=l176 lab=tickd_b}
C {devices/lab_pin.sym} 580 250 2 0 {name=l177 lab=TICKD}
C {devices/lab_pin.sym} 580 220 2 0 {name=l178 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MNas1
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
C {devices/lab_pin.sym} 220 450 2 0 {name=l179 lab=a1_s1}
C {devices/lab_pin.sym} 180 480 0 0 {name=l180 lab=PHASE_A}
C {devices/lab_pin.sym} 220 510 2 0 {name=l181 lab=GND}
C {devices/lab_pin.sym} 220 480 2 0 {name=l182 lab=GND}
T {phase split inverter, light load on the flip-flop} 140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 480 0 0 {name=MPas1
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
C {devices/lab_pin.sym} 580 450 2 0 {name=l183 lab=VIN}
C {devices/lab_pin.sym} 540 480 0 0 {name=l184 lab=PHASE_A}
C {devices/lab_pin.sym} 580 510 2 0 {name=l185 lab=a1_s1}
C {devices/lab_pin.sym} 580 480 2 0 {name=l186 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 920 480 0 0 {name=MNatg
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
C {devices/lab_pin.sym} 940 450 2 0 {name=l187 lab=a2_s1}
C {devices/lab_pin.sym} 900 480 0 0 {name=l188 lab=VIN}
C {devices/lab_pin.sym} 940 510 2 0 {name=l189 lab=PHASE_A}
C {devices/lab_pin.sym} 940 480 2 0 {name=l190 lab=GND}
T {always-on pass gate matches the split inverter delay} 860 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 480 0 0 {name=MPatg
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
C {devices/lab_pin.sym} 1300 450 2 0 {name=l191 lab=PHASE_A}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l192 lab=GND}
C {devices/lab_pin.sym} 1300 510 2 0 {name=l193 lab=a2_s1}
C {devices/lab_pin.sym} 1300 480 2 0 {name=l194 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=MNa1s2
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
C {devices/lab_pin.sym} 220 710 2 0 {name=l195 lab=a1_s2}
C {devices/lab_pin.sym} 180 740 0 0 {name=l196 lab=a1_s1}
C {devices/lab_pin.sym} 220 770 2 0 {name=l197 lab=GND}
C {devices/lab_pin.sym} 220 740 2 0 {name=l198 lab=GND}
T {taper stage} 140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 740 0 0 {name=MPa1s2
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
C {devices/lab_pin.sym} 580 710 2 0 {name=l199 lab=VIN}
C {devices/lab_pin.sym} 540 740 0 0 {name=l200 lab=a1_s1}
C {devices/lab_pin.sym} 580 770 2 0 {name=l201 lab=a1_s2}
C {devices/lab_pin.sym} 580 740 2 0 {name=l202 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 920 740 0 0 {name=MPa1gp
L=0.15
W=2.1
nf=1
mult=1
ad=0.609 as=0.609 pd=4.78 ps=4.78
nrd=0.1381 nrs=0.1381
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 940 710 2 0 {name=l203 lab=VIN}
C {devices/lab_pin.sym} 900 740 0 0 {name=l204 lab=a1_s2}
C {devices/lab_pin.sym} 940 770 2 0 {name=l205 lab=a1_gp}
C {devices/lab_pin.sym} 940 740 2 0 {name=l206 lab=VIN}
T {fast PMOS turn-off} 860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 740 0 0 {name=MNa1gp
L=0.15
W=0.7
nf=1
mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98
nrd=0.4143 nrs=0.4143
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 1300 710 2 0 {name=l207 lab=a1_gp}
C {devices/lab_pin.sym} 1260 740 0 0 {name=l208 lab=a1_s2}
C {devices/lab_pin.sym} 1300 770 2 0 {name=l209 lab=GND}
C {devices/lab_pin.sym} 1300 740 2 0 {name=l210 lab=GND}
T {slower PMOS turn-on, break before make, tuned with the NMOS side for crossing skew} 1220 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 740 0 0 {name=MNa1gn
L=0.15
W=3.3
nf=1
mult=1
ad=0.957 as=0.957 pd=7.18 ps=7.18
nrd=0.08788 nrs=0.08788
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 1660 710 2 0 {name=l211 lab=a1_gn}
C {devices/lab_pin.sym} 1620 740 0 0 {name=l212 lab=a1_s2}
C {devices/lab_pin.sym} 1660 770 2 0 {name=l213 lab=GND}
C {devices/lab_pin.sym} 1660 740 2 0 {name=l214 lab=GND}
T {fast NMOS turn-off} 1580 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 740 0 0 {name=MPa1gn
L=0.15
W=2.2
nf=1
mult=1
ad=0.638 as=0.638 pd=4.98 ps=4.98
nrd=0.1318 nrs=0.1318
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 2020 710 2 0 {name=l215 lab=VIN}
C {devices/lab_pin.sym} 1980 740 0 0 {name=l216 lab=a1_s2}
C {devices/lab_pin.sym} 2020 770 2 0 {name=l217 lab=a1_gn}
C {devices/lab_pin.sym} 2020 740 2 0 {name=l218 lab=VIN}
T {slower NMOS turn-on, break before make} 1940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 740 0 0 {name=MNa1o
L=0.15
W=4.8
nf=4
mult=1
ad=1.392 as=2.088 pd=9.96 ps=14.94
nrd=0.0302 nrs=0.0302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 2380 710 2 0 {name=l219 lab=PLATEA1}
C {devices/lab_pin.sym} 2340 740 0 0 {name=l220 lab=a1_gn}
C {devices/lab_pin.sym} 2380 770 2 0 {name=l221 lab=GND}
C {devices/lab_pin.sym} 2380 740 2 0 {name=l222 lab=GND}
T {Weak last NMOS, 4.8 um, so the falling plate no longer leads the rising one, which drove charge back through the lvt switches at ss_cold (backward charge now 0.53% there, drivers bench). 4.8 um, not 4 um, because ngspice's default binning by total width fails the model check at 4 um at ss} 2300 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 740 0 0 {name=MPa1o
L=0.15
W=31.5
nf=8
mult=1
ad=4.567 as=5.709 pd=33.82 ps=42.27
nrd=0.009206 nrs=0.009206
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 2740 710 2 0 {name=l223 lab=VIN}
C {devices/lab_pin.sym} 2700 740 0 0 {name=l224 lab=a1_gp}
C {devices/lab_pin.sym} 2740 770 2 0 {name=l225 lab=PLATEA1}
C {devices/lab_pin.sym} 2740 740 2 0 {name=l226 lab=VIN}
T {last PMOS sized so that both plates cross at mid-swing at tt} 2660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNa2s2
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
C {devices/lab_pin.sym} 220 970 2 0 {name=l227 lab=a2_s2}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l228 lab=a2_s1}
C {devices/lab_pin.sym} 220 1030 2 0 {name=l229 lab=GND}
C {devices/lab_pin.sym} 220 1000 2 0 {name=l230 lab=GND}
T {taper stage} 140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1000 0 0 {name=MPa2s2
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
C {devices/lab_pin.sym} 580 970 2 0 {name=l231 lab=VIN}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l232 lab=a2_s1}
C {devices/lab_pin.sym} 580 1030 2 0 {name=l233 lab=a2_s2}
C {devices/lab_pin.sym} 580 1000 2 0 {name=l234 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 920 1000 0 0 {name=MPa2gp
L=0.15
W=2.1
nf=1
mult=1
ad=0.609 as=0.609 pd=4.78 ps=4.78
nrd=0.1381 nrs=0.1381
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 940 970 2 0 {name=l235 lab=VIN}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l236 lab=a2_s2}
C {devices/lab_pin.sym} 940 1030 2 0 {name=l237 lab=a2_gp}
C {devices/lab_pin.sym} 940 1000 2 0 {name=l238 lab=VIN}
T {fast PMOS turn-off} 860 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1000 0 0 {name=MNa2gp
L=0.15
W=0.7
nf=1
mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98
nrd=0.4143 nrs=0.4143
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 1300 970 2 0 {name=l239 lab=a2_gp}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l240 lab=a2_s2}
C {devices/lab_pin.sym} 1300 1030 2 0 {name=l241 lab=GND}
C {devices/lab_pin.sym} 1300 1000 2 0 {name=l242 lab=GND}
T {slower PMOS turn-on, break before make, tuned with the NMOS side for crossing skew} 1220 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1000 0 0 {name=MNa2gn
L=0.15
W=3.3
nf=1
mult=1
ad=0.957 as=0.957 pd=7.18 ps=7.18
nrd=0.08788 nrs=0.08788
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 1660 970 2 0 {name=l243 lab=a2_gn}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l244 lab=a2_s2}
C {devices/lab_pin.sym} 1660 1030 2 0 {name=l245 lab=GND}
C {devices/lab_pin.sym} 1660 1000 2 0 {name=l246 lab=GND}
T {fast NMOS turn-off} 1580 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MPa2gn
L=0.15
W=2.2
nf=1
mult=1
ad=0.638 as=0.638 pd=4.98 ps=4.98
nrd=0.1318 nrs=0.1318
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 2020 970 2 0 {name=l247 lab=VIN}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l248 lab=a2_s2}
C {devices/lab_pin.sym} 2020 1030 2 0 {name=l249 lab=a2_gn}
C {devices/lab_pin.sym} 2020 1000 2 0 {name=l250 lab=VIN}
T {slower NMOS turn-on, break before make} 1940 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1000 0 0 {name=MNa2o
L=0.15
W=4.8
nf=4
mult=1
ad=1.392 as=2.088 pd=9.96 ps=14.94
nrd=0.0302 nrs=0.0302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 2380 970 2 0 {name=l251 lab=PLATEA2}
C {devices/lab_pin.sym} 2340 1000 0 0 {name=l252 lab=a2_gn}
C {devices/lab_pin.sym} 2380 1030 2 0 {name=l253 lab=GND}
C {devices/lab_pin.sym} 2380 1000 2 0 {name=l254 lab=GND}
T {Weak last NMOS, 4.8 um, so the falling plate no longer leads the rising one, which drove charge back through the lvt switches at ss_cold (backward charge now 0.53% there, drivers bench). 4.8 um, not 4 um, because ngspice's default binning by total width fails the model check at 4 um at ss} 2300 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1000 0 0 {name=MPa2o
L=0.15
W=31.5
nf=8
mult=1
ad=4.567 as=5.709 pd=33.82 ps=42.27
nrd=0.009206 nrs=0.009206
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 2740 970 2 0 {name=l255 lab=VIN}
C {devices/lab_pin.sym} 2700 1000 0 0 {name=l256 lab=a2_gp}
C {devices/lab_pin.sym} 2740 1030 2 0 {name=l257 lab=PLATEA2}
C {devices/lab_pin.sym} 2740 1000 2 0 {name=l258 lab=VIN}
T {last PMOS sized so that both plates cross at mid-swing at tt} 2660 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1260 0 0 {name=MNbs1
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 220 1230 2 0 {name=l259 lab=b1_s1}
C {devices/lab_pin.sym} 180 1260 0 0 {name=l260 lab=PHASE_B}
C {devices/lab_pin.sym} 220 1290 2 0 {name=l261 lab=GND}
C {devices/lab_pin.sym} 220 1260 2 0 {name=l262 lab=GND}
T {phase split inverter, light load on the flip-flop} 140 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1260 0 0 {name=MPbs1
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 580 1230 2 0 {name=l263 lab=VIN}
C {devices/lab_pin.sym} 540 1260 0 0 {name=l264 lab=PHASE_B}
C {devices/lab_pin.sym} 580 1290 2 0 {name=l265 lab=b1_s1}
C {devices/lab_pin.sym} 580 1260 2 0 {name=l266 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 920 1260 0 0 {name=MNbtg
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 940 1230 2 0 {name=l267 lab=b2_s1}
C {devices/lab_pin.sym} 900 1260 0 0 {name=l268 lab=VIN}
C {devices/lab_pin.sym} 940 1290 2 0 {name=l269 lab=PHASE_B}
C {devices/lab_pin.sym} 940 1260 2 0 {name=l270 lab=GND}
T {always-on pass gate matches the split inverter delay} 860 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1260 0 0 {name=MPbtg
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 1300 1230 2 0 {name=l271 lab=PHASE_B}
C {devices/lab_pin.sym} 1260 1260 0 0 {name=l272 lab=GND}
C {devices/lab_pin.sym} 1300 1290 2 0 {name=l273 lab=b2_s1}
C {devices/lab_pin.sym} 1300 1260 2 0 {name=l274 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 200 1520 0 0 {name=MNb1s2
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
C {devices/lab_pin.sym} 220 1490 2 0 {name=l275 lab=b1_s2}
C {devices/lab_pin.sym} 180 1520 0 0 {name=l276 lab=b1_s1}
C {devices/lab_pin.sym} 220 1550 2 0 {name=l277 lab=GND}
C {devices/lab_pin.sym} 220 1520 2 0 {name=l278 lab=GND}
T {taper stage} 140 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1520 0 0 {name=MPb1s2
L=0.15
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 580 1490 2 0 {name=l279 lab=VIN}
C {devices/lab_pin.sym} 540 1520 0 0 {name=l280 lab=b1_s1}
C {devices/lab_pin.sym} 580 1550 2 0 {name=l281 lab=b1_s2}
C {devices/lab_pin.sym} 580 1520 2 0 {name=l282 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 920 1520 0 0 {name=MPb1gp
L=0.15
W=8.4
nf=1
mult=1
ad=2.436 as=2.436 pd=17.38 ps=17.38
nrd=0.03452 nrs=0.03452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 940 1490 2 0 {name=l283 lab=VIN}
C {devices/lab_pin.sym} 900 1520 0 0 {name=l284 lab=b1_s2}
C {devices/lab_pin.sym} 940 1550 2 0 {name=l285 lab=b1_gp}
C {devices/lab_pin.sym} 940 1520 2 0 {name=l286 lab=VIN}
T {fast PMOS turn-off} 860 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1520 0 0 {name=MNb1gp
L=0.15
W=2.8
nf=1
mult=1
ad=0.812 as=0.812 pd=6.18 ps=6.18
nrd=0.1036 nrs=0.1036
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 1300 1490 2 0 {name=l287 lab=b1_gp}
C {devices/lab_pin.sym} 1260 1520 0 0 {name=l288 lab=b1_s2}
C {devices/lab_pin.sym} 1300 1550 2 0 {name=l289 lab=GND}
C {devices/lab_pin.sym} 1300 1520 2 0 {name=l290 lab=GND}
T {slower PMOS turn-on, break before make, tuned with the NMOS side for crossing skew} 1220 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1520 0 0 {name=MNb1gn
L=0.15
W=13.2
nf=1
mult=1
ad=3.828 as=3.828 pd=26.98 ps=26.98
nrd=0.02197 nrs=0.02197
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 1660 1490 2 0 {name=l291 lab=b1_gn}
C {devices/lab_pin.sym} 1620 1520 0 0 {name=l292 lab=b1_s2}
C {devices/lab_pin.sym} 1660 1550 2 0 {name=l293 lab=GND}
C {devices/lab_pin.sym} 1660 1520 2 0 {name=l294 lab=GND}
T {fast NMOS turn-off} 1580 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1520 0 0 {name=MPb1gn
L=0.15
W=8.8
nf=1
mult=1
ad=2.552 as=2.552 pd=18.18 ps=18.18
nrd=0.03295 nrs=0.03295
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 2020 1490 2 0 {name=l295 lab=VIN}
C {devices/lab_pin.sym} 1980 1520 0 0 {name=l296 lab=b1_s2}
C {devices/lab_pin.sym} 2020 1550 2 0 {name=l297 lab=b1_gn}
C {devices/lab_pin.sym} 2020 1520 2 0 {name=l298 lab=VIN}
T {slower NMOS turn-on, break before make} 1940 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1520 0 0 {name=MNb1o
L=0.15
W=16
nf=16
mult=1
ad=4.64 as=5.22 pd=36.64 ps=41.22
nrd=0.009062 nrs=0.009062
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 2380 1490 2 0 {name=l299 lab=PLATEB1}
C {devices/lab_pin.sym} 2340 1520 0 0 {name=l300 lab=b1_gn}
C {devices/lab_pin.sym} 2380 1550 2 0 {name=l301 lab=GND}
C {devices/lab_pin.sym} 2380 1520 2 0 {name=l302 lab=GND}
T {Weak last NMOS, 16 um, so the falling plate no longer leads the rising one, which drove charge back through the lvt switches at ss_cold (backward charge now 0.53% there, drivers bench)} 2300 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1520 0 0 {name=MPb1o
L=0.15
W=126
nf=32
mult=1
ad=18.27 as=19.41 pd=135.3 ps=143.7
nrd=0.002302 nrs=0.002302
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 2740 1490 2 0 {name=l303 lab=VIN}
C {devices/lab_pin.sym} 2700 1520 0 0 {name=l304 lab=b1_gp}
C {devices/lab_pin.sym} 2740 1550 2 0 {name=l305 lab=PLATEB1}
C {devices/lab_pin.sym} 2740 1520 2 0 {name=l306 lab=VIN}
T {last PMOS sized so that both plates cross at mid-swing at tt} 2660 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1780 0 0 {name=MNb2s2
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
C {devices/lab_pin.sym} 220 1750 2 0 {name=l307 lab=b2_s2}
C {devices/lab_pin.sym} 180 1780 0 0 {name=l308 lab=b2_s1}
C {devices/lab_pin.sym} 220 1810 2 0 {name=l309 lab=GND}
C {devices/lab_pin.sym} 220 1780 2 0 {name=l310 lab=GND}
T {taper stage} 140 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1780 0 0 {name=MPb2s2
L=0.15
W=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 580 1750 2 0 {name=l311 lab=VIN}
C {devices/lab_pin.sym} 540 1780 0 0 {name=l312 lab=b2_s1}
C {devices/lab_pin.sym} 580 1810 2 0 {name=l313 lab=b2_s2}
C {devices/lab_pin.sym} 580 1780 2 0 {name=l314 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 920 1780 0 0 {name=MPb2gp
L=0.15
W=8.4
nf=1
mult=1
ad=2.436 as=2.436 pd=17.38 ps=17.38
nrd=0.03452 nrs=0.03452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 940 1750 2 0 {name=l315 lab=VIN}
C {devices/lab_pin.sym} 900 1780 0 0 {name=l316 lab=b2_s2}
C {devices/lab_pin.sym} 940 1810 2 0 {name=l317 lab=b2_gp}
C {devices/lab_pin.sym} 940 1780 2 0 {name=l318 lab=VIN}
T {fast PMOS turn-off} 860 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1780 0 0 {name=MNb2gp
L=0.15
W=2.8
nf=1
mult=1
ad=0.812 as=0.812 pd=6.18 ps=6.18
nrd=0.1036 nrs=0.1036
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 1300 1750 2 0 {name=l319 lab=b2_gp}
C {devices/lab_pin.sym} 1260 1780 0 0 {name=l320 lab=b2_s2}
C {devices/lab_pin.sym} 1300 1810 2 0 {name=l321 lab=GND}
C {devices/lab_pin.sym} 1300 1780 2 0 {name=l322 lab=GND}
T {slower PMOS turn-on, break before make, tuned with the NMOS side for crossing skew} 1220 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1780 0 0 {name=MNb2gn
L=0.15
W=13.2
nf=1
mult=1
ad=3.828 as=3.828 pd=26.98 ps=26.98
nrd=0.02197 nrs=0.02197
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 1660 1750 2 0 {name=l323 lab=b2_gn}
C {devices/lab_pin.sym} 1620 1780 0 0 {name=l324 lab=b2_s2}
C {devices/lab_pin.sym} 1660 1810 2 0 {name=l325 lab=GND}
C {devices/lab_pin.sym} 1660 1780 2 0 {name=l326 lab=GND}
T {fast NMOS turn-off} 1580 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1780 0 0 {name=MPb2gn
L=0.15
W=8.8
nf=1
mult=1
ad=2.552 as=2.552 pd=18.18 ps=18.18
nrd=0.03295 nrs=0.03295
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 2020 1750 2 0 {name=l327 lab=VIN}
C {devices/lab_pin.sym} 1980 1780 0 0 {name=l328 lab=b2_s2}
C {devices/lab_pin.sym} 2020 1810 2 0 {name=l329 lab=b2_gn}
C {devices/lab_pin.sym} 2020 1780 2 0 {name=l330 lab=VIN}
T {slower NMOS turn-on, break before make} 1940 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1780 0 0 {name=MNb2o
L=0.15
W=16
nf=16
mult=1
ad=4.64 as=5.22 pd=36.64 ps=41.22
nrd=0.009062 nrs=0.009062
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 2380 1750 2 0 {name=l331 lab=PLATEB2}
C {devices/lab_pin.sym} 2340 1780 0 0 {name=l332 lab=b2_gn}
C {devices/lab_pin.sym} 2380 1810 2 0 {name=l333 lab=GND}
C {devices/lab_pin.sym} 2380 1780 2 0 {name=l334 lab=GND}
T {Weak last NMOS, 16 um, so the falling plate no longer leads the rising one, which drove charge back through the lvt switches at ss_cold (backward charge now 0.53% there, drivers bench)} 2300 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1780 0 0 {name=MPb2o
L=0.15
W=126
nf=32
mult=1
ad=18.27 as=19.41 pd=135.3 ps=143.7
nrd=0.002302 nrs=0.002302
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {devices/lab_pin.sym} 2740 1750 2 0 {name=l335 lab=VIN}
C {devices/lab_pin.sym} 2700 1780 0 0 {name=l336 lab=b2_gp}
C {devices/lab_pin.sym} 2740 1810 2 0 {name=l337 lab=PLATEB2}
C {devices/lab_pin.sym} 2740 1780 2 0 {name=l338 lab=VIN}
T {last PMOS sized so that both plates cross at mid-swing at tt} 2660 1830 0 0 0.2 0.2 {}
