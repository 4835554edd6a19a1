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
  dc vout 1.6 2.0 1m
  meas dc threshold when v(tap)=v(vref)
  echo "threshold $&code $&threshold" >> thresholds.txt
  setplot const
  let code = code + 1
end
.endc
.end
