mosdub noise estimate of the trip level

* ngspice has no periodic noise analysis, and the comparator is a clocked
* latch, so this deck gives only an estimate. It reads the noise at the
* comparator's inputs from the divider and the reference's source
* impedance, with the comparator idle between strobes as their load, and
* refers it to the output through the divider. The StrongARM's own noise
* during regeneration is not in it.

* Cell supply and a held output
vcell cell 0 {vdd}
rcell cell vin 10
vout vout 0 dc 1.8 ac 1

* Divider at code 0
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
xdivider vout vin 0 trim0 trim1 trim2 trim3 trim4 tap mosdub_divider

* Reference through 10 kohm
vref_source vref_ideal 0 {vref}
rref vref_ideal vref 10k

* Comparator idle, strobe low
vtick tick 0 0
xdut vout vin 0 tap vref tick above valid mosdub_comparator

.control
set num_threads=1
op

* Integrate the noise across the inputs to 1 GHz
* The strobe samples whatever noise the tap carries, so the whole band
* folds into each decision. The noise referred to the VOUT source is the
* noise of the output level at which the comparator trips.
noise v(tap, vref) vout dec 20 1 1g
setplot noise2
let input_uv = 1e6 * onoise_total
let output_uv = 1e6 * inoise_total
echo "input_uv = $&input_uv"
echo "output_uv = $&output_uv"
.endc
.end
