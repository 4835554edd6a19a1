v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator} 0 -300 0 0 0.4 0.4 {}
T {Typed out by xschem/mosdub_comparator.tcl. Edit the script, not this file.} 0 -250 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=VIN}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=GND}
C {devices/ipin.sym} -200 -110 0 0 {name=p4 lab=TAP}
C {devices/ipin.sym} -200 -80 0 0 {name=p5 lab=VREF}
C {devices/ipin.sym} -200 -50 0 0 {name=p6 lab=TICK}
C {devices/opin.sym} -200 -20 0 0 {name=p7 lab=ABOVE}
C {devices/opin.sym} -200 10 0 0 {name=p8 lab=VALID}
T {Reference capacitor. The input pair kicks TAP and VREF alike at each strobe, so VREF carries the capacitance that gives it the same kick as TAP and the kickback adds no offset.} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=Cref model=cap_mim_m3_1 W=25.7 L=25.7 MF=1 spiceprefix=X}
T {25.7 x 25.7 um, 1.34 pF. TAP carries 1.40 pF (Cbottom 0.90 pF, Ctop 0.49 pF to VOUT, 10 fF wire). VREF recovers through its 10 kohm during the decision and TAP does not, so 4% less matches the kicks at the split at every corner.} 60 230 0 0 0.2 0.2 {}
N 0 220 0 190 {lab=VREF}
C {devices/lab_pin.sym} 0 190 0 1 {name=l1 sig_type=std_logic lab=VREF}
N 0 280 0 310 {lab=GND}
C {devices/lab_pin.sym} 0 310 0 1 {name=l2 sig_type=std_logic lab=GND}
T {Strobe input, VIN domain. Only the level shifter gates load TICK and tick_bar.} 0 500 0 0 0.3 0.3 {}
N 100 600 500 600 {lab=VIN}
C {devices/lab_pin.sym} 100 600 0 0 {name=l3 sig_type=std_logic lab=VIN}
N 100 1000 500 1000 {lab=GND}
C {devices/lab_pin.sym} 100 1000 0 0 {name=l4 sig_type=std_logic lab=GND}
N 300 600 300 670 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 280 700 0 0 {name=Mtick_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size, drives one level shifter gate} 350 655 0 0 0.2 0.2 {}
N 300 700 330 700 {lab=VIN}
C {devices/lab_pin.sym} 330 700 0 1 {name=l5 sig_type=std_logic lab=VIN}
N 300 730 300 870 {lab=tick_bar}
C {devices/lab_pin.sym} 300 800 0 1 {name=l6 sig_type=std_logic lab=tick_bar}
C {sky130_fd_pr/nfet_01v8.sym} 280 900 0 0 {name=Mtick_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 350 855 0 0 0.2 0.2 {}
N 300 900 330 900 {lab=GND}
C {devices/lab_pin.sym} 330 900 0 1 {name=l7 sig_type=std_logic lab=GND}
N 300 930 300 1000 {lab=GND}
N 260 700 240 700 {lab=TICK}
N 260 900 240 900 {lab=TICK}
N 240 700 240 900 {lab=TICK}
N 240 840 200 840 {lab=TICK}
C {devices/lab_pin.sym} 200 840 0 0 {name=l8 sig_type=std_logic lab=TICK}
T {Strobe level shifter. Cross-coupled, so it draws current only while it switches.} 0 1300 0 0 0.3 0.3 {}
N 100 1400 900 1400 {lab=VOUT}
C {devices/lab_pin.sym} 100 1400 0 0 {name=l9 sig_type=std_logic lab=VOUT}
N 100 1800 900 1800 {lab=GND}
C {devices/lab_pin.sym} 100 1800 0 0 {name=l10 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 280 1700 0 0 {name=Mshift_a L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 um, W 0.84 u at 1.1 V gate drive overpowers the 0.5 u long PMOS} 190 1655 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 1 {name=Mshift_b L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 um, matched to XMshift_a} 810 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1500 0 1 {name=Mshift_pa L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.5 um, L 0.5 u keeps the pull-up weak against the NMOS} 190 1455 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1500 0 0 {name=Mshift_pb L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.5 um, matched to XMshift_pa} 810 1455 0 0 0.2 0.2 {}
N 300 1400 300 1470 {lab=VOUT}
N 700 1400 700 1470 {lab=VOUT}
N 300 1530 300 1670 {lab=shift_low}
N 700 1530 700 1670 {lab=shift_high}
N 300 1730 300 1800 {lab=GND}
N 700 1730 700 1800 {lab=GND}
C {devices/lab_pin.sym} 300 1650 0 0 {name=l11 sig_type=std_logic lab=shift_low}
C {devices/lab_pin.sym} 700 1650 0 1 {name=l12 sig_type=std_logic lab=shift_high}
N 300 1500 270 1500 {lab=VOUT}
N 700 1500 730 1500 {lab=VOUT}
C {devices/lab_pin.sym} 270 1500 0 0 {name=l13 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 730 1500 0 1 {name=l14 sig_type=std_logic lab=VOUT}
N 300 1700 330 1700 {lab=GND}
N 700 1700 670 1700 {lab=GND}
C {devices/lab_pin.sym} 330 1700 0 1 {name=l15 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 670 1700 0 0 {name=l16 sig_type=std_logic lab=GND}
N 260 1700 220 1700 {lab=TICK}
N 740 1700 780 1700 {lab=tick_bar}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l17 sig_type=std_logic lab=TICK}
C {devices/lab_pin.sym} 780 1700 0 1 {name=l18 sig_type=std_logic lab=tick_bar}
N 340 1500 360 1500 {lab=shift_high}
N 660 1500 640 1500 {lab=shift_low}
N 360 1500 360 1620 {lab=shift_high}
N 640 1500 640 1620 {lab=shift_low}
N 300 1580 400 1580 {lab=shift_low}
N 700 1580 600 1580 {lab=shift_high}
N 400 1580 600 1620 {lab=shift_low}
N 600 1580 400 1620 {lab=shift_high}
N 600 1620 640 1620 {lab=shift_low}
N 400 1620 360 1620 {lab=shift_high}
T {Strobe buffers. The latches open on strobe, and the StrongARM follows two inverters later, so the latches close before its outputs reset.} 0 2100 0 0 0.3 0.3 {}
N 100 2200 2100 2200 {lab=VOUT}
C {devices/lab_pin.sym} 100 2200 0 0 {name=l19 sig_type=std_logic lab=VOUT}
N 100 2600 2100 2600 {lab=GND}
C {devices/lab_pin.sym} 100 2600 0 0 {name=l20 sig_type=std_logic lab=GND}
N 300 2200 300 2270 {lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 280 2300 0 0 {name=Mstrobe_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 350 2255 0 0 0.2 0.2 {}
N 300 2300 330 2300 {lab=VOUT}
C {devices/lab_pin.sym} 330 2300 0 1 {name=l21 sig_type=std_logic lab=VOUT}
N 300 2330 300 2470 {lab=strobe}
C {devices/lab_pin.sym} 300 2400 0 1 {name=l22 sig_type=std_logic lab=strobe}
C {sky130_fd_pr/nfet_01v8.sym} 280 2500 0 0 {name=Mstrobe_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 350 2455 0 0 0.2 0.2 {}
N 300 2500 330 2500 {lab=GND}
C {devices/lab_pin.sym} 330 2500 0 1 {name=l23 sig_type=std_logic lab=GND}
N 300 2530 300 2600 {lab=GND}
N 260 2300 240 2300 {lab=shift_low}
N 260 2500 240 2500 {lab=shift_low}
N 240 2300 240 2500 {lab=shift_low}
N 240 2440 200 2440 {lab=shift_low}
C {devices/lab_pin.sym} 200 2440 0 0 {name=l24 sig_type=std_logic lab=shift_low}
N 900 2200 900 2270 {lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 880 2300 0 0 {name=Mstrobe_bar_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 950 2255 0 0 0.2 0.2 {}
N 900 2300 930 2300 {lab=VOUT}
C {devices/lab_pin.sym} 930 2300 0 1 {name=l25 sig_type=std_logic lab=VOUT}
N 900 2330 900 2470 {lab=strobe_bar}
C {devices/lab_pin.sym} 900 2400 0 1 {name=l26 sig_type=std_logic lab=strobe_bar}
C {sky130_fd_pr/nfet_01v8.sym} 880 2500 0 0 {name=Mstrobe_bar_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 950 2455 0 0 0.2 0.2 {}
N 900 2500 930 2500 {lab=GND}
C {devices/lab_pin.sym} 930 2500 0 1 {name=l27 sig_type=std_logic lab=GND}
N 900 2530 900 2600 {lab=GND}
N 860 2300 840 2300 {lab=strobe}
N 860 2500 840 2500 {lab=strobe}
N 840 2300 840 2500 {lab=strobe}
N 300 2440 840 2440 {lab=strobe}
N 1500 2200 1500 2270 {lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2300 0 0 {name=Mdelay_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size, sets the latch-to-reset margin} 1550 2255 0 0 0.2 0.2 {}
N 1500 2300 1530 2300 {lab=VOUT}
C {devices/lab_pin.sym} 1530 2300 0 1 {name=l28 sig_type=std_logic lab=VOUT}
N 1500 2330 1500 2470 {lab=strobe_delayed}
C {devices/lab_pin.sym} 1500 2400 0 1 {name=l29 sig_type=std_logic lab=strobe_delayed}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2500 0 0 {name=Mdelay_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1550 2455 0 0 0.2 0.2 {}
N 1500 2500 1530 2500 {lab=GND}
C {devices/lab_pin.sym} 1530 2500 0 1 {name=l30 sig_type=std_logic lab=GND}
N 1500 2530 1500 2600 {lab=GND}
N 1460 2300 1440 2300 {lab=strobe_bar}
N 1460 2500 1440 2500 {lab=strobe_bar}
N 1440 2300 1440 2500 {lab=strobe_bar}
N 900 2440 1440 2440 {lab=strobe_bar}
N 2100 2200 2100 2270 {lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2300 0 0 {name=Mclock_p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15 um, W 0.84 u drives the tail and four reset gates} 2150 2255 0 0 0.2 0.2 {}
N 2100 2300 2130 2300 {lab=VOUT}
C {devices/lab_pin.sym} 2130 2300 0 1 {name=l31 sig_type=std_logic lab=VOUT}
N 2100 2330 2100 2470 {lab=clock_bar}
C {devices/lab_pin.sym} 2100 2400 0 1 {name=l32 sig_type=std_logic lab=clock_bar}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2500 0 0 {name=Mclock_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 2150 2455 0 0 0.2 0.2 {}
N 2100 2500 2130 2500 {lab=GND}
C {devices/lab_pin.sym} 2130 2500 0 1 {name=l33 sig_type=std_logic lab=GND}
N 2100 2530 2100 2600 {lab=GND}
N 2060 2300 2040 2300 {lab=strobe_delayed}
N 2060 2500 2040 2500 {lab=strobe_delayed}
N 2040 2300 2040 2500 {lab=strobe_delayed}
N 1500 2440 2040 2440 {lab=strobe_delayed}
T {PMOS-input StrongARM. clock_bar low evaluates, high resets every internal node to GND. side_below rises when TAP < VREF, side_above when TAP > VREF.} 0 2900 0 0 0.3 0.3 {}
N 900 3000 1100 3000 {lab=VOUT}
C {devices/lab_pin.sym} 900 3000 0 0 {name=l34 sig_type=std_logic lab=VOUT}
N 100 3900 1900 3900 {lab=GND}
C {devices/lab_pin.sym} 100 3900 0 0 {name=l35 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 980 3100 0 0 {name=Mtail L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1/0.15 um, W 1 u keeps the tail drop small at 1 mV overdrive} 1050 3055 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 3300 0 0 {name=Minput_tap L=0.5 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/0.5 um, 2 x 0.5 u: about 1 um2 a side for an offset near 10 mV} 750 3255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 3300 0 1 {name=Minput_ref L=0.5 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/0.5 um, matched to XMinput_tap} 1350 3255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 3500 0 1 {name=Mlatch_pb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 140 3455 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 3500 0 0 {name=Mlatch_pa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1860 3455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3700 0 1 {name=Mlatch_nb L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 um, W 0.84 u sets the metastable level under the detector threshold} 140 3655 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 3700 0 0 {name=Mlatch_na L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 um, matched to XMlatch_nb} 1860 3655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 3780 0 0 {name=Mreset_tap L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 250 3735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 3780 0 1 {name=Mreset_ref L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1750 3735 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 3780 0 0 {name=Mreset_below L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 500 3735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1570 3780 0 1 {name=Mreset_above L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1500 3735 0 1 0.2 0.2 {}
N 1000 3070 1000 3000 {lab=VOUT}
N 1000 3130 1000 3200 {lab=tail}
N 700 3200 1300 3200 {lab=tail}
C {devices/lab_pin.sym} 850 3200 0 0 {name=l36 sig_type=std_logic lab=tail}
N 960 3100 920 3100 {lab=clock_bar}
C {devices/lab_pin.sym} 920 3100 0 0 {name=l37 sig_type=std_logic lab=clock_bar}
N 1000 3100 1030 3100 {lab=VOUT}
C {devices/lab_pin.sym} 1030 3100 0 1 {name=l38 sig_type=std_logic lab=VOUT}
N 700 3200 700 3270 {lab=tail}
N 1300 3200 1300 3270 {lab=tail}
N 700 3330 700 3470 {lab=drain_tap}
N 1300 3330 1300 3470 {lab=drain_ref}
N 700 3530 700 3670 {lab=side_below}
N 1300 3530 1300 3670 {lab=side_above}
N 700 3730 700 3900 {lab=GND}
N 1300 3730 1300 3900 {lab=GND}
N 660 3300 640 3300 {lab=TAP}
N 1340 3300 1360 3300 {lab=VREF}
C {devices/lab_pin.sym} 640 3300 0 0 {name=l39 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1360 3300 0 1 {name=l40 sig_type=std_logic lab=VREF}
N 700 3300 730 3300 {lab=VOUT}
N 1300 3300 1270 3300 {lab=VOUT}
C {devices/lab_pin.sym} 730 3300 0 1 {name=l41 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1270 3300 0 0 {name=l42 sig_type=std_logic lab=VOUT}
N 700 3500 670 3500 {lab=VOUT}
N 1300 3500 1330 3500 {lab=VOUT}
C {devices/lab_pin.sym} 670 3500 0 0 {name=l43 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1330 3500 0 1 {name=l44 sig_type=std_logic lab=VOUT}
N 700 3700 670 3700 {lab=GND}
N 1300 3700 1330 3700 {lab=GND}
C {devices/lab_pin.sym} 670 3700 0 0 {name=l45 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1330 3700 0 1 {name=l46 sig_type=std_logic lab=GND}
N 700 3400 200 3400 {lab=drain_tap}
N 1300 3400 1800 3400 {lab=drain_ref}
N 200 3400 200 3750 {lab=drain_tap}
N 1800 3400 1800 3750 {lab=drain_ref}
N 700 3560 450 3560 {lab=side_below}
N 1300 3560 1550 3560 {lab=side_above}
N 450 3560 450 3750 {lab=side_below}
N 1550 3560 1550 3750 {lab=side_above}
C {devices/lab_pin.sym} 620 3400 0 0 {name=l47 sig_type=std_logic lab=drain_tap}
C {devices/lab_pin.sym} 1380 3400 0 1 {name=l48 sig_type=std_logic lab=drain_ref}
C {devices/lab_pin.sym} 620 3560 0 0 {name=l49 sig_type=std_logic lab=side_below}
C {devices/lab_pin.sym} 1380 3560 0 1 {name=l50 sig_type=std_logic lab=side_above}
N 200 3810 200 3900 {lab=GND}
N 1800 3810 1800 3900 {lab=GND}
N 160 3780 140 3780 {lab=clock_bar}
N 1840 3780 1860 3780 {lab=clock_bar}
C {devices/lab_pin.sym} 140 3780 0 0 {name=l51 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1860 3780 0 1 {name=l52 sig_type=std_logic lab=clock_bar}
N 200 3780 230 3780 {lab=GND}
N 1800 3780 1770 3780 {lab=GND}
C {devices/lab_pin.sym} 230 3780 0 1 {name=l53 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1770 3780 0 0 {name=l54 sig_type=std_logic lab=GND}
N 450 3810 450 3900 {lab=GND}
N 1550 3810 1550 3900 {lab=GND}
N 410 3780 390 3780 {lab=clock_bar}
N 1590 3780 1610 3780 {lab=clock_bar}
C {devices/lab_pin.sym} 390 3780 0 0 {name=l55 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1610 3780 0 1 {name=l56 sig_type=std_logic lab=clock_bar}
N 450 3780 480 3780 {lab=GND}
N 1550 3780 1520 3780 {lab=GND}
C {devices/lab_pin.sym} 480 3780 0 1 {name=l57 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1520 3780 0 0 {name=l58 sig_type=std_logic lab=GND}
N 740 3500 760 3500 {lab=side_above}
N 1260 3500 1240 3500 {lab=side_below}
N 740 3700 760 3700 {lab=side_above}
N 1260 3700 1240 3700 {lab=side_below}
N 760 3500 760 3700 {lab=side_above}
N 1240 3500 1240 3700 {lab=side_below}
N 700 3580 800 3580 {lab=side_below}
N 1300 3580 1200 3580 {lab=side_above}
N 800 3580 1200 3620 {lab=side_below}
N 1200 3580 800 3620 {lab=side_above}
N 1200 3620 1240 3620 {lab=side_below}
N 800 3620 760 3620 {lab=side_above}
T {Decision detectors. A strong PMOS and a long NMOS put the threshold above the common-mode level that both outputs reach before they split.} 0 4100 0 0 0.3 0.3 {}
N 100 4200 1900 4200 {lab=VOUT}
C {devices/lab_pin.sym} 100 4200 0 0 {name=l59 sig_type=std_logic lab=VOUT}
N 100 4700 1900 4700 {lab=GND}
C {devices/lab_pin.sym} 100 4700 0 0 {name=l60 sig_type=std_logic lab=GND}
N 300 4200 300 4270 {lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 280 4300 0 0 {name=Mdetect_below_p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15 um, W 0.84 u against a long NMOS raises the threshold} 350 4255 0 0 0.2 0.2 {}
N 260 4300 220 4300 {lab=side_below}
C {devices/lab_pin.sym} 220 4300 0 0 {name=l61 sig_type=std_logic lab=side_below}
N 300 4300 330 4300 {lab=VOUT}
C {devices/lab_pin.sym} 330 4300 0 1 {name=l62 sig_type=std_logic lab=VOUT}
N 300 4330 300 4470 {lab=below_bar}
C {devices/lab_pin.sym} 300 4400 0 1 {name=l63 sig_type=std_logic lab=below_bar}
C {sky130_fd_pr/nfet_01v8.sym} 280 4500 0 0 {name=Mdetect_below_n L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.5 um, L 0.5 u raises the threshold} 350 4455 0 0 0.2 0.2 {}
N 260 4500 220 4500 {lab=side_below}
C {devices/lab_pin.sym} 220 4500 0 0 {name=l64 sig_type=std_logic lab=side_below}
N 300 4500 330 4500 {lab=GND}
C {devices/lab_pin.sym} 330 4500 0 1 {name=l65 sig_type=std_logic lab=GND}
N 300 4530 300 4700 {lab=GND}
N 900 4200 900 4270 {lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 880 4300 0 0 {name=Mdetect_above_p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15 um, matched to XMdetect_below_p} 950 4255 0 0 0.2 0.2 {}
N 860 4300 820 4300 {lab=side_above}
C {devices/lab_pin.sym} 820 4300 0 0 {name=l66 sig_type=std_logic lab=side_above}
N 900 4300 930 4300 {lab=VOUT}
C {devices/lab_pin.sym} 930 4300 0 1 {name=l67 sig_type=std_logic lab=VOUT}
N 900 4330 900 4470 {lab=above_bar}
C {devices/lab_pin.sym} 900 4400 0 1 {name=l68 sig_type=std_logic lab=above_bar}
C {sky130_fd_pr/nfet_01v8.sym} 880 4500 0 0 {name=Mdetect_above_n L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.5 um, matched to XMdetect_below_n} 950 4455 0 0 0.2 0.2 {}
N 860 4500 820 4500 {lab=side_above}
C {devices/lab_pin.sym} 820 4500 0 0 {name=l69 sig_type=std_logic lab=side_above}
N 900 4500 930 4500 {lab=GND}
C {devices/lab_pin.sym} 930 4500 0 1 {name=l70 sig_type=std_logic lab=GND}
N 900 4530 900 4700 {lab=GND}
N 1500 4200 1500 4270 {lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 1480 4300 0 0 {name=Mdecided_pb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1550 4255 0 0 0.2 0.2 {}
N 1460 4300 1420 4300 {lab=below_bar}
C {devices/lab_pin.sym} 1420 4300 0 0 {name=l71 sig_type=std_logic lab=below_bar}
N 1500 4300 1530 4300 {lab=VOUT}
C {devices/lab_pin.sym} 1530 4300 0 1 {name=l72 sig_type=std_logic lab=VOUT}
N 1500 4330 1500 4420 {lab=decided}
C {devices/lab_pin.sym} 1500 4375 0 1 {name=l73 sig_type=std_logic lab=decided}
C {sky130_fd_pr/pfet_01v8.sym} 1880 4300 0 0 {name=Mdecided_pa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1550 4405 0 0 0.2 0.2 {}
N 1460 4450 1420 4450 {lab=below_bar}
C {devices/lab_pin.sym} 1420 4450 0 0 {name=l74 sig_type=std_logic lab=below_bar}
N 1500 4450 1530 4450 {lab=GND}
C {devices/lab_pin.sym} 1530 4450 0 1 {name=l75 sig_type=std_logic lab=GND}
N 1500 4480 1500 4570 {lab=decided_stack}
C {devices/lab_pin.sym} 1500 4525 0 1 {name=l76 sig_type=std_logic lab=decided_stack}
C {sky130_fd_pr/nfet_01v8.sym} 1480 4450 0 0 {name=Mdecided_nb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1550 4555 0 0 0.2 0.2 {}
N 1460 4600 1420 4600 {lab=above_bar}
C {devices/lab_pin.sym} 1420 4600 0 0 {name=l77 sig_type=std_logic lab=above_bar}
N 1500 4600 1530 4600 {lab=GND}
C {devices/lab_pin.sym} 1530 4600 0 1 {name=l78 sig_type=std_logic lab=GND}
N 1500 4630 1500 4700 {lab=GND}
N 1900 4200 1900 4270 {lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 1480 4600 0 0 {name=Mdecided_na L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1950 4255 0 0 0.2 0.2 {}
N 1860 4300 1820 4300 {lab=above_bar}
C {devices/lab_pin.sym} 1820 4300 0 0 {name=l79 sig_type=std_logic lab=above_bar}
N 1900 4300 1930 4300 {lab=VOUT}
C {devices/lab_pin.sym} 1930 4300 0 1 {name=l80 sig_type=std_logic lab=VOUT}
N 1900 4330 1900 4375 {lab=decided}
N 1900 4375 1500 4375 {lab=decided}
T {VALID latch. Transparent while strobe is high, so it clears as the strobe rises and sets on a decision.} 0 4900 0 0 0.3 0.3 {}
N 700 5000 1700 5000 {lab=VOUT}
C {devices/lab_pin.sym} 700 5000 0 0 {name=l81 sig_type=std_logic lab=VOUT}
N 700 5700 1700 5700 {lab=GND}
C {devices/lab_pin.sym} 700 5700 0 0 {name=l82 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 280 5300 0 0 {name=Mvalid_pass_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 180 5255 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 5300 2 1 {name=Mvalid_pass_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 650 5255 0 0 0.2 0.2 {}
N 300 5270 300 5220 {lab=valid_hold}
N 300 5220 600 5220 {lab=valid_hold}
N 600 5220 600 5270 {lab=valid_hold}
C {devices/lab_pin.sym} 450 5220 0 1 {name=l83 sig_type=std_logic lab=valid_hold}
N 300 5330 300 5380 {lab=decided}
N 300 5380 600 5380 {lab=decided}
N 600 5380 600 5330 {lab=decided}
C {devices/lab_pin.sym} 450 5380 0 1 {name=l84 sig_type=std_logic lab=decided}
N 260 5300 220 5300 {lab=strobe}
C {devices/lab_pin.sym} 220 5300 0 0 {name=l85 sig_type=std_logic lab=strobe}
N 560 5300 520 5300 {lab=strobe_bar}
C {devices/lab_pin.sym} 520 5300 0 0 {name=l86 sig_type=std_logic lab=strobe_bar}
N 300 5300 330 5300 {lab=GND}
C {devices/lab_pin.sym} 330 5300 0 1 {name=l87 sig_type=std_logic lab=GND}
N 600 5300 630 5300 {lab=VOUT}
C {devices/lab_pin.sym} 630 5300 0 1 {name=l88 sig_type=std_logic lab=VOUT}
N 1000 5000 1000 5070 {lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 980 5100 0 0 {name=Mvalid_inv_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1050 5055 0 0 0.2 0.2 {}
N 1000 5100 1030 5100 {lab=VOUT}
C {devices/lab_pin.sym} 1030 5100 0 1 {name=l89 sig_type=std_logic lab=VOUT}
N 1000 5130 1000 5270 {lab=valid_hold_bar}
C {devices/lab_pin.sym} 1000 5200 0 1 {name=l90 sig_type=std_logic lab=valid_hold_bar}
C {sky130_fd_pr/nfet_01v8.sym} 980 5300 0 0 {name=Mvalid_inv_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1050 5255 0 0 0.2 0.2 {}
N 1000 5300 1030 5300 {lab=GND}
C {devices/lab_pin.sym} 1030 5300 0 1 {name=l91 sig_type=std_logic lab=GND}
N 1000 5330 1000 5400 {lab=GND}
N 960 5100 940 5100 {lab=valid_hold}
N 960 5300 940 5300 {lab=valid_hold}
N 940 5100 940 5300 {lab=valid_hold}
N 940 5240 900 5240 {lab=valid_hold}
C {devices/lab_pin.sym} 900 5240 0 0 {name=l92 sig_type=std_logic lab=valid_hold}
N 1000 5400 1000 5700 {lab=GND}
N 1600 5000 1600 5070 {lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 1580 5100 0 0 {name=Mvalid_keep_pc L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1650 5055 0 0 0.2 0.2 {}
N 1560 5100 1520 5100 {lab=strobe}
C {devices/lab_pin.sym} 1520 5100 0 0 {name=l93 sig_type=std_logic lab=strobe}
N 1600 5100 1630 5100 {lab=VOUT}
C {devices/lab_pin.sym} 1630 5100 0 1 {name=l94 sig_type=std_logic lab=VOUT}
N 1600 5130 1600 5220 {lab=valid_keep_p}
C {devices/lab_pin.sym} 1600 5175 0 1 {name=l95 sig_type=std_logic lab=valid_keep_p}
C {sky130_fd_pr/pfet_01v8.sym} 1580 5250 0 0 {name=Mvalid_keep_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1650 5205 0 0 0.2 0.2 {}
N 1560 5250 1520 5250 {lab=valid_hold_bar}
C {devices/lab_pin.sym} 1520 5250 0 0 {name=l96 sig_type=std_logic lab=valid_hold_bar}
N 1600 5250 1630 5250 {lab=VOUT}
C {devices/lab_pin.sym} 1630 5250 0 1 {name=l97 sig_type=std_logic lab=VOUT}
N 1600 5280 1600 5370 {lab=valid_hold}
C {devices/lab_pin.sym} 1600 5325 0 1 {name=l98 sig_type=std_logic lab=valid_hold}
C {sky130_fd_pr/nfet_01v8.sym} 1580 5400 0 0 {name=Mvalid_keep_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1650 5355 0 0 0.2 0.2 {}
N 1560 5400 1520 5400 {lab=valid_hold_bar}
C {devices/lab_pin.sym} 1520 5400 0 0 {name=l99 sig_type=std_logic lab=valid_hold_bar}
N 1600 5400 1630 5400 {lab=GND}
C {devices/lab_pin.sym} 1630 5400 0 1 {name=l100 sig_type=std_logic lab=GND}
N 1600 5430 1600 5520 {lab=valid_keep_n}
C {devices/lab_pin.sym} 1600 5475 0 1 {name=l101 sig_type=std_logic lab=valid_keep_n}
C {sky130_fd_pr/nfet_01v8.sym} 1580 5550 0 0 {name=Mvalid_keep_nc L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1650 5505 0 0 0.2 0.2 {}
N 1560 5550 1520 5550 {lab=strobe_bar}
C {devices/lab_pin.sym} 1520 5550 0 0 {name=l102 sig_type=std_logic lab=strobe_bar}
N 1600 5550 1630 5550 {lab=GND}
C {devices/lab_pin.sym} 1630 5550 0 1 {name=l103 sig_type=std_logic lab=GND}
N 1600 5580 1600 5700 {lab=GND}
T {ABOVE latch. A NAND set-reset pair holds the last decision, since both detector outputs sit high through the reset and while undecided.} 0 5900 0 0 0.3 0.3 {}
N 100 6000 1700 6000 {lab=VOUT}
C {devices/lab_pin.sym} 100 6000 0 0 {name=l104 sig_type=std_logic lab=VOUT}
N 100 6500 1700 6500 {lab=GND}
C {devices/lab_pin.sym} 100 6500 0 0 {name=l105 sig_type=std_logic lab=GND}
N 300 6000 300 6070 {lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 280 6100 0 0 {name=Mabove_set_pa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 350 6055 0 0 0.2 0.2 {}
N 260 6100 220 6100 {lab=above_bar}
C {devices/lab_pin.sym} 220 6100 0 0 {name=l106 sig_type=std_logic lab=above_bar}
N 300 6100 330 6100 {lab=VOUT}
C {devices/lab_pin.sym} 330 6100 0 1 {name=l107 sig_type=std_logic lab=VOUT}
N 300 6130 300 6220 {lab=above_hold}
C {devices/lab_pin.sym} 300 6175 0 1 {name=l108 sig_type=std_logic lab=above_hold}
C {sky130_fd_pr/pfet_01v8.sym} 680 6100 0 0 {name=Mabove_set_pq L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 350 6205 0 0 0.2 0.2 {}
N 260 6250 220 6250 {lab=above_bar}
C {devices/lab_pin.sym} 220 6250 0 0 {name=l109 sig_type=std_logic lab=above_bar}
N 300 6250 330 6250 {lab=GND}
C {devices/lab_pin.sym} 330 6250 0 1 {name=l110 sig_type=std_logic lab=GND}
N 300 6280 300 6370 {lab=above_set_stack}
C {devices/lab_pin.sym} 300 6325 0 1 {name=l111 sig_type=std_logic lab=above_set_stack}
C {sky130_fd_pr/nfet_01v8.sym} 280 6250 0 0 {name=Mabove_set_na L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 350 6355 0 0 0.2 0.2 {}
N 260 6400 220 6400 {lab=above_hold_bar}
C {devices/lab_pin.sym} 220 6400 0 0 {name=l112 sig_type=std_logic lab=above_hold_bar}
N 300 6400 330 6400 {lab=GND}
C {devices/lab_pin.sym} 330 6400 0 1 {name=l113 sig_type=std_logic lab=GND}
N 300 6430 300 6500 {lab=GND}
N 700 6000 700 6070 {lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 280 6400 0 0 {name=Mabove_set_nq L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 750 6055 0 0 0.2 0.2 {}
N 660 6100 620 6100 {lab=above_hold_bar}
C {devices/lab_pin.sym} 620 6100 0 0 {name=l114 sig_type=std_logic lab=above_hold_bar}
N 700 6100 730 6100 {lab=VOUT}
C {devices/lab_pin.sym} 730 6100 0 1 {name=l115 sig_type=std_logic lab=VOUT}
N 700 6130 700 6175 {lab=above_hold}
N 700 6175 300 6175 {lab=above_hold}
N 1200 6000 1200 6070 {lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 1180 6100 0 0 {name=Mabove_clear_pb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1250 6055 0 0 0.2 0.2 {}
N 1160 6100 1120 6100 {lab=below_bar}
C {devices/lab_pin.sym} 1120 6100 0 0 {name=l116 sig_type=std_logic lab=below_bar}
N 1200 6100 1230 6100 {lab=VOUT}
C {devices/lab_pin.sym} 1230 6100 0 1 {name=l117 sig_type=std_logic lab=VOUT}
N 1200 6130 1200 6220 {lab=above_hold_bar}
C {devices/lab_pin.sym} 1200 6175 0 1 {name=l118 sig_type=std_logic lab=above_hold_bar}
C {sky130_fd_pr/pfet_01v8.sym} 1580 6100 0 0 {name=Mabove_clear_pq L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1250 6205 0 0 0.2 0.2 {}
N 1160 6250 1120 6250 {lab=below_bar}
C {devices/lab_pin.sym} 1120 6250 0 0 {name=l119 sig_type=std_logic lab=below_bar}
N 1200 6250 1230 6250 {lab=GND}
C {devices/lab_pin.sym} 1230 6250 0 1 {name=l120 sig_type=std_logic lab=GND}
N 1200 6280 1200 6370 {lab=above_clear_stack}
C {devices/lab_pin.sym} 1200 6325 0 1 {name=l121 sig_type=std_logic lab=above_clear_stack}
C {sky130_fd_pr/nfet_01v8.sym} 1180 6250 0 0 {name=Mabove_clear_nb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1250 6355 0 0 0.2 0.2 {}
N 1160 6400 1120 6400 {lab=above_hold}
C {devices/lab_pin.sym} 1120 6400 0 0 {name=l122 sig_type=std_logic lab=above_hold}
N 1200 6400 1230 6400 {lab=GND}
C {devices/lab_pin.sym} 1230 6400 0 1 {name=l123 sig_type=std_logic lab=GND}
N 1200 6430 1200 6500 {lab=GND}
N 1600 6000 1600 6070 {lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 1180 6400 0 0 {name=Mabove_clear_nq L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1650 6055 0 0 0.2 0.2 {}
N 1560 6100 1520 6100 {lab=above_hold}
C {devices/lab_pin.sym} 1520 6100 0 0 {name=l124 sig_type=std_logic lab=above_hold}
N 1600 6100 1630 6100 {lab=VOUT}
C {devices/lab_pin.sym} 1630 6100 0 1 {name=l125 sig_type=std_logic lab=VOUT}
N 1600 6130 1600 6175 {lab=above_hold_bar}
N 1600 6175 1200 6175 {lab=above_hold_bar}
T {Outputs, VIN domain. Two inverters from the held node, so a comparator without supply reads VALID = 0.} 0 6700 0 0 0.3 0.3 {}
N 100 6800 2100 6800 {lab=VIN}
C {devices/lab_pin.sym} 100 6800 0 0 {name=l126 sig_type=std_logic lab=VIN}
N 100 7200 2100 7200 {lab=GND}
C {devices/lab_pin.sym} 100 7200 0 0 {name=l127 sig_type=std_logic lab=GND}
N 300 6800 300 6870 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 280 6900 0 0 {name=Mvalid_out1_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 350 6855 0 0 0.2 0.2 {}
N 300 6900 330 6900 {lab=VIN}
C {devices/lab_pin.sym} 330 6900 0 1 {name=l128 sig_type=std_logic lab=VIN}
N 300 6930 300 7070 {lab=valid_low_bar}
C {devices/lab_pin.sym} 300 7000 0 1 {name=l129 sig_type=std_logic lab=valid_low_bar}
C {sky130_fd_pr/nfet_01v8.sym} 280 7100 0 0 {name=Mvalid_out1_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 350 7055 0 0 0.2 0.2 {}
N 300 7100 330 7100 {lab=GND}
C {devices/lab_pin.sym} 330 7100 0 1 {name=l130 sig_type=std_logic lab=GND}
N 300 7130 300 7200 {lab=GND}
N 260 6900 240 6900 {lab=valid_hold}
N 260 7100 240 7100 {lab=valid_hold}
N 240 6900 240 7100 {lab=valid_hold}
N 240 7040 200 7040 {lab=valid_hold}
C {devices/lab_pin.sym} 200 7040 0 0 {name=l131 sig_type=std_logic lab=valid_hold}
N 900 6800 900 6870 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 880 6900 0 0 {name=Mvalid_out2_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size, one flip-flop input} 950 6855 0 0 0.2 0.2 {}
N 900 6900 930 6900 {lab=VIN}
C {devices/lab_pin.sym} 930 6900 0 1 {name=l132 sig_type=std_logic lab=VIN}
N 900 6930 900 7070 {lab=VALID}
C {devices/lab_pin.sym} 900 7000 0 1 {name=l133 sig_type=std_logic lab=VALID}
C {sky130_fd_pr/nfet_01v8.sym} 880 7100 0 0 {name=Mvalid_out2_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 950 7055 0 0 0.2 0.2 {}
N 900 7100 930 7100 {lab=GND}
C {devices/lab_pin.sym} 930 7100 0 1 {name=l134 sig_type=std_logic lab=GND}
N 900 7130 900 7200 {lab=GND}
N 860 6900 840 6900 {lab=valid_low_bar}
N 860 7100 840 7100 {lab=valid_low_bar}
N 840 6900 840 7100 {lab=valid_low_bar}
N 300 7040 840 7040 {lab=valid_low_bar}
N 1500 6800 1500 6870 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1480 6900 0 0 {name=Mabove_out1_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1550 6855 0 0 0.2 0.2 {}
N 1500 6900 1530 6900 {lab=VIN}
C {devices/lab_pin.sym} 1530 6900 0 1 {name=l135 sig_type=std_logic lab=VIN}
N 1500 6930 1500 7070 {lab=above_low_bar}
C {devices/lab_pin.sym} 1500 7000 0 1 {name=l136 sig_type=std_logic lab=above_low_bar}
C {sky130_fd_pr/nfet_01v8.sym} 1480 7100 0 0 {name=Mabove_out1_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 1550 7055 0 0 0.2 0.2 {}
N 1500 7100 1530 7100 {lab=GND}
C {devices/lab_pin.sym} 1530 7100 0 1 {name=l137 sig_type=std_logic lab=GND}
N 1500 7130 1500 7200 {lab=GND}
N 1460 6900 1440 6900 {lab=above_hold}
N 1460 7100 1440 7100 {lab=above_hold}
N 1440 6900 1440 7100 {lab=above_hold}
N 1440 7040 1400 7040 {lab=above_hold}
C {devices/lab_pin.sym} 1400 7040 0 0 {name=l138 sig_type=std_logic lab=above_hold}
N 2100 6800 2100 6870 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2080 6900 0 0 {name=Mabove_out2_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size, one flip-flop input} 2150 6855 0 0 0.2 0.2 {}
N 2100 6900 2130 6900 {lab=VIN}
C {devices/lab_pin.sym} 2130 6900 0 1 {name=l139 sig_type=std_logic lab=VIN}
N 2100 6930 2100 7070 {lab=ABOVE}
C {devices/lab_pin.sym} 2100 7000 0 1 {name=l140 sig_type=std_logic lab=ABOVE}
C {sky130_fd_pr/nfet_01v8.sym} 2080 7100 0 0 {name=Mabove_out2_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum size} 2150 7055 0 0 0.2 0.2 {}
N 2100 7100 2130 7100 {lab=GND}
C {devices/lab_pin.sym} 2130 7100 0 1 {name=l141 sig_type=std_logic lab=GND}
N 2100 7130 2100 7200 {lab=GND}
N 2060 6900 2040 6900 {lab=above_low_bar}
N 2060 7100 2040 7100 {lab=above_low_bar}
N 2040 6900 2040 7100 {lab=above_low_bar}
N 1500 7040 2040 7040 {lab=above_low_bar}
