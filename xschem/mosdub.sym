v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -110 150 -110 {}
L 4 -150 110 150 110 {}
L 4 -150 -110 -150 110 {}
L 4 150 -110 150 110 {}
B 5 -172.5 -92.5 -167.5 -87.5 {name=VIN dir=inout}
L 4 -170 -90 -150 -90 {}
T {VIN} -145 -94 0 0 0.2 0.2 {}
B 5 167.5 -92.5 172.5 -87.5 {name=VOUT dir=out}
L 4 150 -90 170 -90 {}
T {VOUT} 145 -94 0 1 0.2 0.2 {}
B 5 167.5 87.5 172.5 92.5 {name=GND dir=inout}
L 4 150 90 170 90 {}
T {GND} 145 86 0 1 0.2 0.2 {}
B 5 -172.5 -72.5 -167.5 -67.5 {name=CLK dir=in}
L 4 -170 -70 -150 -70 {}
T {CLK} -145 -74 0 0 0.2 0.2 {}
B 5 -172.5 -52.5 -167.5 -47.5 {name=VREF dir=in}
L 4 -170 -50 -150 -50 {}
T {VREF} -145 -54 0 0 0.2 0.2 {}
B 5 -172.5 -32.5 -167.5 -27.5 {name=EN dir=in}
L 4 -170 -30 -150 -30 {}
T {EN} -145 -34 0 0 0.2 0.2 {}
B 5 -172.5 -12.5 -167.5 -7.5 {name=RANGE dir=in}
L 4 -170 -10 -150 -10 {}
T {RANGE} -145 -14 0 0 0.2 0.2 {}
B 5 -172.5 7.5 -167.5 12.5 {name=TRIM0 dir=in}
L 4 -170 10 -150 10 {}
T {TRIM0} -145 6 0 0 0.2 0.2 {}
B 5 -172.5 27.5 -167.5 32.5 {name=TRIM1 dir=in}
L 4 -170 30 -150 30 {}
T {TRIM1} -145 26 0 0 0.2 0.2 {}
B 5 -172.5 47.5 -167.5 52.5 {name=TRIM2 dir=in}
L 4 -170 50 -150 50 {}
T {TRIM2} -145 46 0 0 0.2 0.2 {}
B 5 -172.5 67.5 -167.5 72.5 {name=TRIM3 dir=in}
L 4 -170 70 -150 70 {}
T {TRIM3} -145 66 0 0 0.2 0.2 {}
B 5 -172.5 87.5 -167.5 92.5 {name=TRIM4 dir=in}
L 4 -170 90 -150 90 {}
T {TRIM4} -145 86 0 0 0.2 0.2 {}
T {@symname} 0 -140 0 0 0.3 0.3 {hcenter=true}
T {@name} 155 -130 0 0 0.2 0.2 {}
