mosdub_drivers testbench, loaded by the pump

* supply from the cell model
vemf emf 0 {vdd}
rcell emf vsup 10
ccell vsup 0 1u
vmeas vsup vdut 0

* clock source through a kit inverter
vclk clk_src 0 pwl(0 {vdd} 50n {vdd} 51n 0 150n 0 151n {vdd} 250n {vdd} 251n 0 350n 0 351n {vdd} 450n {vdd} 451n 0 550n 0 551n {vdd} 650n {vdd} 651n 0 750n 0 751n {vdd} 850n {vdd} 851n 0 950n 0 951n {vdd} 1050n {vdd} 1051n 0 1150n 0 1151n {vdd} 1250n {vdd})
xclkn clk clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xclkp clk clk_src vsup vsup sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* phases through small inverters
* They hold from 0 to 650 ns, for the idle current, then flip 20 ns after
* each CLK edge, as ctrl does on every TICKD of a pumping burst.
vph phase_src 0 pwl(0 {vdd} 670n {vdd} 671n 0 770n 0 771n {vdd} 870n {vdd} 871n 0 970n 0 971n {vdd} 1070n {vdd} 1071n 0 1170n 0 1171n {vdd} 1250n {vdd})
xpan phase_a phase_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpap phase_a phase_src vsup vsup sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpbn phase_b phase_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbp phase_b phase_src vsup vsup sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* device under test
xdut vdut 0 clk phase_a phase_b tick tickd platea1 platea2 plateb1 plateb2 mosdub_drivers

* TICK load, level shifter input
ctick tick 0 4f
* TICKD load, 10 flip-flop clock pins plus wire
ctickd tickd 0 30f

* plate loads, the pump regulating at 1.80 V
* Sense sources on the pump's VIN and VOUT pins read the charge of both
* segments together, for the netted figure.
vout vout_source 0 1.80
resr vout_source vout 0.1
vin_sense vdut vin_pump 0
vout_sense vout_pump vout 0
xpump vin_pump vout_pump 0 platea1 platea2 plateb1 plateb2 mosdub_pump

* Start the flying nodes near their held phase
.ic v(xpump.flya1) = {vdd} v(xpump.flya2) = 1.80 v(xpump.flyb1) = {vdd} v(xpump.flyb2) = 1.80

.control
set num_threads=1

* fingers of each core switch in the extracted pump
* Magic numbers the devices of the drawn pump. These are the names in the
* netlist that signoff extracts from build/layout/mosdub_pump.gds. A switch
* of segment A has two fingers. The four slices of segment B sit on the
* same four nets, so each list of segment B holds the eight fingers of one
* switch over all four slices. A finger that is missing from the netlist
* or sits on other nets fails the map check below.
set a1_out = ( x14 x69 )
set a2_out = ( x6 x62 )
set b1_out = ( x11 x21 x24 x37 x40 x53 x55 x66 )
set b2_out = ( x3 x4 x18 x19 x29 x35 x50 x61 )
set a1_in = ( x1 x9 )
set a2_in = ( x33 x41 )
set b1_in = ( x15 x20 x26 x36 x38 x44 x45 x52 )
set b2_in = ( x0 x8 x27 x28 x47 x56 x59 x68 )

* save the plates, pins, nodes and fingers
save v(clk) v(tick) v(tickd) v(platea1) v(platea2) v(plateb1) v(plateb2) v(emf) i(vmeas) i(vin_sense) i(vout_sense)
save v(vin_pump) v(vout_pump) v(xpump.flya1) v(xpump.flya2) v(xpump.flyb1) v(xpump.flyb2)
set pfet = msky130_fd_pr__pfet_01v8_lvt
set nfet = msky130_fd_pr__nfet_01v8
foreach dev $a1_out $a2_out $b1_out $b2_out
  save @m.xpump.{$dev}.{$pfet}[id] @m.xpump.{$dev}.{$pfet}[vds]
end
foreach dev $a1_in $a2_in $b1_in $b2_in
  save @m.xpump.{$dev}.{$nfet}[id] @m.xpump.{$dev}.{$nfet}[vds]
end

tran 0.05n 1250n
let half = 0.5 * v(emf)[0]
let lo = 0.2 * v(emf)[0]
let hi = 0.8 * v(emf)[0]

* skew at the last four flips
* The first two flips after the hold still move the flying nodes from
* their held phase, so they are left out of this and of the charges.
* Take the first crossing after each flip, because a plate may bounce
* through half of VIN within 0.3 ns of its edge at ff and 1.4 V.
let skew_a = 0
let skew_b = 0
let k = 0
while k <= 3
  let start = 860n + k * 100n
  meas tran ta1 when v(platea1)=$&half cross=1 td=$&start > /dev/null
  meas tran ta2 when v(platea2)=$&half cross=1 td=$&start > /dev/null
  meas tran tb1 when v(plateb1)=$&half cross=1 td=$&start > /dev/null
  meas tran tb2 when v(plateb2)=$&half cross=1 td=$&start > /dev/null
  let skew_a = max(skew_a, abs(ta1 - ta2))
  let skew_b = max(skew_b, abs(tb1 - tb2))
  let k = k + 1
