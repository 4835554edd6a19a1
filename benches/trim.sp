trim thresholds of every code

* Cell model on VIN
vcell emf 0 {vdd}
rcell emf vin 10
cpin vin 0 1u

* Output forced and swept, reference from its pin
vout vout 0 1.8
vref vref 0 {vref}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

xdiv vout vin 0 trim0 trim1 trim2 trim3 trim4 tap mosdub_divider

* Tighten the solution tolerances
* At the default reltol the solution after each 10 mV point can stop
* 0.02 mV short in the threshold. The 1 mV sweep met the tight one within
* 0.01 mV either way.
.option reltol=1e-6 vntol=1e-9

* Sweep 60 mV around each code's nominal threshold
* The tap is linear in the output to well within 0.01 mV over 10 mV, so
* the interpolation of meas finds the threshold from 10 mV steps. A code
* whose threshold lies outside its window writes a line that the reader
* rejects, since a failed meas would keep the previous code's value.
.control
op
let vinlevel = v(vin)
setplot const
let level = op1.vinlevel
let code = -16
while code < 16
  let u = code + 32
  if code >= 0
    let u = code
  end
  let bit = 0
  let rest = u
  while bit < 5
    let b = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let lvl = b * level
    if bit = 0
      alter vtrim0 dc = $&lvl
    end
    if bit = 1
      alter vtrim1 dc = $&lvl
    end
    if bit = 2
      alter vtrim2 dc = $&lvl
    end
    if bit = 3
      alter vtrim3 dc = $&lvl
    end
    if bit = 4
      alter vtrim4 dc = $&lvl
    end
    let bit = bit + 1
  end
  let start = 1.77 + (code + 0.5) * 7.9e-3
  let stop = start + 0.06
  dc vout $&start $&stop 10m
  let threshold = 0
  meas dc threshold when v(tap)=v(vref)
  if threshold > 0
    echo "threshold $&code $&threshold" >> thresholds.txt
  else
    echo "no threshold for code $&code between $&start V and $&stop V" >> thresholds.txt
  end
  setplot const
  let code = code + 1
end
.endc
.end
