v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trimmed output divider} 0 -260 0 0 0.3 0.3 {}
T {res_high_po string of identical 7.93 kohm units (0.35 um by 7 um), about 1 uA at 1.8 V. The tap sits at VREF when VOUT is on its threshold.} 0 -220 0 0 0.3 0.3 {}
T {Threshold = VREF (1 + Rtop / Rbot). Rbot is 76 units, so one unit in Rtop moves the threshold by VREF / 76 = 7.9 mV.} 0 -190 0 0 0.3 0.3 {}
T {The trim sees u = code + 16 (bit 4 inverted). At u = 15.5 Rtop is 152 units, so the thresholds centre on 1.800 V between codes -1 and 0.} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -100 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -100 -70 0 0 {name=p2 lab=VIN}
C {devices/iopin.sym} -100 -40 0 0 {name=p3 lab=GND}
C {devices/ipin.sym} -100 -10 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} -100 20 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -100 50 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -100 80 0 0 {name=p7 lab=TRIM3}
C {devices/ipin.sym} -100 110 0 0 {name=p8 lab=TRIM4}
C {devices/opin.sym} -100 140 0 0 {name=p9 lab=TAP}
T {Trim segments at the VOUT end, where the PMOS switches see 1.7 V of gate drive. Each bit passes through exactly one switch, set or clear, so the switch string adds a constant.} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 300 0 0 {name=Rbit4[15:0] L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l1 sig_type=std_logic lab=VOUT,t4[14:0]}
C {devices/lab_pin.sym} 100 330 0 0 {name=l2 sig_type=std_logic lab=t4[14:0],m4}
C {devices/lab_pin.sym} 80 300 0 0 {name=l3 sig_type=std_logic lab=GND}
T {Bit 4, 16 units} 140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=Mthrough4 L=0.15 W=24 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l4 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 380 300 0 0 {name=l5 sig_type=std_logic lab=HI4}
C {devices/lab_pin.sym} 420 330 0 0 {name=l6 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 420 300 0 0 {name=l7 sig_type=std_logic lab=VOUT}
T {Switches 24 um, about 100 ohm each at 1.7 V drive. Narrower switches let their resistance change with the node voltage enough to stretch the step at code 0 past 7.95 mV.} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=Mbypass4 L=0.15 W=24 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l8 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 680 300 0 0 {name=l9 sig_type=std_logic lab=LO4}
C {devices/lab_pin.sym} 720 330 0 0 {name=l10 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 720 300 0 0 {name=l11 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 450 0 0 {name=Rbit3[7:0] L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 420 0 0 {name=l12 sig_type=std_logic lab=s4,t3[6:0]}
C {devices/lab_pin.sym} 100 480 0 0 {name=l13 sig_type=std_logic lab=t3[6:0],m3}
C {devices/lab_pin.sym} 80 450 0 0 {name=l14 sig_type=std_logic lab=GND}
T {Bit 3, 8 units} 140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=Mthrough3 L=0.15 W=24 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 0 {name=l15 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 380 450 0 0 {name=l16 sig_type=std_logic lab=LO3}
C {devices/lab_pin.sym} 420 480 0 0 {name=l17 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 420 450 0 0 {name=l18 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 700 450 0 0 {name=Mbypass3 L=0.15 W=24 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 420 0 0 {name=l19 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 680 450 0 0 {name=l20 sig_type=std_logic lab=HI3}
C {devices/lab_pin.sym} 720 480 0 0 {name=l21 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 720 450 0 0 {name=l22 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 600 0 0 {name=Rbit2[3:0] L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 570 0 0 {name=l23 sig_type=std_logic lab=s3,t2[2:0]}
C {devices/lab_pin.sym} 100 630 0 0 {name=l24 sig_type=std_logic lab=t2[2:0],m2}
C {devices/lab_pin.sym} 80 600 0 0 {name=l25 sig_type=std_logic lab=GND}
T {Bit 2, 4 units} 140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=Mthrough2 L=0.15 W=24 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l26 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l27 sig_type=std_logic lab=LO2}
C {devices/lab_pin.sym} 420 630 0 0 {name=l28 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 420 600 0 0 {name=l29 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=Mbypass2 L=0.15 W=24 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l30 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 680 600 0 0 {name=l31 sig_type=std_logic lab=HI2}
C {devices/lab_pin.sym} 720 630 0 0 {name=l32 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 720 600 0 0 {name=l33 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 750 0 0 {name=Rbit1[1:0] L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 720 0 0 {name=l34 sig_type=std_logic lab=s2,t1[0:0]}
C {devices/lab_pin.sym} 100 780 0 0 {name=l35 sig_type=std_logic lab=t1[0:0],m1}
C {devices/lab_pin.sym} 80 750 0 0 {name=l36 sig_type=std_logic lab=GND}
T {Bit 1, 2 units} 140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=Mthrough1 L=0.15 W=24 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=l37 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 380 750 0 0 {name=l38 sig_type=std_logic lab=LO1}
C {devices/lab_pin.sym} 420 780 0 0 {name=l39 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 420 750 0 0 {name=l40 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 700 750 0 0 {name=Mbypass1 L=0.15 W=24 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 720 0 0 {name=l41 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 680 750 0 0 {name=l42 sig_type=std_logic lab=HI1}
C {devices/lab_pin.sym} 720 780 0 0 {name=l43 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 720 750 0 0 {name=l44 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 900 0 0 {name=Rbit0 L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 870 0 0 {name=l45 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 100 930 0 0 {name=l46 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 80 900 0 0 {name=l47 sig_type=std_logic lab=GND}
T {Bit 0, 1 unit} 140 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mthrough0 L=0.15 W=24 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l48 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 380 900 0 0 {name=l49 sig_type=std_logic lab=LO0}
C {devices/lab_pin.sym} 420 930 0 0 {name=l50 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 420 900 0 0 {name=l51 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 700 900 0 0 {name=Mbypass0 L=0.15 W=24 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 0 {name=l52 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 680 900 0 0 {name=l53 sig_type=std_logic lab=HI0}
C {devices/lab_pin.sym} 720 930 0 0 {name=l54 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 720 900 0 0 {name=l55 sig_type=std_logic lab=VOUT}
T {Fixed upper resistor. 136 units plus an adjust resistor of half a unit less the switch string.} 0 1050 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1130 0 0 {name=Rtop[135:0] L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1100 0 0 {name=l56 sig_type=std_logic lab=s0,f[134:0]}
C {devices/lab_pin.sym} 100 1160 0 0 {name=l57 sig_type=std_logic lab=f[134:0],f135}
C {devices/lab_pin.sym} 80 1130 0 0 {name=l58 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1130 0 0 {name=Radjust L=2.18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l59 sig_type=std_logic lab=f135}
C {devices/lab_pin.sym} 400 1160 0 0 {name=l60 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 380 1130 0 0 {name=l61 sig_type=std_logic lab=GND}
T {2.18 um gives 3.13 kohm, which with the switch string makes Rtop 152 units at u = 15.5} 440 1120 0 0 0.2 0.2 {}
T {Lower resistor, 76 units} 0 1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1360 0 0 {name=Rbottom[75:0] L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1330 0 0 {name=l62 sig_type=std_logic lab=TAP,b[74:0]}
C {devices/lab_pin.sym} 100 1390 0 0 {name=l63 sig_type=std_logic lab=b[74:0],GND}
C {devices/lab_pin.sym} 80 1360 0 0 {name=l64 sig_type=std_logic lab=GND}
T {Compensation. Ctop / Cbottom = Rbottom / Rtop = 1/2 so the tap follows VOUT at once and kickback lands on 1.5 pF. No plain filter sits on the tap.} 0 1510 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1590 0 0 {name=Ctop model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1560 0 0 {name=l65 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 100 1620 0 0 {name=l66 sig_type=std_logic lab=TAP}
T {0.5 pF across Rtop} 140 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1590 0 0 {name=Cbottom model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1560 0 0 {name=l67 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 400 1620 0 0 {name=l68 sig_type=std_logic lab=GND}
T {0.9 pF, with the comparator gates and wiring about 1 pF} 440 1580 0 0 0.2 0.2 {}
T {Level shifters, VIN to VOUT. Static and cross-coupled, so they draw no current once set.} 0 1740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=Minvp0 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l69 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l70 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l71 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l72 sig_type=std_logic lab=VIN}
T {Input inverters, minimum size} 60 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1940 0 0 {name=Minvn0 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1910 0 0 {name=l73 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} -20 1940 0 0 {name=l74 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l75 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 20 1940 0 0 {name=l76 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 300 1820 0 0 {name=Mlsp0a L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l77 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l78 sig_type=std_logic lab=HI0}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l79 sig_type=std_logic lab=LO0}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l80 sig_type=std_logic lab=VOUT}
T {Long 1 um PMOS lose to the 1 um NMOS at 1.1 V input} 360 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1820 0 0 {name=Mlsp0b L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l81 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l82 sig_type=std_logic lab=LO0}
C {devices/lab_pin.sym} 620 1850 0 0 {name=l83 sig_type=std_logic lab=HI0}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l84 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 300 1940 0 0 {name=Mlsn0a L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1910 0 0 {name=l85 sig_type=std_logic lab=LO0}
C {devices/lab_pin.sym} 280 1940 0 0 {name=l86 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l87 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 320 1940 0 0 {name=l88 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 1940 0 0 {name=Mlsn0b L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1910 0 0 {name=l89 sig_type=std_logic lab=HI0}
C {devices/lab_pin.sym} 580 1940 0 0 {name=l90 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l91 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 620 1940 0 0 {name=l92 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 900 1820 0 0 {name=Minvp1 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1790 0 0 {name=l93 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l94 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 920 1850 0 0 {name=l95 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 920 1820 0 0 {name=l96 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 900 1940 0 0 {name=Minvn1 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1910 0 0 {name=l97 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 880 1940 0 0 {name=l98 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l99 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 920 1940 0 0 {name=l100 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1820 0 0 {name=Mlsp1a L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 0 {name=l101 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l102 sig_type=std_logic lab=HI1}
C {devices/lab_pin.sym} 1220 1850 0 0 {name=l103 sig_type=std_logic lab=LO1}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l104 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1820 0 0 {name=Mlsp1b L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1790 0 0 {name=l105 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1480 1820 0 0 {name=l106 sig_type=std_logic lab=LO1}
C {devices/lab_pin.sym} 1520 1850 0 0 {name=l107 sig_type=std_logic lab=HI1}
C {devices/lab_pin.sym} 1520 1820 0 0 {name=l108 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1940 0 0 {name=Mlsn1a L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1910 0 0 {name=l109 sig_type=std_logic lab=LO1}
C {devices/lab_pin.sym} 1180 1940 0 0 {name=l110 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l111 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1220 1940 0 0 {name=l112 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1940 0 0 {name=Mlsn1b L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1910 0 0 {name=l113 sig_type=std_logic lab=HI1}
C {devices/lab_pin.sym} 1480 1940 0 0 {name=l114 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 1520 1970 0 0 {name=l115 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1520 1940 0 0 {name=l116 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1820 0 0 {name=Minvp2 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l117 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l118 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1820 1850 0 0 {name=l119 sig_type=std_logic lab=TRIMB2}
C {devices/lab_pin.sym} 1820 1820 0 0 {name=l120 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1940 0 0 {name=Minvn2 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1910 0 0 {name=l121 sig_type=std_logic lab=TRIMB2}
C {devices/lab_pin.sym} 1780 1940 0 0 {name=l122 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l123 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1820 1940 0 0 {name=l124 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1820 0 0 {name=Mlsp2a L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1790 0 0 {name=l125 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 2080 1820 0 0 {name=l126 sig_type=std_logic lab=HI2}
C {devices/lab_pin.sym} 2120 1850 0 0 {name=l127 sig_type=std_logic lab=LO2}
C {devices/lab_pin.sym} 2120 1820 0 0 {name=l128 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1820 0 0 {name=Mlsp2b L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1790 0 0 {name=l129 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 2380 1820 0 0 {name=l130 sig_type=std_logic lab=LO2}
C {devices/lab_pin.sym} 2420 1850 0 0 {name=l131 sig_type=std_logic lab=HI2}
C {devices/lab_pin.sym} 2420 1820 0 0 {name=l132 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1940 0 0 {name=Mlsn2a L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1910 0 0 {name=l133 sig_type=std_logic lab=LO2}
C {devices/lab_pin.sym} 2080 1940 0 0 {name=l134 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 2120 1970 0 0 {name=l135 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2120 1940 0 0 {name=l136 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1940 0 0 {name=Mlsn2b L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1910 0 0 {name=l137 sig_type=std_logic lab=HI2}
C {devices/lab_pin.sym} 2380 1940 0 0 {name=l138 sig_type=std_logic lab=TRIMB2}
C {devices/lab_pin.sym} 2420 1970 0 0 {name=l139 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2420 1940 0 0 {name=l140 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1820 0 0 {name=Minvp3 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1790 0 0 {name=l141 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2680 1820 0 0 {name=l142 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2720 1850 0 0 {name=l143 sig_type=std_logic lab=TRIMB3}
C {devices/lab_pin.sym} 2720 1820 0 0 {name=l144 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1940 0 0 {name=Minvn3 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1910 0 0 {name=l145 sig_type=std_logic lab=TRIMB3}
C {devices/lab_pin.sym} 2680 1940 0 0 {name=l146 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2720 1970 0 0 {name=l147 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2720 1940 0 0 {name=l148 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1820 0 0 {name=Mlsp3a L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1790 0 0 {name=l149 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 2980 1820 0 0 {name=l150 sig_type=std_logic lab=HI3}
C {devices/lab_pin.sym} 3020 1850 0 0 {name=l151 sig_type=std_logic lab=LO3}
C {devices/lab_pin.sym} 3020 1820 0 0 {name=l152 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1820 0 0 {name=Mlsp3b L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1790 0 0 {name=l153 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 3280 1820 0 0 {name=l154 sig_type=std_logic lab=LO3}
C {devices/lab_pin.sym} 3320 1850 0 0 {name=l155 sig_type=std_logic lab=HI3}
C {devices/lab_pin.sym} 3320 1820 0 0 {name=l156 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1940 0 0 {name=Mlsn3a L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1910 0 0 {name=l157 sig_type=std_logic lab=LO3}
C {devices/lab_pin.sym} 2980 1940 0 0 {name=l158 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3020 1970 0 0 {name=l159 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3020 1940 0 0 {name=l160 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1940 0 0 {name=Mlsn3b L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1910 0 0 {name=l161 sig_type=std_logic lab=HI3}
C {devices/lab_pin.sym} 3280 1940 0 0 {name=l162 sig_type=std_logic lab=TRIMB3}
C {devices/lab_pin.sym} 3320 1970 0 0 {name=l163 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3320 1940 0 0 {name=l164 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1820 0 0 {name=Minvp4 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1790 0 0 {name=l165 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3580 1820 0 0 {name=l166 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 3620 1850 0 0 {name=l167 sig_type=std_logic lab=TRIMB4}
C {devices/lab_pin.sym} 3620 1820 0 0 {name=l168 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1940 0 0 {name=Minvn4 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1910 0 0 {name=l169 sig_type=std_logic lab=TRIMB4}
C {devices/lab_pin.sym} 3580 1940 0 0 {name=l170 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 3620 1970 0 0 {name=l171 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3620 1940 0 0 {name=l172 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 3900 1820 0 0 {name=Mlsp4a L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 1790 0 0 {name=l173 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 3880 1820 0 0 {name=l174 sig_type=std_logic lab=HI4}
C {devices/lab_pin.sym} 3920 1850 0 0 {name=l175 sig_type=std_logic lab=LO4}
C {devices/lab_pin.sym} 3920 1820 0 0 {name=l176 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1820 0 0 {name=Mlsp4b L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1790 0 0 {name=l177 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 4180 1820 0 0 {name=l178 sig_type=std_logic lab=LO4}
C {devices/lab_pin.sym} 4220 1850 0 0 {name=l179 sig_type=std_logic lab=HI4}
C {devices/lab_pin.sym} 4220 1820 0 0 {name=l180 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1940 0 0 {name=Mlsn4a L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 1910 0 0 {name=l181 sig_type=std_logic lab=LO4}
C {devices/lab_pin.sym} 3880 1940 0 0 {name=l182 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 3920 1970 0 0 {name=l183 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3920 1940 0 0 {name=l184 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1940 0 0 {name=Mlsn4b L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1910 0 0 {name=l185 sig_type=std_logic lab=HI4}
C {devices/lab_pin.sym} 4180 1940 0 0 {name=l186 sig_type=std_logic lab=TRIMB4}
C {devices/lab_pin.sym} 4220 1970 0 0 {name=l187 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 4220 1940 0 0 {name=l188 sig_type=std_logic lab=GND}
T {Wire loads, estimated} 0 2120 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 2200 0 0 {name=Cwire1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 2170 0 0 {name=l189 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 100 2230 0 0 {name=l190 sig_type=std_logic lab=GND}
T {Tap route to the comparator} 140 2190 0 0 0.2 0.2 {}
