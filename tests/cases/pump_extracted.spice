* Extracted pump, cut down for the block-run tests
.subckt mosdub_pump VIN VOUT GND PLATEA1 PLATEA2 PLATEB1 PLATEB2
X1 VIN flya2 flya1 VIN sky130_fd_pr__nfet_01v8 ad=0.744 pd=5.42 as=0.396 ps=2.73 w=2.4 l=0.15
X9 flya1 flya2 VIN VIN sky130_fd_pr__nfet_01v8 ad=0.396 pd=2.73 as=0.744 ps=5.42 w=2.4 l=0.15
X14 VOUT flya2 flya1 xslice0_nw1 sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.35
X31 flya1 VOUT xslice0_nw1 xslice0_nw1 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X40 flya1 flya2 VOUT xslice0_nw1 sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16
+ ps=8.58 w=4 l=0.35
X64 flya1 PLATEA1 sky130_fd_pr__cap_mim_m3_1 l=89.5 w=89.5
X20 flyb1 flyb2 VIN VIN sky130_fd_pr__nfet_01v8 ad=0.396 pd=2.73 as=0.744 ps=5.42 w=2.4 l=0.15
X3 VOUT flyb2 flyb1 well_9_785_n63_195 sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.35
X7 flyb1 PLATEB1 sky130_fd_pr__cap_mim_m3_1 l=89.5 w=89.5
Cw0 GND PLATEA1 1.2949e-13
Cw6 GND flya1 1.34791e-14
Cw23 PLATEA1 flya1 6.8378e-13
Cw2 GND PLATEB1 5.2909e-13
.ends
