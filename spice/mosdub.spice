* mosdub top level

.subckt mosdub VIN VOUT GND CLK VREF EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* Clock, strobe and plate drivers
xdrivers VIN GND CLK PHASE_A PHASE_B TICK TICKD PLATEA1 PLATEA2 PLATEB1 PLATEB2 mosdub_drivers

* Core slices and flying capacitors
xpump VIN VOUT GND PLATEA1 PLATEA2 PLATEB1 PLATEB2 mosdub_pump

* Output sense
xdivider VOUT VIN GND TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TAP mosdub_divider
xcomparator VOUT VIN GND TAP VREF TICK ABOVE VALID mosdub_comparator

* Control, synthesised on VIN
xctrl TICKD EN RANGE VALID ABOVE CHARGED PHASE_A PHASE_B PRECHARGE VIN GND mosdub_ctrl

* Start-up
xprecharge VIN VOUT GND PRECHARGE CHARGED mosdub_precharge

* Wire loads, estimated
* PHASE_A and PHASE_B cross from the logic to the drivers, TICK runs to the
* comparator and TICKD to eleven clock pins.
cwire1 PHASE_A GND 5f
cwire2 PHASE_B GND 5f
cwire3 TICK GND 10f
cwire4 TICKD GND 15f
cwire5 VALID GND 5f
cwire6 ABOVE GND 5f
cwire7 PRECHARGE GND 5f
cwire8 CHARGED GND 5f

.ends mosdub
