v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flying capacitor bank} 0 -200 0 0 0.3 0.3 {}
T {Units of 16 pF cap_mim_m3_1, top plate (met4) on the flying node and bottom plate (met3) on the driver.} 0 -160 0 0 0.3 0.3 {}
T {Segment A is one unit a side and always pumps. Segment B is four units a side and pumps only in the high range.} 0 -130 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -100 0 0 {name=p1 lab=FLYA1}
C {devices/iopin.sym} -100 -70 0 0 {name=p2 lab=FLYA2}
C {devices/iopin.sym} -100 -40 0 0 {name=p3 lab=FLYB1}
C {devices/iopin.sym} -100 -10 0 0 {name=p4 lab=FLYB2}
C {devices/iopin.sym} -100 20 0 0 {name=p5 lab=PLATEA1}
C {devices/iopin.sym} -100 50 0 0 {name=p6 lab=PLATEA2}
C {devices/iopin.sym} -100 80 0 0 {name=p7 lab=PLATEB1}
C {devices/iopin.sym} -100 110 0 0 {name=p8 lab=PLATEB2}
C {devices/iopin.sym} -100 140 0 0 {name=p9 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=CA1 model=cap_mim_m3_1 W=89.5 L=89.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=FLYA1}
C {devices/lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=PLATEA1}
T {89.5 um square gives 16 pF at 2 fF/um2} 140 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=CA2 model=cap_mim_m3_1 W=89.5 L=89.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l3 sig_type=std_logic lab=FLYA2}
C {devices/lab_pin.sym} 400 130 0 0 {name=l4 sig_type=std_logic lab=PLATEA2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=CB1a model=cap_mim_m3_1 W=89.5 L=89.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 270 0 0 {name=l5 sig_type=std_logic lab=FLYB1}
C {devices/lab_pin.sym} 100 330 0 0 {name=l6 sig_type=std_logic lab=PLATEB1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CB1b model=cap_mim_m3_1 W=89.5 L=89.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l7 sig_type=std_logic lab=FLYB1}
C {devices/lab_pin.sym} 400 330 0 0 {name=l8 sig_type=std_logic lab=PLATEB1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=CB1c model=cap_mim_m3_1 W=89.5 L=89.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l9 sig_type=std_logic lab=FLYB1}
C {devices/lab_pin.sym} 700 330 0 0 {name=l10 sig_type=std_logic lab=PLATEB1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=CB1d model=cap_mim_m3_1 W=89.5 L=89.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l11 sig_type=std_logic lab=FLYB1}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l12 sig_type=std_logic lab=PLATEB1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 500 0 0 {name=CB2a model=cap_mim_m3_1 W=89.5 L=89.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 470 0 0 {name=l13 sig_type=std_logic lab=FLYB2}
C {devices/lab_pin.sym} 100 530 0 0 {name=l14 sig_type=std_logic lab=PLATEB2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=CB2b model=cap_mim_m3_1 W=89.5 L=89.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 0 {name=l15 sig_type=std_logic lab=FLYB2}
C {devices/lab_pin.sym} 400 530 0 0 {name=l16 sig_type=std_logic lab=PLATEB2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 500 0 0 {name=CB2c model=cap_mim_m3_1 W=89.5 L=89.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 470 0 0 {name=l17 sig_type=std_logic lab=FLYB2}
C {devices/lab_pin.sym} 700 530 0 0 {name=l18 sig_type=std_logic lab=PLATEB2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 500 0 0 {name=CB2d model=cap_mim_m3_1 W=89.5 L=89.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l19 sig_type=std_logic lab=FLYB2}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l20 sig_type=std_logic lab=PLATEB2}
T {No wire loads are drawn here. Simulations take them from the extracted layout of mosdub_pump.} 0 680 0 0 0.3 0.3 {}
