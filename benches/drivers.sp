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
* segments together.
vout vout_source 0 1.80
resr vout_source vout 0.1
vin_sense vdut vin_pump 0
vout_sense vout_pump vout 0
xpump vin_pump vout_pump 0 platea1 platea2 plateb1 plateb2 mosdub_pump

* Start the flying nodes near their held phase
.ic v(xpump.flya1) = {vdd} v(xpump.flya2) = 1.80 v(xpump.flyb1) = {vdd} v(xpump.flyb2) = 1.80

.control
set num_threads=1
save v(clk) v(tick) v(tickd) v(platea1) v(platea2) v(plateb1) v(plateb2) v(emf) i(vmeas) i(vin_sense) i(vout_sense)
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

* forward and backward charge per packet over the last four flips
* Forward charge leaves the pump at VOUT. Backward charge enters it at VOUT
* through a PMOS in a both-low interval, or leaves it into VIN through an
* NMOS in a both-high one. Each sense source reads current from its first
* node to its second. Both segments flip together, so a backward current of
* one side is not hidden by a forward one of its partner.
let forward = i(vout_sense) * (i(vout_sense) gt 0)
let backward = -i(vout_sense) * (i(vout_sense) lt 0) - i(vin_sense) * (i(vin_sense) lt 0)
meas tran qforward integ forward from=850n to=1250n > /dev/null
meas tran qbackward integ backward from=850n to=1250n > /dev/null

let skew_a_ns = skew_a * 1e9
let skew_b_ns = skew_b * 1e9
let fall_a_ns = max(fa1, fa2) * 1e9
let fall_b_ns = max(fb1, fb2) * 1e9
let tick_width_ns = min(wr, wf) * 1e9
let tickd_delay_ns = max(dr, df) * 1e9
let idle_ua = qidle / 400n * 1e6
let forward_pc = qforward / 4 * 1e12
let backward_pct = 100 * qbackward / qforward
print skew_a_ns skew_b_ns fall_a_ns fall_b_ns tick_width_ns tickd_delay_ns idle_ua
print forward_pc backward_pct
.endc
.end
