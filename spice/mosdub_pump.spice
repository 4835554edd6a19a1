* mosdub pump

* Slice 0 is segment A. Slices 1 to 4 share the segment B flying nodes.
* The slices are repeated instances, never m= on this subcircuit.
.subckt mosdub_pump VIN VOUT GND PLATEA1 PLATEA2 PLATEB1 PLATEB2

* Segment A
xslice0 VIN VOUT FLYA1 FLYA2 GND mosdub_core

* Segment B
xslice1 VIN VOUT FLYB1 FLYB2 GND mosdub_core
xslice2 VIN VOUT FLYB1 FLYB2 GND mosdub_core
xslice3 VIN VOUT FLYB1 FLYB2 GND mosdub_core
xslice4 VIN VOUT FLYB1 FLYB2 GND mosdub_core

* Flying capacitors
xbank FLYA1 FLYA2 FLYB1 FLYB2 PLATEA1 PLATEA2 PLATEB1 PLATEB2 GND mosdub_capbank

.ends mosdub_pump
