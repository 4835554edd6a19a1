mosdub_pump headroom, both segments switching into a held output

.param vhold = 1.84
.param edge = 15n
.param rplate = 30

* Cell model on VIN
vcell emf 0 {vdd}
rcell emf cell 10
cpin cell 0 1u
vsense cell vin 0

* Output held through the capacitor ESR
vhold hold 0 {vhold}
resr hold vout 0.1

* Plates at 5 MHz
* The two plates of a segment cross at mid-swing with no dead time, and
* each plate pair flips every 100 ns.
vplate1 plate1 0 pulse(0 {vdd} 0 {edge} {edge} {100n - edge} 200n)
vplate2 plate2 0 pulse({vdd} 0 0 {edge} {edge} {100n - edge} 200n)
rplatea1 plate1 platea1 {rplate}
rplateb1 plate1 plateb1 {rplate}
rplatea2 plate2 platea2 {rplate}
rplateb2 plate2 plateb2 {rplate}

xpump vin vout 0 platea1 platea2 plateb1 plateb2 mosdub_pump

* Start the flying nodes near steady state
* Side 1 sits on a low plate at VIN and side 2 on a high plate just above the output.
.ic v(xpump.flya1) = {vdd} v(xpump.flyb1) = {vdd} v(xpump.flya2) = {vhold + 0.1} v(xpump.flyb2) = {vhold + 0.1}

.control
set num_threads=1
save i(vhold) i(vsense) v(vin) v(vout) v(xpump.flya1) v(xpump.flya2) v(xpump.flyb1) v(xpump.flyb2) v(xpump.xslice0.nw1) v(xpump.xslice0.nw2)

* Run five settling periods and eight measured ones
* The maximum step of 0.2 ns keeps the current within 0.1% of a run at 0.1 ns.
tran 0.1n 2.6u 0 0.2n

* Mean currents over whole periods
meas tran qout integ i(vhold) from=1u to=2.6u > /dev/null
meas tran qin integ i(vsense) from=1u to=2.6u > /dev/null
let current_ua = qout / 1.6u * 1e6
let input_ua = qin / 1.6u * 1e6

* Peak voltage across two terminals of a core device
* Both segments' flying nodes are read, and the switch n-wells of slice 0.
* The n-wells of segment B carry no names in the extracted netlist, and they
* follow the same rule as those of segment A.
let fa1 = v(xpump.flya1)
let fa2 = v(xpump.flya2)
let fb1 = v(xpump.flyb1)
let fb2 = v(xpump.flyb2)
let nw1 = v(xpump.xslice0.nw1)
let nw2 = v(xpump.xslice0.nw2)
let across = abs(fa1 - fa2)
let across = max(across, abs(fb1 - fb2))
let across = max(across, max(abs(fa1 - v(vin)), abs(fa2 - v(vin))))
let across = max(across, max(abs(fb1 - v(vin)), abs(fb2 - v(vin))))
let across = max(across, max(abs(fa1 - v(vout)), abs(fa2 - v(vout))))
let across = max(across, max(abs(fb1 - v(vout)), abs(fb2 - v(vout))))
let across = max(across, max(abs(fa1 - nw1), abs(fa2 - nw1)))
let across = max(across, max(abs(fa1 - nw2), abs(fa2 - nw2)))
let across = max(across, max(abs(v(vout) - nw1), abs(v(vout) - nw2)))
meas tran stress max across from=1u to=2.6u > /dev/null
let stress_v = stress

print current_ua input_ua stress_v
.endc
.end
