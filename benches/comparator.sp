mosdub comparator bench

* Cell supply: EMF, internal resistance and pin decoupling
vcell cell 0 {vdd}
rcell cell vin 10
cpin vin 0 1u

* Divider ratio at trim code 0, replaced by the operating point below
.param ratio = 0.3326

* Output rail, in tap offsets from VREF
* The tap sits about 0.5 mV above VREF, then below, ramps from -1.5 mV to
* +1.5 mV and back at 0.1 mV a strobe, and the rail then falls to 1.2 V for
* the starved case. Every corner sits 70 ns into a strobe period, away from
* the corners of the strobe source.
vout vout 0 pwl(0 {(vref+0.5m)/ratio} 0.67u {(vref+0.5m)/ratio} 0.68u {(vref-0.5m)/ratio}
+ 1.27u {(vref-0.5m)/ratio} 1.37u {(vref-1.5m)/ratio} 4.37u {(vref+1.5m)/ratio}
+ 7.37u {(vref-1.5m)/ratio} 7.87u 1.2 8.1u 1.2)

* Comparator supply sense
vsense vout vout_comparator 0

* Tap from the trim divider at code 0
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
xdivider vout vin 0 trim0 trim1 trim2 trim3 trim4 tap mosdub_divider

* Reference through its source impedance
vref_source vref_ideal 0 {vref}
rref vref_ideal vref 10k

* Strobe: a kit inverter on VIN, low-going input pulse of 8 ns at every 100 ns
vstrobe_in tick_in 0 pwl(0 {vdd} 20n {vdd} 21n 0 28n 0 29n {vdd} 100n {vdd}) r=0
xtick_p tick tick_in vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xtick_n tick tick_in 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* TICK wire load, as at the top level
ctick_wire tick 0 10f

* Comparator
xdut vout_comparator vin 0 tap vref tick above valid mosdub_comparator

* Step window over the strobes (scripts/step_window.tcl)
.include build/step_window.spice
xwindow comparator_window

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

* Find the divider ratio
op
let ratio_found = v(tap) / v(vout)
echo "divider: ratio $&ratio_found at code 0"
alterparam ratio = $&ratio_found
reset

save v(cell) v(vout) v(tap) v(vref) v(tick) v(above) v(valid) v(xdut.side_above) v(xdut.side_below) i(vsense)

* Keep the step under the regeneration time constant of the StrongARM
* Gear integration with longer steps damps the unstable mode, so near the
* threshold the latch splits late or the wrong way. The step window's
* corners hold the step under 50 ps wherever the bench reads a node or the
* latch resolves, and the rest of each period takes steps of up to 1 ns.
tran 0.5n 8.1u 0 1n

* Define crossing and sampling helpers
* A crossing is the first saved point past the level, so it is exact to the
* step, under 50 ps in the window. A missing crossing returns a time after
* the run.
define rise_after(sig, level, start) vecmin(time + 1 * ((sig le level) or (time le start)))
define fall_after(sig, level, start) vecmin(time + 1 * ((sig ge level) or (time le start)))
define value_at(sig, at) mean(sig * ((time ge at) and (time le at + 0.2n))) / mean((time ge at) and (time le at + 0.2n))

* Read the cell voltage and thresholds
let half = value_at(v(cell), 10n) / 2
let run_end = 8.1u
let spread = abs(v(xdut.side_above) - v(xdut.side_below))
let split_level = 0.1 * v(vout)

