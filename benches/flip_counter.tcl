# mosdub phase flip counter

# Count the flips of a phase
# A bench monitor of event cells counts the falls of the phase, and the
# node flips gives twice that plus the phase's own state, which from a
# start in phase 0 is the number of flips. A run can then stop at the flip
# that completes its packets. The bridge draws no current from the phase.
# An integral of the phase's swing does not serve, because the simulator's
# small steps around every strobe add up to a volt of noise in 10 us.
proc flip_counter {phase vin} {
    set half [expr {0.5 * $vin}]
    return "
* Count the phase flips
aflip_adc \[$phase\] \[flip_phase\] flip_adc
.model flip_adc adc_bridge(in_low=$half in_high=$half)
aflip_fall flip_phase flip_fall flip_inverter
.model flip_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aflip_one flip_one flip_pullup
.model flip_pullup d_pullup
aflip_count0 flip_one flip_fall null null flip_q0 flip_q0n flip_toggle
aflip_count1 flip_one flip_q0n null null flip_q1 flip_q1n flip_toggle
aflip_count2 flip_one flip_q1n null null flip_q2 flip_q2n flip_toggle
aflip_count3 flip_one flip_q2n null null flip_q3 flip_q3n flip_toggle
.model flip_toggle d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
aflip_dac \[flip_q0 flip_q1 flip_q2 flip_q3 flip_phase\] \[flip_b0 flip_b1 flip_b2 flip_b3 flip_bp\] flip_dac
.model flip_dac dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)
bflips flips 0 v = 2 * (v(flip_b0) + 2 * v(flip_b1) + 4 * v(flip_b2) + 8 * v(flip_b3)) + v(flip_bp)
"
}

# Stop condition at a number of flips
proc flip_stop {count} {
    return [format "v(flips) > %.1f" [expr {$count - 0.5}]]
}
