Precharge n-well floating
=========================

With the precharge switch on and VIN close to VOUT, both well-select PMOS were off and gate coupling pulled the well to 0.88 V, which forward-biased the junctions. A third PMOS, gated by the switch gate, now ties the well to VIN while the switch is on.
