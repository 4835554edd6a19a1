mosdub no-load input current, low range, VIN and VOUT domains apart

* The top level is written out here from its blocks, as in
* spice/mosdub.spice, with a zero-volt sense source on every supply pin,
* so that the VIN-domain and VOUT-domain currents can be read apart.
.include build/step_window.spice

* Step window over the comparator's regeneration
xwindow step_window

* Loosen the current tolerance to 100 pA
* Several sense sources carry only picoamperes, and at the default 1 pA
* tolerance their branch currents take eight times the Newton iterations.
.option abstol=1e-10

* Cell model on VIN
vcell emf 0 {vdd}
rcell emf cell 10
cpin cell 0 1u
vsense cell vin 0

* Clock from a kit inverter with 1 ns input edges
vclock clockin 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
xclock clockin 0 0 vin vin clk sky130_fd_sc_hd__inv_1

* Reference through 10 kohm
vreference reference 0 {vref}
rreference reference vref 10k

* Enable after the logic has been reset, low range, trim 0
venable enablesource 0 pwl(0 0 200n 0 201n {vdd})
renable enablesource en 1k
rrange range 0 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k

* Output capacitor with its ESR and the bench pull
* The 20 uA pull finds the trip level within about ten decisions, and the
* no-load currents are built from the holding and pumping decisions
* (measure::noload_currents).
cout vout esr 4.7n
resr esr 0 0.1
ipull vout 0 20u

* Regulator with a sense source on each supply pin
vdrivers vin vin_drivers 0
xdrivers vin_drivers 0 clk phase_a phase_b tick tickd platea1 platea2 plateb1 plateb2 mosdub_drivers
vpump vin vin_pump 0
vpump_out vout_pump vout 0
xpump vin_pump vout_pump 0 platea1 platea2 plateb1 plateb2 mosdub_pump
vdivider_out vout vout_divider 0
vdivider_in vin vin_divider 0
xdivider vout_divider vin_divider 0 trim0 trim1 trim2 trim3 trim4 tap mosdub_divider
vcomparator_out vout vout_comparator 0
vcomparator_in vin vin_comparator 0
xcomparator vout_comparator vin_comparator 0 tap vref tick above valid mosdub_comparator
vctrl vin vin_ctrl 0
xctrl tickd en range valid above charged phase_a phase_b precharge vin_ctrl 0 mosdub_ctrl
vprecharge_in vin vin_precharge 0
vprecharge_out vout vout_precharge 0
xprecharge vin_precharge vout_precharge 0 precharge charged mosdub_precharge
cwire1 phase_a 0 5f
cwire2 phase_b 0 5f
cwire3 tick 0 10f
cwire4 tickd 0 15f
cwire5 valid 0 5f
cwire6 above 0 5f
cwire7 precharge 0 5f
cwire8 charged 0 5f

* Start at the nominal trip level
.ic v(vout) = 1.80

.control
save v(vout) v(vin) v(phase_a) v(tick) i(vsense) i(vdrivers) i(vpump) i(vpump_out) i(vdivider_out) i(vdivider_in) i(vcomparator_out) i(vcomparator_in) i(vctrl) i(vprecharge_in) i(vprecharge_out)
tran 1n 5u
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let vin = v(vin)
let phase = v(phase_a)
let tick = v(tick)
let pump_out = i(vpump_out)
let input = i(vsense)
let drivers = i(vdrivers)
let pump = i(vpump)
let logic = i(vctrl)
let vin_sense = i(vdivider_in) + i(vcomparator_in) + i(vprecharge_in)
let vout_sense = i(vdivider_out) + i(vcomparator_out) + i(vprecharge_out)
wrdata quiescent.txt vout vin phase tick input drivers pump pump_out logic vin_sense vout_sense
.endc
.end