end

* fall times from 80% to 20% after the first two flips, slower plate
* The rising plate overshoots and sags back through 90% at ff, which a
* 90% trigger would take for a fall.
meas tran fa1 trig v(platea1) val=$&hi fall=1 td=850n targ v(platea1) val=$&lo fall=1 td=850n > /dev/null
meas tran fa2 trig v(platea2) val=$&hi fall=1 td=850n targ v(platea2) val=$&lo fall=1 td=850n > /dev/null
meas tran fb1 trig v(plateb1) val=$&hi fall=1 td=850n targ v(plateb1) val=$&lo fall=1 td=850n > /dev/null
meas tran fb2 trig v(plateb2) val=$&hi fall=1 td=850n targ v(plateb2) val=$&lo fall=1 td=850n > /dev/null

* TICK width on a rising and a falling CLK edge, narrower kept
meas tran tr3 when v(tick)=$&half rise=1 td=250n > /dev/null
meas tran tf3 when v(tick)=$&half fall=1 td=$&tr3 > /dev/null
meas tran tr4 when v(tick)=$&half rise=1 td=350n > /dev/null
meas tran tf4 when v(tick)=$&half fall=1 td=$&tr4 > /dev/null
let wr = tf3 - tr3
let wf = tf4 - tr4

* TICKD delay after TICK, longer kept
meas tran td3 when v(tickd)=$&half rise=1 td=$&tr3 > /dev/null
meas tran td4 when v(tickd)=$&half rise=1 td=$&tr4 > /dev/null
let dr = td3 - tr3
let df = td4 - tr4

* idle current over two CLK periods with the phases constant
meas tran qidle integ i(vmeas) from=240n to=640n > /dev/null

* netted charge per packet over the last four flips
* Forward charge leaves the pump at VOUT. Backward charge enters it at VOUT
* or leaves it into VIN. The pins net every switch of a side, so this
* figure reads low and is kept only beside the per-switch one.
let forward = i(vout_sense) * (i(vout_sense) gt 0)
let backward = -i(vout_sense) * (i(vout_sense) lt 0) - i(vin_sense) * (i(vin_sense) lt 0)
meas tran qforward integ forward from=850n to=1250n > /dev/null
meas tran qbackward integ backward from=850n to=1250n > /dev/null

* voltage across each switch, positive in its forward direction
* An output switch conducts forward from its node into VOUT, an input
* switch from VIN into its node.
let drop_a1_out = v(xpump.flya1) - v(vout_pump)
let drop_a2_out = v(xpump.flya2) - v(vout_pump)
let drop_b1_out = v(xpump.flyb1) - v(vout_pump)
let drop_b2_out = v(xpump.flyb2) - v(vout_pump)
let drop_a1_in = v(vin_pump) - v(xpump.flya1)
let drop_a2_in = v(vin_pump) - v(xpump.flya2)
let drop_b1_in = v(vin_pump) - v(xpump.flyb1)
let drop_b2_in = v(vin_pump) - v(xpump.flyb2)

* channel current of each switch, summed over its fingers
* ngspice gives the BSIM4 drain current [id] in the device's own
* orientation, so its sign does not give the direction of the terminal
* current. A channel always conducts from the higher of drain and source
* to the lower, so the direction comes from the voltage across the switch.
* Capacitive currents at the terminals are left out. The [vds] of each
* finger must follow the voltage across its switch. It is read inside the
* series resistances, so on the right nets it differs by a few millivolts
* on average, and on wrong ones by hundreds. gap is preset to 1 V, so a
* finger that is not in the netlist fails the check too.
let map_v = 0
foreach switch a1_out a2_out b1_out b2_out a1_in a2_in b1_in b2_in
  let current_{$switch} = 0 * time
end
foreach dev $a1_out
  let gap = 1
  let current_a1_out = current_a1_out + abs(@m.xpump.{$dev}.{$pfet}[id])
  let gap = abs(abs(@m.xpump.{$dev}.{$pfet}[vds]) - abs(drop_a1_out))
  let map_v = map_v + (mean(gap) gt map_v) * (mean(gap) - map_v)
end
foreach dev $a2_out
  let gap = 1
  let current_a2_out = current_a2_out + abs(@m.xpump.{$dev}.{$pfet}[id])
  let gap = abs(abs(@m.xpump.{$dev}.{$pfet}[vds]) - abs(drop_a2_out))
  let map_v = map_v + (mean(gap) gt map_v) * (mean(gap) - map_v)
end
foreach dev $b1_out
  let gap = 1
  let current_b1_out = current_b1_out + abs(@m.xpump.{$dev}.{$pfet}[id])
  let gap = abs(abs(@m.xpump.{$dev}.{$pfet}[vds]) - abs(drop_b1_out))
  let map_v = map_v + (mean(gap) gt map_v) * (mean(gap) - map_v)
