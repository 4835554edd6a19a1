* A pump netlist with an element of a kind that the block runs do not know
.subckt mosdub_pump VIN VOUT GND PLATEA1 PLATEA2 PLATEB1 PLATEB2
X1 VIN flya2 flya1 VIN sky130_fd_pr__nfet_01v8 w=2.4 l=0.15
R1 flya1 VOUT 10
.ends
