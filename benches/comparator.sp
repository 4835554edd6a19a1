mosdub comparator bench

* Cell supply: EMF, internal resistance and pin decoupling
vcell cell 0 {vdd}
rcell cell vin 10
cpin vin 0 1u

* Output rail
* 1.8 V for the decisions and the ramp, then 1.2 V for the starved case
vout vout 0 pwl(0 1.8 12.45u 1.8 12.95u 1.2 14u 1.2)

* Reference through its source impedance
vref_source vref_ideal 0 {vref}
rref vref_ideal vref 10k

* Divided output, compensated like the trim divider (1.2 Mohm over 0.6 Mohm)
* Every breakpoint sits half a strobe period away from the strobe source's
* period boundaries, where coinciding breakpoints stalled the time step.
* The top source is three times the wanted tap voltage. The tap sits 1 mV
* above VREF, then 1 mV below, ramps from -40 mV to +40 mV and back at
* 1.6 mV a strobe, and returns to 1 mV above VREF for the starved case.
vtop top 0 pwl(0 {3*(vref+0.001)} 1.05u {3*(vref+0.001)} 1.051u {3*(vref-0.001)}
+ 1.95u {3*(vref-0.001)} 2.05u {3*(vref-0.040)} 7.05u {3*(vref+0.040)} 7.25u {3*(vref+0.040)}
+ 12.25u {3*(vref-0.040)} 12.35u {3*(vref+0.001)} 14u {3*(vref+0.001)})
rupper top tap 1.2meg
cupper top tap 300f
rlower tap 0 600k
clower tap 0 600f

* Strobe: a kit inverter on VIN, low-going input pulse of 8 ns at every 100 ns
vstrobe_in tick_in 0 pwl(0 {vdd} 20n {vdd} 21n 0 28n 0 29n {vdd} 100n {vdd}) r=0
xtick_p tick tick_in vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xtick_n tick tick_in 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* Comparator
xdut vout vin 0 tap vref tick above valid mosdub_comparator

* Loads: one flip-flop input on each output
xload_above_p above_load above vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 nf=1
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.45 nrs=0.45
xload_above_n above_load above 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xload_valid_p valid_load valid vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 nf=1
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.45 nrs=0.45
xload_valid_n valid_load valid 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

.control
set num_threads=1
save v(cell) v(tap) v(vref) v(tick) v(above) v(valid) v(xdut.strobe) i(vout)

* Keep the step under the regeneration time constant of the StrongARM
* Gear integration with longer steps damps the unstable mode and holds the
* latch at its metastable point for the whole strobe.
tran 0.5n 14u 0 50p

* Define crossing and sampling helpers
* A crossing is the first saved point past the level, so it is exact to the
* 50 ps step. A missing crossing returns a time after the run.
define rise_after(sig, level, start) vecmin(time + 1 * ((sig le level) or (time le start)))
define fall_after(sig, level, start) vecmin(time + 1 * ((sig ge level) or (time le start)))
define value_at(sig, at) mean(sig * ((time ge at) and (time le at + 0.2n))) / mean((time ge at) and (time le at + 0.2n))

* Read the cell voltage and thresholds
let half = value_at(v(cell), 10n) / 2
let strobe_half = 0.9
let run_end = 14u

* Time a decision at 1 mV above and 1 mV below VREF
let strobe_above = rise_after(v(xdut.strobe), strobe_half, 0.6u)
let clear_above = fall_after(v(valid), half, 0.6u)
let valid_above = rise_after(v(valid), half, clear_above)
let strobe_below = rise_after(v(xdut.strobe), strobe_half, 1.6u)
let clear_below = fall_after(v(valid), half, 1.6u)
let valid_below = rise_after(v(valid), half, clear_below)
let resolve_above = valid_above - strobe_above
let resolve_below = valid_below - strobe_below
let above_state = value_at(v(above), 0.69u)
let below_state = value_at(v(above), 1.69u)
echo "decisions: ABOVE reads $&above_state V at +1 mV and $&below_state V at -1 mV"
echo "decision times: $&resolve_above s at +1 mV, $&resolve_below s at -1 mV"

* Find the trip points of both ramps
let trip_up_time = rise_after(v(above), half, 2.1u)
let trip_down_time = fall_after(v(above), half, 7.3u)
let trip_up = value_at(v(tap), trip_up_time)
let trip_down = value_at(v(tap), trip_down_time)
let vref_level = value_at(v(vref), 2.1u)
echo "trip points: $&trip_up V rising at $&trip_up_time s, $&trip_down V falling at $&trip_down_time s, VREF $&vref_level V"

* Average the output current over 17 whole strobe periods
let charge = integ(i(vout))
let iout_average = (value_at(charge, 0.2u) - value_at(charge, 1.9u)) / 1.7u

* Read VALID 15 ns after TICK with the output starved
let starved_tick = rise_after(v(tick), half, 13.5u)
let starved_read = starved_tick + 15n
let starved_valid = value_at(v(valid), starved_read)
echo "starved: VALID reads $&starved_valid V at $&starved_read s"

* Print figures only from measurements that ran
if (valid_above < run_end) & (valid_below < run_end) & (strobe_above < run_end) & (strobe_below < run_end)
  let resolve_ns = 1e9 * resolve_above
  if resolve_below > resolve_above
    let resolve_ns = 1e9 * resolve_below
  end
  echo "resolve_ns = $&resolve_ns"
end
if (trip_up_time < 7.05u) & (trip_down_time < 12.25u)
  let offset_mv = 1e3 * abs((trip_up + trip_down) / 2 - vref_level)
  echo "offset_mv = $&offset_mv"
end
let iout_ua = 1e6 * iout_average
echo "iout_ua = $&iout_ua"
if starved_read < run_end
  if starved_valid < half
    echo "low_supply_pump = 1"
  else
    echo "low_supply_pump = 0"
  end
end
.endc

.end