end
foreach dev $b2_out
  let gap = 1
  let current_b2_out = current_b2_out + abs(@m.xpump.{$dev}.{$pfet}[id])
  let gap = abs(abs(@m.xpump.{$dev}.{$pfet}[vds]) - abs(drop_b2_out))
  let map_v = map_v + (mean(gap) gt map_v) * (mean(gap) - map_v)
end
foreach dev $a1_in
  let gap = 1
  let current_a1_in = current_a1_in + abs(@m.xpump.{$dev}.{$nfet}[id])
  let gap = abs(abs(@m.xpump.{$dev}.{$nfet}[vds]) - abs(drop_a1_in))
  let map_v = map_v + (mean(gap) gt map_v) * (mean(gap) - map_v)
end
foreach dev $a2_in
  let gap = 1
  let current_a2_in = current_a2_in + abs(@m.xpump.{$dev}.{$nfet}[id])
  let gap = abs(abs(@m.xpump.{$dev}.{$nfet}[vds]) - abs(drop_a2_in))
  let map_v = map_v + (mean(gap) gt map_v) * (mean(gap) - map_v)
end
foreach dev $b1_in
  let gap = 1
  let current_b1_in = current_b1_in + abs(@m.xpump.{$dev}.{$nfet}[id])
  let gap = abs(abs(@m.xpump.{$dev}.{$nfet}[vds]) - abs(drop_b1_in))
  let map_v = map_v + (mean(gap) gt map_v) * (mean(gap) - map_v)
end
foreach dev $b2_in
  let gap = 1
  let current_b2_in = current_b2_in + abs(@m.xpump.{$dev}.{$nfet}[id])
  let gap = abs(abs(@m.xpump.{$dev}.{$nfet}[vds]) - abs(drop_b2_in))
  let map_v = map_v + (mean(gap) gt map_v) * (mean(gap) - map_v)
end

* charge of each switch by direction over the last four flips
* The leakage is the mean backward current over quiet intervals, the 18 ns
* after each CLK edge and before the flip that follows it, and comes off
* the backward charge as that mean times the 400 ns of the integral. A
* switch is off before two of the four flips and on before the other two,
* so the mean covers both of its held states. The hold before the flips
* does not serve, because at ff_hot a recharged node ends a half period
* 0.12 V below VIN and its delivering partner 0.1 V above VOUT, which cuts
* the off output switch's leakage to a fifth of that in the hold. Leakage
* runs backward in either held state, so nothing comes off the forward
* charge.
foreach switch a1_out a2_out b1_out b2_out a1_in a2_in b1_in b2_in
  let along = current_{$switch} * (drop_{$switch} gt 0)
  let against = current_{$switch} * (drop_{$switch} lt 0)
  meas tran qforward_{$switch} integ along from=850n to=1250n > /dev/null
  meas tran qbackward_{$switch} integ against from=850n to=1250n > /dev/null
  let leak = 0
  let k = 0
  while k <= 3
    let start = 852n + k * 100n
    let stop = 870n + k * 100n
    meas tran quiet avg against from=$&start to=$&stop > /dev/null
    let leak = leak + quiet / 4
    let k = k + 1
  end
  let back_{$switch}_pct = 100 * (qbackward_{$switch} - leak * 400n) / qforward_{$switch}
end

* largest share of any switch
* Each switch is judged against its own forward charge, not the packet's.
* An output switch of segment A carries a fifth of a packet, so against
* the packet its backward charge would read five times low.
* The share of one slice of segment B is that of its segment, since the
* four slices are the same devices on the same nets.
let backward_pct = back_a1_out_pct
foreach switch a2_out b1_out b2_out a1_in a2_in b1_in b2_in
  let backward_pct = backward_pct + (back_{$switch}_pct gt backward_pct) * (back_{$switch}_pct - backward_pct)
end

let skew_a_ns = skew_a * 1e9
let skew_b_ns = skew_b * 1e9
let fall_a_ns = max(fa1, fa2) * 1e9
let fall_b_ns = max(fb1, fb2) * 1e9
let tick_width_ns = min(wr, wf) * 1e9
let tickd_delay_ns = max(dr, df) * 1e9
let idle_ua = qidle / 400n * 1e6
let forward_pc = qforward / 4 * 1e12
let netted_pct = 100 * qbackward / qforward
let map_mv = map_v * 1e3
print skew_a_ns skew_b_ns fall_a_ns fall_b_ns tick_width_ns tickd_delay_ns idle_ua
print forward_pc netted_pct
print back_a1_out_pct back_a2_out_pct back_b1_out_pct back_b2_out_pct
print back_a1_in_pct back_a2_in_pct back_b1_in_pct back_b2_in_pct
echo "switch map: fingers off their switch by $&map_mv mV on average at most"
if map_v lt 0.1
  print backward_pct
else
  echo "drivers: a listed finger is not on its switch's nets, so backward_pct is not given"
end
.endc
.end
