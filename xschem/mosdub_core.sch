v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doubler core slice} 0 -400 0 0 0.3 0.3 {}
T {One of five slices. Each slice carries about 30 uA, so a 16 pF flying capacitor a side moves 3 pC a packet.} 0 -360 0 0 0.3 0.3 {}
T {Typed out by xschem/mosdub_core.tcl. Edit the script, not this file.} 0 -320 0 0 0.2 0.2 {}
C {devices/iopin.sym} -100 -260 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -100 -230 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -100 -200 0 0 {name=p3 lab=FLY1}
C {devices/iopin.sym} -100 -170 0 0 {name=p4 lab=FLY2}
C {devices/iopin.sym} -100 -140 0 0 {name=p5 lab=GND}
T {NMOS pair in a deep n-well. Its p-well and n-well both tie to VIN, so the source never sees body effect at 1.1 V.} 0 0 0 0 0.3 0.3 {}
N 200 100 800 100 {lab=VOUT}
C {devices/lab_pin.sym} 200 100 0 0 {name=l1 sig_type=std_logic lab=VOUT}
N 200 500 800 500 {lab=VIN}
C {devices/lab_pin.sym} 200 500 0 0 {name=l2 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 1 {name=Mn1 L=0.15 W=4.8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4.8 um in two fingers recharges its node from VOUT - VIN back to VIN within a 15 ns plate edge. A total width of 5 um or more falls in bins whose u0 or Pclm is negative at some corner when ngspice bins by the total width (no hsa mode).} 230 355 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 400 0 0 {name=Mn2 L=0.15 W=4.8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4.8 um, matched to Mn1} 770 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 200 0 1 {name=Mp1 L=0.35 W=8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {Low-threshold device, because the standard 10 um switch gave only 157 uA from the pump at ss, 0 C and 1.1 V. 8 um by 0.35 um gives 229 uA there. 10 um adds only 8 uA for 25% more top-plate capacitance. The drain sits on the flying node for the smaller junction.} 230 155 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 200 0 0 {name=Mp2 L=0.35 W=8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {8 um by 0.35 um, matched to Mp1} 770 155 0 0 0.2 0.2 {}
N 300 100 300 170 {lab=VOUT}
N 700 100 700 170 {lab=VOUT}
N 300 230 300 370 {lab=FLY1}
N 700 230 700 370 {lab=FLY2}
N 300 430 300 500 {lab=VIN}
N 700 430 700 500 {lab=VIN}
N 300 400 260 400 {lab=VIN}
N 700 400 740 400 {lab=VIN}
N 260 400 260 500 {lab=VIN}
N 740 400 740 500 {lab=VIN}
N 300 200 270 200 {lab=NW1}
N 700 200 730 200 {lab=NW2}
C {devices/lab_pin.sym} 270 200 0 0 {name=l3 sig_type=std_logic lab=NW1}
C {devices/lab_pin.sym} 730 200 0 1 {name=l4 sig_type=std_logic lab=NW2}
N 340 200 360 200 {lab=FLY2}
N 660 200 640 200 {lab=FLY1}
N 340 400 360 400 {lab=FLY2}
N 660 400 640 400 {lab=FLY1}
N 360 200 360 400 {lab=FLY2}
N 640 200 640 400 {lab=FLY1}
N 300 280 400 280 {lab=FLY1}
N 700 280 600 280 {lab=FLY2}
N 400 280 600 320 {lab=FLY1}
N 600 280 400 320 {lab=FLY2}
N 600 320 640 320 {lab=FLY1}
N 400 320 360 320 {lab=FLY2}
N 300 340 240 340 {lab=FLY1}
N 700 340 760 340 {lab=FLY2}
C {devices/lab_pin.sym} 240 340 0 0 {name=l5 sig_type=std_logic lab=FLY1}
C {devices/lab_pin.sym} 760 340 0 1 {name=l6 sig_type=std_logic lab=FLY2}
T {Switch n-wells follow the higher of flying node and VOUT, so no drain or source junction forward-biases.} 0 700 0 0 0.3 0.3 {}
N 160 800 840 800 {lab=VOUT}
C {devices/lab_pin.sym} 160 800 0 0 {name=l7 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 280 1100 2 1 {name=Mw1a L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Minimum size, carries only n-well charge} 180 1055 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 900 0 0 {name=Mw1b L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Minimum size, carries only n-well charge} 180 855 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 2 0 {name=Mw2a L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Minimum size, carries only n-well charge} 820 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 900 0 1 {name=Mw2b L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Minimum size, carries only n-well charge} 820 855 0 0 0.2 0.2 {}
N 300 800 300 870 {lab=VOUT}
N 700 800 700 870 {lab=VOUT}
N 300 930 300 1070 {lab=NW1}
N 700 930 700 1070 {lab=NW2}
N 300 900 340 900 {lab=NW1}
N 700 900 660 900 {lab=NW2}
N 300 1100 340 1100 {lab=NW1}
N 700 1100 660 1100 {lab=NW2}
N 340 900 340 1100 {lab=NW1}
N 660 900 660 1100 {lab=NW2}
N 300 1000 340 1000 {lab=NW1}
N 700 1000 660 1000 {lab=NW2}
N 340 1000 380 1000 {lab=NW1}
N 660 1000 620 1000 {lab=NW2}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l8 sig_type=std_logic lab=NW1}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l9 sig_type=std_logic lab=NW2}
N 300 1130 300 1200 {lab=FLY1}
N 700 1130 700 1200 {lab=FLY2}
N 300 1200 200 1200 {lab=FLY1}
N 700 1200 800 1200 {lab=FLY2}
C {devices/lab_pin.sym} 200 1200 0 0 {name=l10 sig_type=std_logic lab=FLY1}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l11 sig_type=std_logic lab=FLY2}
N 260 900 240 900 {lab=FLY1}
N 740 900 760 900 {lab=FLY2}
N 240 900 240 1200 {lab=FLY1}
N 760 900 760 1200 {lab=FLY2}
N 260 1100 220 1100 {lab=VOUT}
N 740 1100 780 1100 {lab=VOUT}
N 220 1100 220 800 {lab=VOUT}
N 780 1100 780 800 {lab=VOUT}
T {No wire loads are drawn here. Simulations take them from the extracted layout of mosdub_pump.} 0 1350 0 0 0.3 0.3 {}
