v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doubler core slice} 0 -200 0 0 0.3 0.3 {}
T {One of five slices. Each slice carries about 30 uA, so a 16 pF flying capacitor a side moves 3 pC a packet.} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -100 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -100 -70 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -100 -40 0 0 {name=p3 lab=FLY1}
C {devices/iopin.sym} -100 -10 0 0 {name=p4 lab=FLY2}
C {devices/iopin.sym} -100 20 0 0 {name=p5 lab=GND}
T {NMOS pair in a deep n-well. Its p-well and n-well both tie to VIN, so the source never sees body effect at 1.1 V.} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=Mn1 L=0.15 W=6 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=FLY1}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=FLY2}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VIN}
T {6 um recharges its node from VOUT - VIN back to VIN within a 15 ns plate edge, which takes about 0.7 mA} 160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=Mn2 L=0.15 W=6 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5 sig_type=std_logic lab=FLY2}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=FLY1}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 sig_type=std_logic lab=VIN}
T {6 um, matched to Mn1} 560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=Mp1 L=0.15 W=10 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l9 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 80 300 0 0 {name=l10 sig_type=std_logic lab=FLY2}
C {devices/lab_pin.sym} 120 330 0 0 {name=l11 sig_type=std_logic lab=FLY1}
C {devices/lab_pin.sym} 120 300 0 0 {name=l12 sig_type=std_logic lab=NW1}
T {10 um gives about 600 ohm at 1.2 V drive and 10 ns on 16 pF. The drain sits on the flying node for the smaller junction.} 160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=Mp2 L=0.15 W=10 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l13 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 480 300 0 0 {name=l14 sig_type=std_logic lab=FLY1}
C {devices/lab_pin.sym} 520 330 0 0 {name=l15 sig_type=std_logic lab=FLY2}
C {devices/lab_pin.sym} 520 300 0 0 {name=l16 sig_type=std_logic lab=NW2}
T {10 um, matched to Mp1} 560 280 0 0 0.2 0.2 {}
T {Switch n-wells follow the higher of flying node and VOUT, so no drain or source junction forward-biases.} 0 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=Mw1a L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 0 {name=l17 sig_type=std_logic lab=FLY1}
C {devices/lab_pin.sym} 80 500 0 0 {name=l18 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 120 530 0 0 {name=l19 sig_type=std_logic lab=NW1}
C {devices/lab_pin.sym} 120 500 0 0 {name=l20 sig_type=std_logic lab=NW1}
T {Minimum size, carries only n-well charge} 160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 650 0 0 {name=Mw1b L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 620 0 0 {name=l21 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 80 650 0 0 {name=l22 sig_type=std_logic lab=FLY1}
C {devices/lab_pin.sym} 120 680 0 0 {name=l23 sig_type=std_logic lab=NW1}
C {devices/lab_pin.sym} 120 650 0 0 {name=l24 sig_type=std_logic lab=NW1}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=Mw2a L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l25 sig_type=std_logic lab=FLY2}
C {devices/lab_pin.sym} 480 500 0 0 {name=l26 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 520 530 0 0 {name=l27 sig_type=std_logic lab=NW2}
C {devices/lab_pin.sym} 520 500 0 0 {name=l28 sig_type=std_logic lab=NW2}
T {Minimum size, carries only n-well charge} 560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 650 0 0 {name=Mw2b L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 620 0 0 {name=l29 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 480 650 0 0 {name=l30 sig_type=std_logic lab=FLY2}
C {devices/lab_pin.sym} 520 680 0 0 {name=l31 sig_type=std_logic lab=NW2}
C {devices/lab_pin.sym} 520 650 0 0 {name=l32 sig_type=std_logic lab=NW2}
T {Wire loads, estimated} 0 760 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 850 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 820 0 0 {name=l33 sig_type=std_logic lab=FLY1}
C {devices/lab_pin.sym} 100 880 0 0 {name=l34 sig_type=std_logic lab=GND}
T {Flying node route to the capacitor bank} 140 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 850 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 820 0 0 {name=l35 sig_type=std_logic lab=FLY2}
C {devices/lab_pin.sym} 400 880 0 0 {name=l36 sig_type=std_logic lab=GND}
C {devices/capa.sym} 100 1000 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 970 0 0 {name=l37 sig_type=std_logic lab=NW1}
C {devices/lab_pin.sym} 100 1030 0 0 {name=l38 sig_type=std_logic lab=GND}
T {Switched n-well to substrate} 140 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1000 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 970 0 0 {name=l39 sig_type=std_logic lab=NW2}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l40 sig_type=std_logic lab=GND}
C {devices/capa.sym} 700 850 0 0 {name=Cw5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 820 0 0 {name=l41 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 700 880 0 0 {name=l42 sig_type=std_logic lab=GND}
T {Output strap of the slice} 740 840 0 0 0.2 0.2 {}
