mosdub untrimmed function, both ranges, no load and full load

.include spice/mosdub_pump.spice
.include spice/mosdub.spice

.param load = 0
.param range = 1
.param vstart = 1.79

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

* Enable after the logic has been reset, range and trim held
venable enablesource 0 pwl(0 0 200n 0 201n {vdd})
renable enablesource en 1k
vrange rangesource 0 {range * vdd}
rrange rangesource range 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k

* Output capacitor with its ESR and the load
cout vout esr 4.7n
resr esr 0 0.1
iload vout 0 {load}

xdut vin vout 0 clk vref en range trim0 trim1 trim2 trim3 trim4 mosdub

* Start a few millivolts below the threshold
.ic v(vout) = {vstart}

.control
* Run the four cases
* Each case writes its record, so the figures come from whole packet intervals.
let case = 0
while case < 4
  if case = 0
    alterparam range = 1
    alterparam load = 0
    let stoptime = 50u
    set record = function_high_noload.txt
  end
  if case = 1
    alterparam range = 1
    alterparam load = 150u
    let stoptime = 15u
    set record = function_high_full.txt
  end
  if case = 2
    alterparam range = 0
    alterparam load = 0
    let stoptime = 50u
    set record = function_low_noload.txt
  end
  if case = 3
    alterparam range = 0
    alterparam load = 20u
    let stoptime = 15u
    set record = function_low_full.txt
  end
  reset
  save v(vout) v(vin) v(xdut.phase_a) v(xdut.xpump.flya1) v(xdut.xpump.flya2) v(xdut.xpump.flyb1) v(xdut.xpump.flyb2) v(xdut.xpump.xslice0.nw1) v(xdut.xpump.xslice0.nw2) v(xdut.xpump.xslice1.nw1) v(xdut.xpump.xslice1.nw2)
  tran 1n $&stoptime
  set wr_singlescale
  set wr_vecnames
  let vout = v(vout)
  let vin = v(vin)
  let phase = v(xdut.phase_a)
  let flya1 = v(xdut.xpump.flya1)
  let flya2 = v(xdut.xpump.flya2)
  let flyb1 = v(xdut.xpump.flyb1)
  let flyb2 = v(xdut.xpump.flyb2)
  let nwa1 = v(xdut.xpump.xslice0.nw1)
  let nwa2 = v(xdut.xpump.xslice0.nw2)
  let nwb1 = v(xdut.xpump.xslice1.nw1)
  let nwb2 = v(xdut.xpump.xslice1.nw2)
  wrdata $record vout vin phase flya1 flya2 flyb1 flyb2 nwa1 nwa2 nwb1 nwb2
  setplot const
  let case = case + 1
end
.endc
.end
