# mosdub

mosdub is a regulated 1.8 V charge-pump doubler, a hard IP block on SKY130. It runs from one zinc-air cell (1.1 V to 1.4 V) and supplies up to 150 uA to a sensor tag's accelerometer bias and 1.8 V I/O domain, with 4.7 nF off chip. A cross-coupled NMOS doubler with PMOS output switches charges the output, and a StrongARM comparator powered from that output stops the pump whenever the divided output is above the 0.6 V reference. The comparator decides at every CLK edge, each decision moves at most one packet, and an undecided comparator reads as pump.

The NMOS pair of each core slice sits in a deep n-well with its n-well and p-well at VIN, so it sees no body effect at 1.1 V. The n-wells of the PMOS output switches follow the higher of the flying node and VOUT.

This is release v0.1: the whole regulator at transistor level, simulated on the schematic. No block is drawn yet.

```
 VIN ──┬──────────────────────────────┬────────────────────────────┐
       │ mosdub_precharge             │                            │
 CLK ─►│ mosdub_drivers: TICK on      │ mosdub_pump: 5 core slices │
       │ every edge, TICKD 15 ns      │ NMOS pair in deep n-well,  ├──► VOUT ──┬── 4.7 nF + ESR
       │ later, A and B plate drivers │ PMOS switches with         │          │
       │ ─────────────────────────────► switched n-wells, flying   │          │
       │        ▲                     │ caps A 16 pF, B 64 pF      │          │
       │        │ PHASE_A, PHASE_B    └────────────────────────────┘          │
 EN ──►│ mosdub_ctrl (kit cells on VIN, clocked by TICKD)                     │
RANGE─►│        ▲ ABOVE, VALID                                                │
       │ mosdub_comparator (on VOUT), strobed by TICK ◄── TAP ◄── mosdub_divider ◄┘
 VREF ─────────►│                                   5-bit trim ◄── TRIM[4:0]
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VIN | supply | 1.1 V to 1.4 V | Cell input |
| VOUT | output | 1.8 V | Regulated output, needs 4.7 nF off chip |
| GND | ground | 0 V | Substrate and return |
| CLK | input | VIN | 5 MHz, 50% duty |
| VREF | input | 0.6 V | Reference, high impedance |
| EN | input | VIN | High to regulate. Low clears the control logic and holds both phases |
| RANGE | input | VIN | High for 150 uA (segments A and B), low for 20 uA (A only) |
| TRIM[4:0] | input | VIN | Two's complement, 0 untrimmed, one code 7.9 mV |

## Results

Every figure below is from the schematic (no extracted layout exists yet), at the corner named, from the run named. The rows and their limits are those of the specification. signoff/pending lists every row that is not met yet, with its best figure.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| function_typical, untrimmed error | at most 40 mV | 11.2 mV | | | function bench in `signoff run`, schematic |
| function_corners, untrimmed error | at most 120 mV | 11.2 mV | 9.9 mV | 14.4 mV | function bench in `signoff run`, schematic |
| core_stress (own), core terminal voltage | at most 1.95 V | 1.45 V | 1.29 V | 1.71 V | function bench in `signoff run`, schematic |
| packets_per_decision (own), at 1.4 V | at most 1 | | | 5 (missed) | function bench in `signoff run`, schematic |
| startup, enable to 1.75 V at 1.1 V | at most 30 us | 14.3 us | 29.97 us | 9.1 us | startup bench in `signoff run`, schematic |
| reenable_minimum (own), at 1.1 V | at least 1.75 V | 1.813 V | 1.795 V | 1.813 V | startup bench in `signoff run`, schematic |
| quiescent, no-load input current | at most 10 uA | 6.61 uA | | | quiescent bench in `signoff run`, schematic |
| trim_step | at most 8 mV | 7.92 mV | 7.93 mV | 7.90 mV | trim bench in `signoff run`, schematic |
| trim_span | at least 120 mV | 122.4 mV | 122.4 mV | 121.9 mV | trim bench in `signoff run`, schematic |
| comparator_low_supply (own) | reads as pump | yes | yes | yes | comparator bench in `signoff run`, schematic |
| plate_skew_a and plate_skew_b (own) | at most 0.3 ns | 0.11 ns, 0.17 ns | 6.90 ns, 7.02 ns (missed) | 1.62 ns, 1.63 ns (missed) | drivers bench in `signoff run`, schematic |
| vout_trimmed, ripple, efficiency rows | | not run in CI | | | regulation bench, `make regulation`, see below |
| model_agreement, logic and flow rows | | not built | | | |

All figures come from one whole `signoff run signoff/mosdub.toml` on this machine. The start-up at ss_cold meets its limit by only 0.03 us.

The quiescent run at tt drew 6.61 uA from the cell. Of that, 4.64 uA went to the VIN domain (drivers, logic and the VIN pins of the other blocks), 1.96 uA into the core, and the VOUT domain (divider, comparator and precharge switch) drew 1.95 uA from the output.

The start-up bench precharged the output to 0.99 V at tt, 0.64 V at ss_cold and 1.09 V at ff_hot (at 1.1 V input), and trimmed to code -1 at every corner.

At no load the mean output is taken over whole settled intervals only. At ff_hot in the high range one packet lifts the output by about 17 mV and the next comes some 40 us later, so a 50 us run holds a single settled packet. The window then runs from the point before it where the output falls through its final value to the end of the run, which is one whole interval in another phase.

The sizing tool gives 2.183 V for the free-running pump at 1.2 V and 150 uA with 3% top-plate and 2% bottom-plate parasitic, and ngspice gives 2.183 V for the pump schematic at tt (`tclsh scripts/sizing_check.tcl`).

## Getting started

On a fresh machine, from the repository's root:

```
make typical     # build everything and run the regulator at typical, printing its figures
make test        # the unit tests, then signoff run on every configuration in signoff/
```

`make regulation` runs the trim-and-hold regulation bench at typical. It is too long for CI (see below).

### Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Only its last line SIGNOFF PASS means signed off |
| ngspice 45 | Every transistor simulation |
| xschem | Netlists the leaf schematics |
| Yosys with read_slang | Synthesises mosdub_ctrl onto sky130_fd_sc_hd |
| Icarus Verilog | Runs the control logic testbench |
| tclsh 8.6 with tcllib | Benches, measurements, the sizing tool and its tests |
| SKY130 (sky130A) | Under $PDK_ROOT, with sky130_fd_pr and sky130_fd_sc_hd |

.ci/run installs the Debian packages (make, tcl, tcllib), checks the other tools and runs `make test`.

## Sign-off

`signoff run signoff/mosdub.toml` is the project's sign-off. It runs every bench at the typical, slow (ss_cold) and fast (ff_hot) corners and holds each figure to the specification's limits in signoff/mosdub.limits.toml, an unchanged copy of the locked file. Only a run that ends with SIGNOFF PASS is signed off. A run that ends with SIGNOFF OPEN has failed only on rows listed in signoff/pending.

## Layout of the repository

| Path | Content |
|---|---|
| xschem/ | Leaf schematics, one block a file |
| spice/ | mosdub_pump.spice and mosdub.spice, above the leaves |
| rtl/, synth/ | mosdub_ctrl and its Yosys script |
| scripts/netlist_to_spice.tcl | Writes the synthesised logic as a SPICE netlist of kit cells into build/ctrl/ |
| benches/ | The benches: ngspice decks and Tcl command benches |
| tools/measure.tcl, tools/figures.tcl | Measurements of the benches |
| tools/pump_sizing.tcl | Closed-form sizing of the doubler |
| tests/ | Tests of the measurements, the sizing tool and the control logic |
| sweeps/ | The configuration of runs too long for CI |
| doc/ | Design review, and a note for each design failure met |

The leaf schematics were typed out by short scripts that are not kept in the repository; the schematics themselves are the source. Everything under build/ is generated by `make` and never edited.

## CPU time

The figures below come from the whole `signoff run signoff/mosdub.toml` on this machine (8 cores, with the benches running side by side), so they are wall-clock times on a loaded machine.

| Run | Simulated | Time at tt |
|---|---|---|
| function bench, four cases | 130 us | 52 minutes (50 and 54 at ss_cold and ff_hot) |
| startup bench, trim and two start-ups | 66 us | 31 minutes (trim 7.7, start-up 16.3, re-enable 6.9) |
| quiescent bench | 32 us | 49 minutes |
| trim bench, 32 DC sweeps | DC | 3 to 5 minutes |
| comparator and drivers benches | 14 us and 1 us | about 1.5 minutes each |
| regulation bench (outside CI) | 145 us | about 70 minutes, estimated from the function bench |
| whole `signoff run` | | 54 minutes wall |

The longest runs are the function benches. The whole circuit takes about 24 s of wall time on the loaded machine for each simulated microsecond, because the kit cells of the logic, the drivers and the comparator switch on every 100 ns decision. The simulator options are method=gear, klu and trtol 1. At the default trtol of 7 the long time steps flipped the latches of the kit flip-flops and damped the comparator, which doubled phase flips at ff_hot and left decisions unresolved (see doc/failures/ff-double-flips.rst). trtol 1 costs about 1.8 times the CPU time. The quiescent deck also sets a 100 pA current tolerance, because its sense sources carry only picoamperes (doc/failures/quiescent-sense-sources.rst).
