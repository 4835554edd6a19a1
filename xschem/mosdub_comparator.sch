v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=VIN}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=GND}
C {devices/ipin.sym} -200 -110 0 0 {name=p4 lab=TAP}
C {devices/ipin.sym} -200 -80 0 0 {name=p5 lab=VREF}
C {devices/ipin.sym} -200 -50 0 0 {name=p6 lab=TICK}
C {devices/opin.sym} -200 -20 0 0 {name=p7 lab=ABOVE}
C {devices/opin.sym} -200 10 0 0 {name=p8 lab=VALID}
T {Reference decoupling. VREF arrives through about 10 kohm, so without it the kickback of the input pair moves VREF far more than the compensated TAP.} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Cref model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l1 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 0 230 0 1 {name=l2 sig_type=std_logic lab=GND}
T {22 x 22 um, about 1 pF, matches the capacitance that the divider puts on TAP} 60 180 0 0 0.2 0.2 {}
T {Strobe input, VIN domain. Only the level shifter gates load TICK and tick_bar.} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mtick_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l4 sig_type=std_logic lab=TICK}
C {devices/lab_pin.sym} 20 630 0 1 {name=l5 sig_type=std_logic lab=tick_bar}
C {devices/lab_pin.sym} 20 600 0 1 {name=l6 sig_type=std_logic lab=VIN}
T {0.42/0.15 um, minimum size, drives one level shifter gate} 100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Mtick_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l7 sig_type=std_logic lab=tick_bar}
C {devices/lab_pin.sym} 580 600 0 0 {name=l8 sig_type=std_logic lab=TICK}
C {devices/lab_pin.sym} 620 630 0 1 {name=l9 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 620 600 0 1 {name=l10 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 700 580 0 0 0.2 0.2 {}
T {Strobe level shifter. Cross-coupled, so it draws current only while it switches.} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mshift_a L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l11 sig_type=std_logic lab=shift_low}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l12 sig_type=std_logic lab=TICK}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l13 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l14 sig_type=std_logic lab=GND}
T {0.84/0.15 um, W 0.84 u at 1.1 V gate drive overpowers the 0.5 u long PMOS} 100 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=Mshift_b L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l15 sig_type=std_logic lab=shift_high}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l16 sig_type=std_logic lab=tick_bar}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l17 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l18 sig_type=std_logic lab=GND}
T {0.84/0.15 um, matched to XMshift_a} 700 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=Mshift_pa L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l19 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l20 sig_type=std_logic lab=shift_high}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l21 sig_type=std_logic lab=shift_low}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l22 sig_type=std_logic lab=VOUT}
T {0.42/0.5 um, L 0.5 u keeps the pull-up weak against the NMOS} 1300 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=Mshift_pb L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l23 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l24 sig_type=std_logic lab=shift_low}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l25 sig_type=std_logic lab=shift_high}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l26 sig_type=std_logic lab=VOUT}
T {0.42/0.5 um, matched to XMshift_pa} 1900 980 0 0 0.2 0.2 {}
T {Strobe buffers. The latches open on strobe, and the StrongARM follows two inverters later, so the latches close before its outputs reset.} 0 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=Mstrobe_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l27 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l28 sig_type=std_logic lab=shift_low}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l29 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l30 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size} 100 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=Mstrobe_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l31 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l32 sig_type=std_logic lab=shift_low}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l33 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l34 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 700 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=Mstrobe_bar_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l35 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l36 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l37 sig_type=std_logic lab=strobe_bar}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l38 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size} 1300 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=Mstrobe_bar_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l39 sig_type=std_logic lab=strobe_bar}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l40 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l41 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l42 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1900 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=Mdelay_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l43 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l44 sig_type=std_logic lab=strobe_bar}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l45 sig_type=std_logic lab=strobe_delayed}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l46 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size, sets the latch-to-reset margin} 100 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=Mdelay_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l47 sig_type=std_logic lab=strobe_delayed}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l48 sig_type=std_logic lab=strobe_bar}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l49 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l50 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 700 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=Mclock_p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l51 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l52 sig_type=std_logic lab=strobe_delayed}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l53 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l54 sig_type=std_logic lab=VOUT}
T {0.84/0.15 um, W 0.84 u drives the tail and four reset gates} 1300 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=Mclock_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l55 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l56 sig_type=std_logic lab=strobe_delayed}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l57 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l58 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1900 1580 0 0 0.2 0.2 {}
T {PMOS-input StrongARM. clock_bar low evaluates, high resets every internal node to GND. side_below rises when TAP < VREF, side_above when TAP > VREF.} 0 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=Mtail L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l59 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l60 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l61 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l62 sig_type=std_logic lab=VOUT}
T {1/0.15 um, W 1 u keeps the tail drop small at 1 mV overdrive} 100 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=Minput_tap L=0.5 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l64 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l65 sig_type=std_logic lab=drain_tap}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l66 sig_type=std_logic lab=VOUT}
T {2/0.5 um, 2 x 0.5 u: about 1 um2 a side for an offset near 10 mV} 700 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=Minput_ref L=0.5 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l68 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l69 sig_type=std_logic lab=drain_ref}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l70 sig_type=std_logic lab=VOUT}
T {2/0.5 um, matched to XMinput_tap} 1300 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=Mlatch_pb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l71 sig_type=std_logic lab=drain_tap}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l72 sig_type=std_logic lab=side_above}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l73 sig_type=std_logic lab=side_below}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l74 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size} 1900 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=Mlatch_pa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l75 sig_type=std_logic lab=drain_ref}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l76 sig_type=std_logic lab=side_below}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l77 sig_type=std_logic lab=side_above}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l78 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size} 100 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=Mlatch_nb L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l79 sig_type=std_logic lab=side_below}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l80 sig_type=std_logic lab=side_above}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l81 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l82 sig_type=std_logic lab=GND}
T {0.84/0.15 um, W 0.84 u sets the metastable level under the detector threshold} 700 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=Mlatch_na L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l83 sig_type=std_logic lab=side_above}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l84 sig_type=std_logic lab=side_below}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l85 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l86 sig_type=std_logic lab=GND}
T {0.84/0.15 um, matched to XMlatch_nb} 1300 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=Mreset_tap L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l87 sig_type=std_logic lab=drain_tap}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l88 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1820 2230 0 1 {name=l89 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1820 2200 0 1 {name=l90 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1900 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=Mreset_ref L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l91 sig_type=std_logic lab=drain_ref}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l92 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l93 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l94 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 100 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=Mreset_below L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l95 sig_type=std_logic lab=side_below}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l96 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l97 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l98 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 700 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=Mreset_above L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l99 sig_type=std_logic lab=side_above}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l100 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l101 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l102 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1300 2380 0 0 0.2 0.2 {}
T {Decision detectors. A strong PMOS and a long NMOS put the threshold above the common-mode level that both outputs reach before they split.} 0 2700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=Mdetect_below_p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l103 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l104 sig_type=std_logic lab=side_below}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l105 sig_type=std_logic lab=below_bar}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l106 sig_type=std_logic lab=VOUT}
T {0.84/0.15 um, W 0.84 u against a long NMOS raises the threshold} 100 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2800 0 0 {name=Mdetect_below_n L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2770 0 1 {name=l107 sig_type=std_logic lab=below_bar}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l108 sig_type=std_logic lab=side_below}
C {devices/lab_pin.sym} 620 2830 0 1 {name=l109 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 620 2800 0 1 {name=l110 sig_type=std_logic lab=GND}
T {0.42/0.5 um, L 0.5 u raises the threshold} 700 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2800 0 0 {name=Mdetect_above_p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 1 {name=l111 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l112 sig_type=std_logic lab=side_above}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l113 sig_type=std_logic lab=above_bar}
C {devices/lab_pin.sym} 1220 2800 0 1 {name=l114 sig_type=std_logic lab=VOUT}
T {0.84/0.15 um, matched to XMdetect_below_p} 1300 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2800 0 0 {name=Mdetect_above_n L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2770 0 1 {name=l115 sig_type=std_logic lab=above_bar}
C {devices/lab_pin.sym} 1780 2800 0 0 {name=l116 sig_type=std_logic lab=side_above}
C {devices/lab_pin.sym} 1820 2830 0 1 {name=l117 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1820 2800 0 1 {name=l118 sig_type=std_logic lab=GND}
T {0.42/0.5 um, matched to XMdetect_below_n} 1900 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=Mdecided_pb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l119 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l120 sig_type=std_logic lab=below_bar}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l121 sig_type=std_logic lab=decided}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l122 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size} 100 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3000 0 0 {name=Mdecided_pa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2970 0 1 {name=l123 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l124 sig_type=std_logic lab=above_bar}
C {devices/lab_pin.sym} 620 3030 0 1 {name=l125 sig_type=std_logic lab=decided}
C {devices/lab_pin.sym} 620 3000 0 1 {name=l126 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size} 700 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=Mdecided_nb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=l127 sig_type=std_logic lab=decided}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l128 sig_type=std_logic lab=below_bar}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=l129 sig_type=std_logic lab=decided_stack}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l130 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1300 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3000 0 0 {name=Mdecided_na L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2970 0 1 {name=l131 sig_type=std_logic lab=decided_stack}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=l132 sig_type=std_logic lab=above_bar}
C {devices/lab_pin.sym} 1820 3030 0 1 {name=l133 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1820 3000 0 1 {name=l134 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1900 2980 0 0 0.2 0.2 {}
T {VALID latch. Transparent while strobe is high, so it clears as the strobe rises and sets on a decision.} 0 3300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3400 0 0 {name=Mvalid_pass_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l135 sig_type=std_logic lab=valid_hold}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l136 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l137 sig_type=std_logic lab=decided}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l138 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 100 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3400 0 0 {name=Mvalid_pass_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3370 0 1 {name=l139 sig_type=std_logic lab=decided}
C {devices/lab_pin.sym} 580 3400 0 0 {name=l140 sig_type=std_logic lab=strobe_bar}
C {devices/lab_pin.sym} 620 3430 0 1 {name=l141 sig_type=std_logic lab=valid_hold}
C {devices/lab_pin.sym} 620 3400 0 1 {name=l142 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size} 700 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3400 0 0 {name=Mvalid_inv_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3370 0 1 {name=l143 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l144 sig_type=std_logic lab=valid_hold}
C {devices/lab_pin.sym} 1220 3430 0 1 {name=l145 sig_type=std_logic lab=valid_hold_bar}
C {devices/lab_pin.sym} 1220 3400 0 1 {name=l146 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size} 1300 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3400 0 0 {name=Mvalid_inv_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3370 0 1 {name=l147 sig_type=std_logic lab=valid_hold_bar}
C {devices/lab_pin.sym} 1780 3400 0 0 {name=l148 sig_type=std_logic lab=valid_hold}
C {devices/lab_pin.sym} 1820 3430 0 1 {name=l149 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1820 3400 0 1 {name=l150 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1900 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=Mvalid_keep_pc L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l151 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l152 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l153 sig_type=std_logic lab=valid_keep_p}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l154 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size} 100 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3600 0 0 {name=Mvalid_keep_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3570 0 1 {name=l155 sig_type=std_logic lab=valid_keep_p}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l156 sig_type=std_logic lab=valid_hold_bar}
C {devices/lab_pin.sym} 620 3630 0 1 {name=l157 sig_type=std_logic lab=valid_hold}
C {devices/lab_pin.sym} 620 3600 0 1 {name=l158 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size} 700 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3600 0 0 {name=Mvalid_keep_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3570 0 1 {name=l159 sig_type=std_logic lab=valid_hold}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l160 sig_type=std_logic lab=valid_hold_bar}
C {devices/lab_pin.sym} 1220 3630 0 1 {name=l161 sig_type=std_logic lab=valid_keep_n}
C {devices/lab_pin.sym} 1220 3600 0 1 {name=l162 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1300 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3600 0 0 {name=Mvalid_keep_nc L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3570 0 1 {name=l163 sig_type=std_logic lab=valid_keep_n}
C {devices/lab_pin.sym} 1780 3600 0 0 {name=l164 sig_type=std_logic lab=strobe_bar}
C {devices/lab_pin.sym} 1820 3630 0 1 {name=l165 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1820 3600 0 1 {name=l166 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1900 3580 0 0 0.2 0.2 {}
T {ABOVE latch. A NAND set-reset pair holds the last decision, since both detector outputs sit high through the reset and while undecided.} 0 3900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4000 0 0 {name=Mabove_set_pa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l167 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l168 sig_type=std_logic lab=above_bar}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l169 sig_type=std_logic lab=above_hold}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l170 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size} 100 3980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 4000 0 0 {name=Mabove_set_pq L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3970 0 1 {name=l171 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 580 4000 0 0 {name=l172 sig_type=std_logic lab=above_hold_bar}
C {devices/lab_pin.sym} 620 4030 0 1 {name=l173 sig_type=std_logic lab=above_hold}
C {devices/lab_pin.sym} 620 4000 0 1 {name=l174 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size} 700 3980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4000 0 0 {name=Mabove_set_na L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3970 0 1 {name=l175 sig_type=std_logic lab=above_hold}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l176 sig_type=std_logic lab=above_bar}
C {devices/lab_pin.sym} 1220 4030 0 1 {name=l177 sig_type=std_logic lab=above_set_stack}
C {devices/lab_pin.sym} 1220 4000 0 1 {name=l178 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1300 3980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4000 0 0 {name=Mabove_set_nq L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3970 0 1 {name=l179 sig_type=std_logic lab=above_set_stack}
C {devices/lab_pin.sym} 1780 4000 0 0 {name=l180 sig_type=std_logic lab=above_hold_bar}
C {devices/lab_pin.sym} 1820 4030 0 1 {name=l181 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1820 4000 0 1 {name=l182 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1900 3980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4200 0 0 {name=Mabove_clear_pb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l183 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l184 sig_type=std_logic lab=below_bar}
C {devices/lab_pin.sym} 20 4230 0 1 {name=l185 sig_type=std_logic lab=above_hold_bar}
C {devices/lab_pin.sym} 20 4200 0 1 {name=l186 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size} 100 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 4200 0 0 {name=Mabove_clear_pq L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 4170 0 1 {name=l187 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 580 4200 0 0 {name=l188 sig_type=std_logic lab=above_hold}
C {devices/lab_pin.sym} 620 4230 0 1 {name=l189 sig_type=std_logic lab=above_hold_bar}
C {devices/lab_pin.sym} 620 4200 0 1 {name=l190 sig_type=std_logic lab=VOUT}
T {0.42/0.15 um, minimum size} 700 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4200 0 0 {name=Mabove_clear_nb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 4170 0 1 {name=l191 sig_type=std_logic lab=above_hold_bar}
C {devices/lab_pin.sym} 1180 4200 0 0 {name=l192 sig_type=std_logic lab=below_bar}
C {devices/lab_pin.sym} 1220 4230 0 1 {name=l193 sig_type=std_logic lab=above_clear_stack}
C {devices/lab_pin.sym} 1220 4200 0 1 {name=l194 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1300 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4200 0 0 {name=Mabove_clear_nq L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 4170 0 1 {name=l195 sig_type=std_logic lab=above_clear_stack}
C {devices/lab_pin.sym} 1780 4200 0 0 {name=l196 sig_type=std_logic lab=above_hold}
C {devices/lab_pin.sym} 1820 4230 0 1 {name=l197 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1820 4200 0 1 {name=l198 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1900 4180 0 0 0.2 0.2 {}
T {Outputs, VIN domain. Two inverters from the held node, so a comparator without supply reads VALID = 0.} 0 4500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4600 0 0 {name=Mvalid_out1_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4570 0 1 {name=l199 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 4600 0 0 {name=l200 sig_type=std_logic lab=valid_hold}
C {devices/lab_pin.sym} 20 4630 0 1 {name=l201 sig_type=std_logic lab=valid_low_bar}
C {devices/lab_pin.sym} 20 4600 0 1 {name=l202 sig_type=std_logic lab=VIN}
T {0.42/0.15 um, minimum size} 100 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4600 0 0 {name=Mvalid_out1_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 4570 0 1 {name=l203 sig_type=std_logic lab=valid_low_bar}
C {devices/lab_pin.sym} 580 4600 0 0 {name=l204 sig_type=std_logic lab=valid_hold}
C {devices/lab_pin.sym} 620 4630 0 1 {name=l205 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 620 4600 0 1 {name=l206 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 700 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4600 0 0 {name=Mvalid_out2_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 4570 0 1 {name=l207 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1180 4600 0 0 {name=l208 sig_type=std_logic lab=valid_low_bar}
C {devices/lab_pin.sym} 1220 4630 0 1 {name=l209 sig_type=std_logic lab=VALID}
C {devices/lab_pin.sym} 1220 4600 0 1 {name=l210 sig_type=std_logic lab=VIN}
T {0.42/0.15 um, minimum size, one flip-flop input} 1300 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4600 0 0 {name=Mvalid_out2_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 4570 0 1 {name=l211 sig_type=std_logic lab=VALID}
C {devices/lab_pin.sym} 1780 4600 0 0 {name=l212 sig_type=std_logic lab=valid_low_bar}
C {devices/lab_pin.sym} 1820 4630 0 1 {name=l213 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1820 4600 0 1 {name=l214 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1900 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4800 0 0 {name=Mabove_out1_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4770 0 1 {name=l215 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l216 sig_type=std_logic lab=above_hold}
C {devices/lab_pin.sym} 20 4830 0 1 {name=l217 sig_type=std_logic lab=above_low_bar}
C {devices/lab_pin.sym} 20 4800 0 1 {name=l218 sig_type=std_logic lab=VIN}
T {0.42/0.15 um, minimum size} 100 4780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4800 0 0 {name=Mabove_out1_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 4770 0 1 {name=l219 sig_type=std_logic lab=above_low_bar}
C {devices/lab_pin.sym} 580 4800 0 0 {name=l220 sig_type=std_logic lab=above_hold}
C {devices/lab_pin.sym} 620 4830 0 1 {name=l221 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 620 4800 0 1 {name=l222 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 700 4780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4800 0 0 {name=Mabove_out2_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 4770 0 1 {name=l223 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1180 4800 0 0 {name=l224 sig_type=std_logic lab=above_low_bar}
C {devices/lab_pin.sym} 1220 4830 0 1 {name=l225 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 1220 4800 0 1 {name=l226 sig_type=std_logic lab=VIN}
T {0.42/0.15 um, minimum size, one flip-flop input} 1300 4780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4800 0 0 {name=Mabove_out2_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 4770 0 1 {name=l227 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 1780 4800 0 0 {name=l228 sig_type=std_logic lab=above_low_bar}
C {devices/lab_pin.sym} 1820 4830 0 1 {name=l229 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1820 4800 0 1 {name=l230 sig_type=std_logic lab=GND}
T {0.42/0.15 um, minimum size} 1900 4780 0 0 0.2 0.2 {}
