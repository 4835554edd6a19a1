mosdub precharge bench

* Three copies of the block run side by side, each on its own cell model.
* Copy a starts from a discharged output, copy b is re-enabled with the
* output at 1.8 V, and copy c stays idle with the output at 1.8 V.

* Cell supplies: EMF, internal resistance and pin decoupling
vcell_a cell_a 0 {vdd}
rcell_a cell_a vin_a 10
cpin_a vin_a 0 1u
vcell_b cell_b 0 {vdd}
rcell_b cell_b vin_b 10
cpin_b vin_b 0 1u
vcell_c cell_c 0 {vdd}
rcell_c cell_c vin_c 10
cpin_c vin_c 0 1u

* Sense the block's own VIN and VOUT currents
vsense_in_a vin_a pin_in_a 0
vsense_out_a out_a pin_out_a 0
vsense_in_b vin_b pin_in_b 0
vsense_out_b out_b pin_out_b 0
vsense_in_c vin_c pin_in_c 0
vsense_out_c out_c pin_out_c 0

* Output capacitors with their ESR
cout_a out_a esr_a 4.7n
resr_a esr_a 0 0.1
cout_b out_b esr_b 4.7n
resr_b esr_b 0 0.1
cout_c out_c esr_c 4.7n
resr_c esr_c 0 0.1

* Start each output from its own level
.ic v(out_a)=0 v(out_b)=1.8 v(out_c)=1.8

* PRECHARGE from a kit inverter on each cell's pin
* Copy a is enabled from 100 ns to 2.6 us, copy b for 200 ns from 100 ns,
* and copy c never. The source corners sit 25 ps off whole nanoseconds.
vdrive_a drive_a 0 pwl(0 {vdd} 99.025n {vdd} 100.025n 0 2599.025n 0 2600.025n {vdd})
vdrive_b drive_b 0 pwl(0 {vdd} 99.025n {vdd} 100.025n 0 299.025n 0 300.025n {vdd})
vdrive_c drive_c 0 {vdd}
xdrive_a drive_a 0 0 vin_a vin_a precharge_a sky130_fd_sc_hd__inv_1
xdrive_b drive_b 0 0 vin_b vin_b precharge_b sky130_fd_sc_hd__inv_1
xdrive_c drive_c 0 0 vin_c vin_c precharge_c sky130_fd_sc_hd__inv_1

* Blocks
xdut_a pin_in_a pin_out_a 0 precharge_a charged_a mosdub_precharge
xdut_b pin_in_b pin_out_b 0 precharge_b charged_b mosdub_precharge
xdut_c pin_in_c pin_out_c 0 precharge_c charged_c mosdub_precharge

* Load CHARGED with a flip-flop D input and one gate
xflop_a 0 charged_a vin_a 0 0 vin_a vin_a flop_q_a sky130_fd_sc_hd__dfrtp_1
xgate_a charged_a 0 0 vin_a vin_a gate_out_a sky130_fd_sc_hd__inv_1
xflop_b 0 charged_b vin_b 0 0 vin_b vin_b flop_q_b sky130_fd_sc_hd__dfrtp_1
xgate_b charged_b 0 0 vin_b vin_b gate_out_b sky130_fd_sc_hd__inv_1
xflop_c 0 charged_c vin_c 0 0 vin_c vin_c flop_q_c sky130_fd_sc_hd__dfrtp_1
xgate_c charged_c 0 0 vin_c vin_c gate_out_c sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(xdut_a.gate) v(vin_a) v(out_a) v(precharge_a) v(charged_a) i(vsense_out_a)
+ v(vin_b) v(out_b) v(precharge_b) v(charged_b) i(vsense_out_b)
+ v(charged_c) i(vsense_in_c) i(vsense_out_c)

* Hold the step to 0.5 ns so that the crossings are exact to it
tran 0.1n 3u 0 0.5n

* Define crossing and sampling helpers
* A crossing is the first saved point past the level after a start time.
* A missing crossing returns a time after the run.
define rise_after(sig, level, start) vecmin(time + 1 * ((sig le level) or (time le start)))
define fall_after(sig, level, start) vecmin(time + 1 * ((sig ge level) or (time le start)))
define value_at(sig, at) mean(sig * ((time ge at) and (time le at + 0.4n))) / mean((time ge at) and (time le at + 0.4n))
define window(start, stop) (time ge start) and (time le stop)

let run_end = 3u
let half = value_at(v(vin_a), 50n) / 2

* Start from a discharged output
let precharge_rise = rise_after(v(precharge_a), half, 50n)
let charged_rise = rise_after(v(charged_a), half, precharge_rise)
let inrush = -i(vsense_out_a)
let inrush_peak = vecmax(inrush * window(0, 2.6u))
echo "start: PRECHARGE rises at $&precharge_rise s, CHARGED at $&charged_rise s"
* Time the switch's gate to a tenth of VIN
let gate_low = fall_after(v(xdut_a.gate), 0.2 * half, precharge_rise)

* Look for CHARGED falling back while PRECHARGE is still high
let charged_drop = fall_after(v(charged_a), half, charged_rise)
echo "start: CHARGED falls again at $&charged_drop s, PRECHARGE falls at 2.6 us"

* Re-enable with the output charged
let reenable_rise = rise_after(v(precharge_b), half, 50n)
let reenable_window = window(50n, 500n)
let reenable_low = vecmin(v(out_b) + 10 * (1 - reenable_window))
let reverse = i(vsense_out_b)
let reverse_peak = vecmax(reverse * reenable_window)
let reenable_charged = rise_after(v(charged_b), half, reenable_rise)
echo "re-enable: PRECHARGE rises at $&reenable_rise s, CHARGED at $&reenable_charged s"

* Average the idle currents over the last 2 us
let idle_window = window(1u, 3u)
let idle_in = mean(i(vsense_in_c) * idle_window) / mean(idle_window)
let idle_out = mean(i(vsense_out_c) * idle_window) / mean(idle_window)
let idle_charged = vecmax(v(charged_c))
echo "idle: CHARGED stays below $&idle_charged V"

* Print figures only from crossings that were found
if charged_rise < run_end
  let charged_time_ns = 1e9 * (charged_rise - precharge_rise)
  let charged_level_v = value_at(v(out_a), charged_rise)
  let charged_gap_mv = 1e3 * (value_at(v(vin_a), charged_rise) - charged_level_v)
  echo "charged_time_ns = $&charged_time_ns"
  echo "charged_level_v = $&charged_level_v"
  echo "charged_gap_mv = $&charged_gap_mv"
end
if gate_low < run_end
  let gate_low_ns = 1e9 * (gate_low - precharge_rise)
  echo "gate_low_ns = $&gate_low_ns"
end
let inrush_peak_ma = 1e3 * inrush_peak
echo "inrush_peak_ma = $&inrush_peak_ma"
if charged_drop > 2.6u
  echo "charged_held = 1"
else
  echo "charged_held = 0"
end
if reenable_charged < run_end
  let reenable_charged_ns = 1e9 * (reenable_charged - reenable_rise)
  echo "reenable_charged_ns = $&reenable_charged_ns"
end
let reenable_drop_mv = 1e3 * (value_at(v(out_b), 50n) - reenable_low)
let reenable_reverse_ua = 1e6 * reverse_peak
echo "reenable_drop_mv = $&reenable_drop_mv"
echo "reenable_reverse_ua = $&reenable_reverse_ua"
let idle_vin_na = 1e9 * idle_in
let idle_vout_na = 1e9 * idle_out
echo "idle_vin_na = $&idle_vin_na"
echo "idle_vout_na = $&idle_vout_na"
.endc

.end