* Walk the strobes ahead of the starved case
* The level is TAP minus VREF 1 ns before the strobe source moves, when the
* kickback of the last strobe has settled. The decision is read 15 ns after
* TICK, as the control logic reads it.
let strobes = 74
let up_first = 14
let down_first = 44
let unresolved = 0
let up_changes = 0
let down_changes = 0
let trip_up = 1
let trip_down = 1
let previous_level = 0
let previous_above = 0
let k = 0
while k < strobes
  let period_start = k * 100n
  let sample_time = period_start + 19n
  let level = value_at(v(tap), sample_time) - value_at(v(vref), sample_time)
  let tick_time = rise_after(v(tick), half, period_start + 10n)
  let read_time = tick_time + 15n
  let decided_above = value_at(v(above), read_time) gt half
  if value_at(v(valid), read_time) lt half
    let unresolved = unresolved + 1
  end

  * Take each trip half way between the strobes on either side of it
  if (k >= up_first) & (k < down_first) & (decided_above ne previous_above)
    let up_changes = up_changes + 1
    if up_changes = 1
      let trip_up = (level + previous_level) / 2
    end
  end
  if (k >= down_first) & (decided_above ne previous_above)
    let down_changes = down_changes + 1
    if down_changes = 1
      let trip_down = (level + previous_level) / 2
    end
  end
  let previous_level = level
  let previous_above = decided_above
  let k = k + 1
end
echo "ramps: $&up_changes decision changes rising, $&down_changes falling, $&unresolved of $&strobes strobes unresolved"

* Time the decisions at about 0.5 mV above and below VREF
let above_tick = rise_after(v(tick), half, 610n)
let above_level = value_at(v(tap), 619n) - value_at(v(vref), 619n)
let above_split = rise_after(spread, split_level, above_tick)
let above_clear = fall_after(v(valid), half, above_tick)
let above_valid = rise_after(v(valid), half, above_clear)
let above_state = value_at(v(above), above_tick + 15n)
let below_tick = rise_after(v(tick), half, 1210n)
let below_level = value_at(v(tap), 1219n) - value_at(v(vref), 1219n)
let below_split = rise_after(spread, split_level, below_tick)
let below_clear = fall_after(v(valid), half, below_tick)
let below_valid = rise_after(v(valid), half, below_clear)
let below_state = value_at(v(above), below_tick + 15n)
let above_input_mv = 1e3 * above_level
let below_input_mv = 1e3 * below_level
let above_split_ns = 1e9 * (above_split - above_tick)
let below_split_ns = 1e9 * (below_split - below_tick)
let above_valid_ns = 1e9 * (above_valid - above_tick)
let below_valid_ns = 1e9 * (below_valid - below_tick)
echo "decisions: ABOVE reads $&above_state V at $&above_input_mv mV and $&below_state V at $&below_input_mv mV"
echo "from TICK: split $&above_split_ns ns and VALID $&above_valid_ns ns at $&above_input_mv mV"
echo "from TICK: split $&below_split_ns ns and VALID $&below_valid_ns ns at $&below_input_mv mV"

* Average the comparator supply current over 10 whole strobe periods
let charge = integ(i(vsense))
let iout_average = (value_at(charge, 1.2u) - value_at(charge, 0.2u)) / 1u

* Read VALID 15 ns after TICK with the output starved
let starved_tick = rise_after(v(tick), half, 7.95u)
let starved_read = starved_tick + 15n
let starved_valid = value_at(v(valid), starved_read)
echo "starved: VALID reads $&starved_valid V at $&starved_read s"

* Print figures only from measurements that ran
if (above_valid < run_end) & (below_valid < run_end) & (above_split < run_end) & (below_split < run_end)
  let resolve_ns = above_valid_ns
  if below_valid_ns > above_valid_ns
    let resolve_ns = below_valid_ns
  end
  let split_ns = above_split_ns
  if below_split_ns > above_split_ns
    let split_ns = below_split_ns
  end
  echo "resolve_ns = $&resolve_ns"
  echo "split_ns = $&split_ns"
end
if (up_changes > 0) & (down_changes > 0)
  let trip_up_mv = 1e3 * trip_up
  let trip_down_mv = 1e3 * trip_down
  echo "trips: $&trip_up_mv mV rising, $&trip_down_mv mV falling, TAP minus VREF"
  let offset_mv = 1e3 * (trip_up + trip_down) / 2
  let hysteresis_mv = 1e3 * (trip_up - trip_down)
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
end
echo "unresolved = $&unresolved"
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
