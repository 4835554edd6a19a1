v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge switch with its output detector} -300 -1000 0 0 0.5 0.5 {}
T {Typed out by xschem/mosdub_precharge.tcl. Edit the script, not this file.} -300 -1060 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -900 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -300 -870 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -300 -840 0 0 {name=p3 lab=GND}
C {devices/ipin.sym} -300 -810 0 0 {name=p4 lab=PRECHARGE}
C {devices/opin.sym} -300 -780 0 0 {name=p5 lab=CHARGED}
T {Switch and well selection. The well follows the higher of VIN and VOUT, and VIN while the switch is on.} 0 -1000 0 0 0.3 0.3 {}
N -20 -900 2020 -900 {lab=VIN}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l1 sig_type=std_logic lab=VIN}
N -20 -500 20 -500 {lab=VOUT}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=VOUT}
N 1980 -500 2020 -500 {lab=VOUT}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l3 sig_type=std_logic lab=VOUT}
N 20 -900 20 -730 {lab=VIN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -700 0 0 {name=Msw_a L=0.15 W=1000 nf=100 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt 1000/0.15 um in 10 um fingers, twice, half of the switch. The 4000 um charge 4.7 nF to 25 mV below VIN in 483 ns at ss, 0 C, 1.1 V, and the idle block draws 10 nA from VIN at ff, 70 C, 1.4 V (precharge bench)} 70 -720 0 0 0.2 0.2 {}
N -60 -700 -20 -700 {lab=gate}
C {devices/lab_pin.sym} -60 -700 0 0 {name=l4 sig_type=std_logic lab=gate}
N 20 -700 50 -700 {lab=well}
C {devices/lab_pin.sym} 50 -700 0 1 {name=l5 sig_type=std_logic lab=well}
N 20 -670 20 -500 {lab=VOUT}
N 2020 -900 2020 -730 {lab=VIN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -700 0 0 {name=Msw_b L=0.15 W=1000 nf=100 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {the other half. ngspice's default binning takes the whole width of a device, and its hvt bins end near 1000 um} 2070 -720 0 0 0.2 0.2 {}
N 1940 -700 1980 -700 {lab=gate}
C {devices/lab_pin.sym} 1940 -700 0 0 {name=l6 sig_type=std_logic lab=gate}
N 2020 -700 2050 -700 {lab=well}
C {devices/lab_pin.sym} 2050 -700 0 1 {name=l7 sig_type=std_logic lab=well}
N 2020 -670 2020 -500 {lab=VOUT}
N 520 -900 520 -730 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=Mwell_in L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/0.15 um, well to VIN while VIN is higher} 570 -720 0 0 0.2 0.2 {}
N 440 -700 480 -700 {lab=VOUT}
C {devices/lab_pin.sym} 440 -700 0 0 {name=l8 sig_type=std_logic lab=VOUT}
N 520 -700 550 -700 {lab=well}
C {devices/lab_pin.sym} 550 -700 0 1 {name=l9 sig_type=std_logic lab=well}
N 520 -670 520 -640 {lab=well}
C {devices/lab_pin.sym} 520 -640 0 1 {name=l10 sig_type=std_logic lab=well}
N 1020 -900 1020 -730 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=Mwell_on L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/0.15 um, holds the well at VIN while the switch is on and VIN and VOUT are close} 1070 -720 0 0 0.2 0.2 {}
N 940 -700 980 -700 {lab=gate}
C {devices/lab_pin.sym} 940 -700 0 0 {name=l11 sig_type=std_logic lab=gate}
N 1020 -700 1050 -700 {lab=well}
C {devices/lab_pin.sym} 1050 -700 0 1 {name=l12 sig_type=std_logic lab=well}
N 1020 -670 1020 -640 {lab=well}
C {devices/lab_pin.sym} 1020 -640 0 1 {name=l13 sig_type=std_logic lab=well}
N 1520 -760 1520 -730 {lab=VOUT}
C {devices/lab_pin.sym} 1520 -760 0 1 {name=l14 sig_type=std_logic lab=VOUT}
N 1520 -730 1520 -730 {lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=Mwell_out L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/0.15 um, well to VOUT while VOUT is higher} 1570 -720 0 0 0.2 0.2 {}
N 1440 -700 1480 -700 {lab=VIN}
C {devices/lab_pin.sym} 1440 -700 0 0 {name=l15 sig_type=std_logic lab=VIN}
N 1520 -700 1550 -700 {lab=well}
C {devices/lab_pin.sym} 1550 -700 0 1 {name=l16 sig_type=std_logic lab=well}
N 1520 -670 1520 -640 {lab=well}
C {devices/lab_pin.sym} 1520 -640 0 1 {name=l17 sig_type=std_logic lab=well}
T {Gate level shifter. The pull-down needs PRECHARGE and the detector together, so the switch stays off until the detector has seen VOUT low.} 0 -300 0 0 0.3 0.3 {}
N -20 -200 720 -200 {lab=well}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 sig_type=std_logic lab=well}
N -20 400 1420 400 {lab=GND}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=GND}
N 20 -200 20 -80 {lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=Mpull_gate L=0.3 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5/0.3 um, weak pull-up, long so that the pull-down stack wins} 70 -70 0 0 0.2 0.2 {}
N -60 -50 -20 -50 {lab=gate_b}
C {devices/lab_pin.sym} -60 -50 0 0 {name=l20 sig_type=std_logic lab=gate_b}
N 20 -50 50 -50 {lab=well}
C {devices/lab_pin.sym} 50 -50 0 1 {name=l21 sig_type=std_logic lab=well}
N 20 -20 20 70 {lab=gate}
C {devices/lab_pin.sym} 20 25 0 1 {name=l22 sig_type=std_logic lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mon_a L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/0.15 um, pulls the gate to a tenth of VIN in 39 ns at ss, 0 C, 1.1 V, so the switch is on for most of the two TICKDs} 70 80 0 0 0.2 0.2 {}
N -60 100 -20 100 {lab=PRECHARGE}
C {devices/lab_pin.sym} -60 100 0 0 {name=l23 sig_type=std_logic lab=PRECHARGE}
N 20 100 50 100 {lab=GND}
C {devices/lab_pin.sym} 50 100 0 1 {name=l24 sig_type=std_logic lab=GND}
N 20 130 20 220 {lab=on_mid}
C {devices/lab_pin.sym} 20 175 0 1 {name=l25 sig_type=std_logic lab=on_mid}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Mon_b L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/0.15 um, matched to Mon_a} 70 230 0 0 0.2 0.2 {}
N -60 250 -20 250 {lab=charging}
C {devices/lab_pin.sym} -60 250 0 0 {name=l26 sig_type=std_logic lab=charging}
N 20 250 50 250 {lab=GND}
C {devices/lab_pin.sym} 50 250 0 1 {name=l27 sig_type=std_logic lab=GND}
N 20 280 20 400 {lab=GND}
N 720 -200 720 -30 {lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mpull_gate_b L=0.3 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5/0.3 um, matched to Mpull_gate} 770 -20 0 0 0.2 0.2 {}
N 640 0 680 0 {lab=gate}
C {devices/lab_pin.sym} 640 0 0 0 {name=l28 sig_type=std_logic lab=gate}
N 720 0 750 0 {lab=well}
C {devices/lab_pin.sym} 750 0 0 1 {name=l29 sig_type=std_logic lab=well}
N 720 30 720 170 {lab=gate_b}
C {devices/lab_pin.sym} 720 100 0 1 {name=l30 sig_type=std_logic lab=gate_b}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=Moff_a L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/0.15 um, turns the switch off when PRECHARGE falls} 770 180 0 0 0.2 0.2 {}
N 640 200 680 200 {lab=precharge_b}
C {devices/lab_pin.sym} 640 200 0 0 {name=l31 sig_type=std_logic lab=precharge_b}
N 720 200 750 200 {lab=GND}
C {devices/lab_pin.sym} 750 200 0 1 {name=l32 sig_type=std_logic lab=GND}
N 720 230 720 400 {lab=GND}
N 1420 40 1420 70 {lab=gate_b}
C {devices/lab_pin.sym} 1420 40 0 1 {name=l33 sig_type=std_logic lab=gate_b}
N 1420 70 1420 70 {lab=gate_b}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=Moff_b L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/0.15 um, turns the switch off when the detector sees VOUT near VIN} 1470 80 0 0 0.2 0.2 {}
N 1340 100 1380 100 {lab=charging_b}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l34 sig_type=std_logic lab=charging_b}
N 1420 100 1450 100 {lab=GND}
C {devices/lab_pin.sym} 1450 100 0 1 {name=l35 sig_type=std_logic lab=GND}
N 1420 130 1420 400 {lab=GND}
T {Detector. Mdiode and Msense compare VOUT with VIN at 16 times the current density in Msense, which puts the trip about 0.1 V below VIN. sense is cleared while PRECHARGE is low.} 0 600 0 0 0.3 0.3 {}
N -20 700 2120 700 {lab=VIN}
C {devices/lab_pin.sym} -20 700 0 0 {name=l36 sig_type=std_logic lab=VIN}
N -20 1500 2820 1500 {lab=GND}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l37 sig_type=std_logic lab=GND}
N 20 700 20 936 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 0 966 0 0 {name=Mref_p L=4 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/4 um, long, sets a bias of tens of nA while PRECHARGE is high} 70 946 0 0 0.2 0.2 {}
N -60 966 -20 966 {lab=precharge_b}
C {devices/lab_pin.sym} -60 966 0 0 {name=l38 sig_type=std_logic lab=precharge_b}
N 20 966 50 966 {lab=VIN}
C {devices/lab_pin.sym} 50 966 0 1 {name=l39 sig_type=std_logic lab=VIN}
N 20 996 20 1203 {lab=bias}
C {devices/lab_pin.sym} 20 1099 0 1 {name=l40 sig_type=std_logic lab=bias}
C {sky130_fd_pr/nfet_01v8.sym} 0 1233 0 0 {name=Mref_n L=1 W=1.68 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.68/1 um in four 0.42 um fingers, mirror reference} 70 1213 0 0 0.2 0.2 {}
N -60 1233 -20 1233 {lab=bias}
C {devices/lab_pin.sym} -60 1233 0 0 {name=l41 sig_type=std_logic lab=bias}
N 20 1233 50 1233 {lab=GND}
C {devices/lab_pin.sym} 50 1233 0 1 {name=l42 sig_type=std_logic lab=GND}
N 20 1263 20 1500 {lab=GND}
N 720 1040 720 1070 {lab=bias}
C {devices/lab_pin.sym} 720 1040 0 1 {name=l43 sig_type=std_logic lab=bias}
N 720 1070 720 1070 {lab=bias}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=Mref_off L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, grounds the bias while PRECHARGE is low, so the detector draws nothing} 770 1080 0 0 0.2 0.2 {}
N 640 1100 680 1100 {lab=precharge_b}
C {devices/lab_pin.sym} 640 1100 0 0 {name=l44 sig_type=std_logic lab=precharge_b}
N 720 1100 750 1100 {lab=GND}
C {devices/lab_pin.sym} 750 1100 0 1 {name=l45 sig_type=std_logic lab=GND}
N 720 1130 720 1500 {lab=GND}
T {Mdiode sits on VOUT, in its own well at VOUT.} 1400 1600 0 0 0.2 0.2 {}
N 1380 1700 1420 1700 {lab=VOUT}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l46 sig_type=std_logic lab=VOUT}
N 1420 1700 1420 1870 {lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1900 0 0 {name=Mdiode L=0.5 W=8 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8/0.5 um in four fingers, four times Msense, weak inversion at its bias} 1470 1880 0 0 0.2 0.2 {}
N 1340 1900 1380 1900 {lab=x}
C {devices/lab_pin.sym} 1340 1900 0 0 {name=l47 sig_type=std_logic lab=x}
N 1420 1900 1450 1900 {lab=VOUT}
C {devices/lab_pin.sym} 1450 1900 0 1 {name=l48 sig_type=std_logic lab=VOUT}
N 1420 1930 1420 2070 {lab=x}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l49 sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=Msink_x L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/1 um, one finger of the mirror, a quarter of the reference} 1470 2080 0 0 0.2 0.2 {}
N 1340 2100 1380 2100 {lab=bias}
C {devices/lab_pin.sym} 1340 2100 0 0 {name=l50 sig_type=std_logic lab=bias}
N 1420 2100 1450 2100 {lab=GND}
C {devices/lab_pin.sym} 1450 2100 0 1 {name=l51 sig_type=std_logic lab=GND}
N 1420 2130 1420 2300 {lab=GND}
N 1380 2300 1420 2300 {lab=GND}
C {devices/lab_pin.sym} 1380 2300 0 0 {name=l52 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2000 0 0 {name=Cx model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {5 x 5 um, about 60 fF. Holds x against the gate of Mdiode over its well at VOUT, which lifted x with a fast VOUT and tripped the detector at 0.5 V.} 1760 1980 0 0 0.2 0.2 {}
N 1700 1970 1700 1940 {lab=x}
C {devices/lab_pin.sym} 1700 1940 0 1 {name=l53 sig_type=std_logic lab=x}
N 1700 2030 1700 2060 {lab=GND}
C {devices/lab_pin.sym} 1700 2060 0 1 {name=l54 sig_type=std_logic lab=GND}
N 2120 700 2120 870 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=Msense L=0.5 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/0.5 um, a quarter of Mdiode} 2170 880 0 0 0.2 0.2 {}
N 2040 900 2080 900 {lab=x}
C {devices/lab_pin.sym} 2040 900 0 0 {name=l55 sig_type=std_logic lab=x}
N 2120 900 2150 900 {lab=VIN}
C {devices/lab_pin.sym} 2150 900 0 1 {name=l56 sig_type=std_logic lab=VIN}
N 2120 930 2120 1070 {lab=sense_mid}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l57 sig_type=std_logic lab=sense_mid}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=Menable L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, opens the sense branch while PRECHARGE is high} 2170 1080 0 0 0.2 0.2 {}
N 2040 1100 2080 1100 {lab=precharge_b}
C {devices/lab_pin.sym} 2040 1100 0 0 {name=l58 sig_type=std_logic lab=precharge_b}
N 2120 1100 2150 1100 {lab=VIN}
C {devices/lab_pin.sym} 2150 1100 0 1 {name=l59 sig_type=std_logic lab=VIN}
N 2120 1130 2120 1270 {lab=sense}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l60 sig_type=std_logic lab=sense}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=Msink_sense L=1 W=1.68 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.68/1 um in four fingers, four times Msink_x} 2170 1280 0 0 0.2 0.2 {}
N 2040 1300 2080 1300 {lab=bias}
C {devices/lab_pin.sym} 2040 1300 0 0 {name=l61 sig_type=std_logic lab=bias}
N 2120 1300 2150 1300 {lab=GND}
C {devices/lab_pin.sym} 2150 1300 0 1 {name=l62 sig_type=std_logic lab=GND}
N 2120 1330 2120 1500 {lab=GND}
N 2820 1040 2820 1070 {lab=sense}
C {devices/lab_pin.sym} 2820 1040 0 1 {name=l63 sig_type=std_logic lab=sense}
N 2820 1070 2820 1070 {lab=sense}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1100 0 0 {name=Mclear L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, holds sense low, in the state that keeps the switch off} 2870 1080 0 0 0.2 0.2 {}
N 2740 1100 2780 1100 {lab=precharge_b}
C {devices/lab_pin.sym} 2740 1100 0 0 {name=l64 sig_type=std_logic lab=precharge_b}
N 2820 1100 2850 1100 {lab=GND}
C {devices/lab_pin.sym} 2850 1100 0 1 {name=l65 sig_type=std_logic lab=GND}
N 2820 1130 2820 1500 {lab=GND}
T {Logic on VIN. CHARGED waits for armed_b, whose slow fall hides the cleared sense node while the detector starts.} 0 2500 0 0 0.3 0.3 {}
N -20 2600 2820 2600 {lab=VIN}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l66 sig_type=std_logic lab=VIN}
N -20 3200 4220 3200 {lab=GND}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l67 sig_type=std_logic lab=GND}
N 20 2600 20 2770 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=Minv_p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15 and 0.42/0.15 um, minimum inverter} 70 2780 0 0 0.2 0.2 {}
N -60 2800 -20 2800 {lab=PRECHARGE}
C {devices/lab_pin.sym} -60 2800 0 0 {name=l68 sig_type=std_logic lab=PRECHARGE}
N 20 2800 50 2800 {lab=VIN}
C {devices/lab_pin.sym} 50 2800 0 1 {name=l69 sig_type=std_logic lab=VIN}
N 20 2830 20 2970 {lab=precharge_b}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l70 sig_type=std_logic lab=precharge_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=Minv_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {} 70 2980 0 0 0.2 0.2 {}
N -60 3000 -20 3000 {lab=PRECHARGE}
C {devices/lab_pin.sym} -60 3000 0 0 {name=l71 sig_type=std_logic lab=PRECHARGE}
N 20 3000 50 3000 {lab=GND}
C {devices/lab_pin.sym} 50 3000 0 1 {name=l72 sig_type=std_logic lab=GND}
N 20 3030 20 3200 {lab=GND}
N 720 2600 720 2770 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 700 2800 0 0 {name=Mbuf1_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum, the only load on sense} 770 2780 0 0 0.2 0.2 {}
N 640 2800 680 2800 {lab=sense}
C {devices/lab_pin.sym} 640 2800 0 0 {name=l73 sig_type=std_logic lab=sense}
N 720 2800 750 2800 {lab=VIN}
C {devices/lab_pin.sym} 750 2800 0 1 {name=l74 sig_type=std_logic lab=VIN}
N 720 2830 720 2970 {lab=charging_b}
C {devices/lab_pin.sym} 720 2900 0 1 {name=l75 sig_type=std_logic lab=charging_b}
C {sky130_fd_pr/nfet_01v8.sym} 700 3000 0 0 {name=Mbuf1_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {} 770 2980 0 0 0.2 0.2 {}
N 640 3000 680 3000 {lab=sense}
C {devices/lab_pin.sym} 640 3000 0 0 {name=l76 sig_type=std_logic lab=sense}
N 720 3000 750 3000 {lab=GND}
C {devices/lab_pin.sym} 750 3000 0 1 {name=l77 sig_type=std_logic lab=GND}
N 720 3030 720 3200 {lab=GND}
N 1420 2600 1420 2770 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2800 0 0 {name=Mbuf2_p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15 and 0.42/0.15 um, drives Mon_b and the NOR} 1470 2780 0 0 0.2 0.2 {}
N 1340 2800 1380 2800 {lab=charging_b}
C {devices/lab_pin.sym} 1340 2800 0 0 {name=l78 sig_type=std_logic lab=charging_b}
N 1420 2800 1450 2800 {lab=VIN}
C {devices/lab_pin.sym} 1450 2800 0 1 {name=l79 sig_type=std_logic lab=VIN}
N 1420 2830 1420 2970 {lab=charging}
C {devices/lab_pin.sym} 1420 2900 0 1 {name=l80 sig_type=std_logic lab=charging}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3000 0 0 {name=Mbuf2_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {} 1470 2980 0 0 0.2 0.2 {}
N 1340 3000 1380 3000 {lab=charging_b}
C {devices/lab_pin.sym} 1340 3000 0 0 {name=l81 sig_type=std_logic lab=charging_b}
N 1420 3000 1450 3000 {lab=GND}
C {devices/lab_pin.sym} 1450 3000 0 1 {name=l82 sig_type=std_logic lab=GND}
N 1420 3030 1420 3200 {lab=GND}
N 2120 2600 2120 2770 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2800 0 0 {name=Marm_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15 um, clears armed_b at once when PRECHARGE falls} 2170 2780 0 0 0.2 0.2 {}
N 2040 2800 2080 2800 {lab=PRECHARGE}
C {devices/lab_pin.sym} 2040 2800 0 0 {name=l83 sig_type=std_logic lab=PRECHARGE}
N 2120 2800 2150 2800 {lab=VIN}
C {devices/lab_pin.sym} 2150 2800 0 1 {name=l84 sig_type=std_logic lab=VIN}
N 2120 2830 2120 2970 {lab=armed_b}
C {devices/lab_pin.sym} 2120 2900 0 1 {name=l85 sig_type=std_logic lab=armed_b}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3000 0 0 {name=Marm_n L=8 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/8 um, weak, lets armed_b fall over some nanoseconds} 2170 2980 0 0 0.2 0.2 {}
N 2040 3000 2080 3000 {lab=PRECHARGE}
C {devices/lab_pin.sym} 2040 3000 0 0 {name=l86 sig_type=std_logic lab=PRECHARGE}
N 2120 3000 2150 3000 {lab=GND}
C {devices/lab_pin.sym} 2150 3000 0 1 {name=l87 sig_type=std_logic lab=GND}
N 2120 3030 2120 3200 {lab=GND}
N 2820 2600 2820 2720 {lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2750 0 0 {name=Mnor_pa L=0.15 W=1.68 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 um, series pull-up of the NOR, drives a flip-flop and two gates} 2870 2730 0 0 0.2 0.2 {}
N 2740 2750 2780 2750 {lab=armed_b}
C {devices/lab_pin.sym} 2740 2750 0 0 {name=l88 sig_type=std_logic lab=armed_b}
N 2820 2750 2850 2750 {lab=VIN}
C {devices/lab_pin.sym} 2850 2750 0 1 {name=l89 sig_type=std_logic lab=VIN}
N 2820 2780 2820 2870 {lab=nor_mid}
C {devices/lab_pin.sym} 2820 2825 0 1 {name=l90 sig_type=std_logic lab=nor_mid}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2900 0 0 {name=Mnor_pb L=0.15 W=1.68 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 um, matched to Mnor_pa} 2870 2880 0 0 0.2 0.2 {}
N 2740 2900 2780 2900 {lab=charging}
C {devices/lab_pin.sym} 2740 2900 0 0 {name=l91 sig_type=std_logic lab=charging}
N 2820 2900 2850 2900 {lab=VIN}
C {devices/lab_pin.sym} 2850 2900 0 1 {name=l92 sig_type=std_logic lab=VIN}
N 2820 2930 2820 3020 {lab=CHARGED}
C {devices/lab_pin.sym} 2820 2975 0 1 {name=l93 sig_type=std_logic lab=CHARGED}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3050 0 0 {name=Mnor_na L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum} 2870 3030 0 0 0.2 0.2 {}
N 2740 3050 2780 3050 {lab=armed_b}
C {devices/lab_pin.sym} 2740 3050 0 0 {name=l94 sig_type=std_logic lab=armed_b}
N 2820 3050 2850 3050 {lab=GND}
C {devices/lab_pin.sym} 2850 3050 0 1 {name=l95 sig_type=std_logic lab=GND}
N 2820 3080 2820 3200 {lab=GND}
N 3520 2840 3520 2870 {lab=CHARGED}
C {devices/lab_pin.sym} 3520 2840 0 1 {name=l96 sig_type=std_logic lab=CHARGED}
N 3520 2870 3520 2870 {lab=CHARGED}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2900 0 0 {name=Mnor_nb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 um, minimum} 3570 2880 0 0 0.2 0.2 {}
N 3440 2900 3480 2900 {lab=charging}
C {devices/lab_pin.sym} 3440 2900 0 0 {name=l97 sig_type=std_logic lab=charging}
N 3520 2900 3550 2900 {lab=GND}
C {devices/lab_pin.sym} 3550 2900 0 1 {name=l98 sig_type=std_logic lab=GND}
N 3520 2930 3520 3200 {lab=GND}
N 4220 2840 4220 2870 {lab=GND}
C {devices/lab_pin.sym} 4220 2840 0 1 {name=l99 sig_type=std_logic lab=GND}
N 4220 2870 4220 2870 {lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 4200 2900 0 0 {name=Marm_cap L=2 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/2 um gate as a capacitor of about 40 fF on armed_b} 4270 2880 0 0 0.2 0.2 {}
N 4140 2900 4180 2900 {lab=armed_b}
C {devices/lab_pin.sym} 4140 2900 0 0 {name=l100 sig_type=std_logic lab=armed_b}
N 4220 2900 4250 2900 {lab=GND}
C {devices/lab_pin.sym} 4250 2900 0 1 {name=l101 sig_type=std_logic lab=GND}
N 4220 2930 4220 3200 {lab=GND}
