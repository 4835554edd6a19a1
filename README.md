# mosdub

mosdub is a regulated 1.8 V charge-pump doubler, a hard IP block on SKY130. It runs from one zinc-air cell (1.1 V to 1.4 V) and supplies up to 150 uA to a sensor tag's accelerometer bias and 1.8 V I/O domain, with 4.7 nF off chip. A cross-coupled NMOS doubler with PMOS output switches charges the output, and a StrongARM comparator powered from that output stops the pump whenever the divided output is above the 0.6 V reference. The comparator decides at every CLK edge, each decision moves at most one packet, and an undecided comparator reads as pump.

The NMOS pair of each core slice sits in a deep n-well with its n-well and p-well at VIN, so it sees no body effect at 1.1 V. The n-wells of the PMOS output switches follow the higher of the flying node and VOUT.

This is release v0.2 in progress. The whole regulator runs at transistor level with the pump drawn in Magic and extracted, and every binding row is judged in CI at every corner, with the regulation rows trimmed and over eight mismatch samples. The real-number model, the logic bench around it and the OpenROAD flow of the control logic come in v0.3.

```
 VIN ──┬──────────────────────────────┬────────────────────────────┐
       │ mosdub_precharge ◄── CHARGED │                            │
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
| EN | input | VIN | High to regulate. Low resets the control logic at once, which moves at most one packet a segment and leaves both phases at 0 |
| RANGE | input | VIN | High for 150 uA (segments A and B), low for 20 uA (A only) |
| TRIM[4:0] | input | VIN | Two's complement, 0 untrimmed, one code 7.9 mV |

## Start-up

After EN rises, mosdub_ctrl raises PRECHARGE on the second TICKD. mosdub_precharge then connects VIN to VOUT through a 4000 um switch, but only while its detector sees VOUT below VIN, and raises CHARGED once VOUT is within a few tens of millivolts of VIN. The precharge ends on the first TICKD that reads CHARGED, or after two TICKDs, whichever comes first, and the pump then runs on every decision until the comparator gives a valid ABOVE. At tt and ss_cold the two TICKDs end it first. The switch's gate then rises over some hundreds of nanoseconds, so the output goes on rising towards VIN while the pump starts. With the output still charged, the detector keeps the switch off, so a re-enable costs the output nothing.

The switch draws its charge from the cell's pin capacitor in a peak of up to 199 mA at ff_hot and 1.4 V (17 mA at ss_cold and 1.1 V, 74 mA at tt and 1.2 V), from `signoff sim signoff/mosdub.toml precharge` on the schematic at each corner, with the cell model's 1 uF at the pin. Halving that bench's 0.5 ns step limit moved the peak by less than 0.1% at ff_hot and ss_cold. Keep VIN's decoupling close to the block.

The control logic is 247 transistors of sky130_fd_sc_hd cells (4 dfrtp, 3 dfxtp and 9 gates), against 459 in v0.1, because its kit cells are simulated in every whole-regulator run.

## Results

Every figure below comes from one clean-clone CI run (`.ci/run` with an empty HOME) of commit 6ac919a, on 2026-12-25 on this 8-core machine. The pump is simulated extracted from its layout, capacitance only, in every row, and every other block from its schematic. signoff calls each such row "met on the schematic", because not every block in it is extracted. The rows and their limits are the specification's, and rows marked own are the project's. Each regulator row runs at the corner's own supply unless the row names one, so tt is at 1.2 V, ss_cold at 1.1 V and ff_hot at 1.4 V. signoff/pending lists every row that is not met yet.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, untrimmed mean error at typical | at most 40 mV | 13.46 mV | | |
| function_corners, untrimmed mean error | at most 120 mV | 13.46 mV | 11.38 mV | 17.25 mV |
| vout_trimmed, at 1.1 V and 1.4 V | at most 40 mV | 4.57, 7.51 mV | 3.47, 5.04 mV | 5.18, 9.39 mV |
| Untrimmed error at the trim condition, and the code | not a row | 6.49 mV, code -1 | 5.76 mV, code -1 | 7.00 mV, code -1 |
| vout_trimmed_mismatch, worst of eight samples, at 1.1 V and 1.4 V | at most 40 mV | 8.81, 11.69 mV | | |
| ripple, 150 uA, 1.4 V | at most 30 mV | 11.48 mV | 11.01 mV | 15.64 mV |
| efficiency_high, 150 uA, 1.2 V | at least 50% | 71.82% | 71.50% | 71.08% |
| efficiency_low, 20 uA, 1.2 V | at least 45% | 62.82% | 64.06% | 52.42% |
| efficiency_stretch, 150 uA, 1.2 V | at least 62% | 71.82% | | |
| quiescent, low range, 1.2 V | at most 10 uA | 6.91 uA | | |
| startup, to 1.75 V at 1.1 V | at most 30 us | 8.94 us | 13.95 us | 7.54 us |
| trim_step | at most 8 mV | 7.92 mV | 7.93 mV | 7.90 mV |
| trim_span | at least 120 mV | 122.4 mV | 122.4 mV | 121.9 mV |
| core_stress (own) | at most 1.95 V | 1.504 V | 1.290 V | 1.755 V |
| packets_per_decision (own) | at most 1 | 1 | 1 | 1 |
| late_flips (own) | 0 | 0 | 0 | 0 |
| comparator_low_supply (own), reads as pump | 1 | 1 | 1 | 1 |
| reenable_minimum (own), at 1.1 V | at least 1.75 V | 1.797 V | 1.798 V | 1.785 V |
| backward_charge (own) | at most 1% | 0.19% | 0.53% | 0.02% |
| pump_current, extracted pump at 1.1 V | at least 165 uA | 265.5 uA | 231.0 uA | 293.2 uA |
| model_agreement, logic_bench, logic_reset | | not built | | |
| flow_violations, flow_setup_slack, flow_hold_slack | | not built | | |

A trimmed figure is the worst of the four cases (each range, at full load and with no load) with the code held. The code is chosen at the corner's process, 1.2 V and 27 C, from an untrimmed run at code 0, and the untrimmed row above gives that run's error. The eight mismatch samples drew untrimmed errors of 9.0 mV to 37.5 mV and codes of -5 to +3, and each sample was trimmed on its own. At ss_cold, 1.1 V and 150 uA the pump fired on 54.8% of decisions, so the slow corner keeps its headroom.

The no-load means come from short cases, as the section on simulation says. At tt the high range's no-load mean read 3.8 mV high against a 60 us run (`make noload-check`), so the high-range errors above may be some 4 mV pessimistic. The low range agreed within 0.2 mV.

The six rows that are not built belong to v0.3, and signoff/pending lists them with their reasons, as it does the model, the flow and their two planted faults. So `signoff run signoff/mosdub.toml` ends with SIGNOFF OPEN, and only those six rows fail. `signoff run signoff/mosdub_pump.toml` ends with SIGNOFF PASS.

## Getting started

On a fresh machine, from the repository's root:

```
make typical     # build everything and run the regulator at typical, printing its figures
make test        # the unit tests, then signoff run on every configuration in signoff/
```

`make test` takes about 42 minutes on 8 cores. The runs that CI leaves out are make targets, and their recorded results are in doc/.

| Target | What it runs | Results |
|---|---|---|
| `make regulation` | The regulation bench at tt and 1.2 V | printed |
| `make convergence` | The function and startup benches at every corner, with the step control and with it halved | doc/convergence.rst |
| `make noload-check` | The short no-load mean against a full-length no-load run, at tt in both ranges | doc/convergence.rst |
| `make crossings` | Each block's shortest bench at the crossing corners | doc/crossings.rst |
| `make modelcheck` | Every leaf in plain ngspice, without signoff's ng_nomodcheck, at five corners | printed |
| `make doc/mosdub_pump.png` | The picture of the layout | doc/mosdub_pump.png |

### Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Only its last line SIGNOFF PASS means signed off |
| ngspice 45 | Every transistor simulation |
| xschem | Netlists the leaf schematics |
| Magic | Draws mosdub_pump from layout/mosdub_pump.tcl |
| KLayout | Renders the layout picture (signoff also runs its DRC) |
| Yosys with read_slang | Synthesises mosdub_ctrl onto sky130_fd_sc_hd |
| Icarus Verilog | Runs the control logic testbench on the RTL and on the synthesised netlist |
| tclsh 8.6 with tcllib | Benches, measurements, the sizing tool, the schematic scripts and their tests |
| SKY130 (sky130A) | Under $PDK_ROOT, with sky130_fd_pr and sky130_fd_sc_hd |

.ci/run installs the Debian packages (make, tcl, tcllib), checks the other tools and runs `make test`.

## Sign-off

`signoff run signoff/mosdub.toml` is the regulator's sign-off. It runs every bench at the typical, slow (ss_cold) and fast (ff_hot) corners, over eight fixed-seed mismatch samples where a row asks for them, and holds each figure to the specification's limits in signoff/mosdub.limits.toml, an unchanged copy of the locked file. `signoff run signoff/mosdub_pump.toml` checks the drawn pump: DRC in KLayout and Magic, LVS against the schematic, extraction, and its headroom row on the extracted netlist. Only a run that ends with SIGNOFF PASS is signed off. A run that ends with SIGNOFF OPEN has failed only on rows listed in signoff/pending.

Each configuration holds a planted fault, a patch under tests/faults/ that signoff applies to a copy of the project and that must fail a check there. The layout fault cuts the segment B flying-node lines short (LVS), and the circuit fault adds one unit resistor to trim bit 4 (trim_step).

## Layout

mosdub_pump is drawn by layout/mosdub_pump.tcl with the kit's device generators, in 215.7 um by 542.2 um. The five core slices stand in the middle, segment A between the segment B slices, and each slice's two halves are the same shape turned about its centre. All ten core NMOS share one deep n-well, tied with its p-well rings to VIN, and each output switch has its own n-well. The ten capacitor units stand in two columns of five, B1 B2, B2 B1, A1 A2, B2 B1, B1 B2 from the top, so segment B is common-centroid and segment A symmetric. The extracted flying nodes of each segment carry the same capacitance to ground within 0.2%.

![mosdub_pump layout](doc/mosdub_pump.png)

Magic counts the metal4 over each capacitor unit against its metal3 plate as 0.68 pF more between the plates, on top of the 16 pF of the device, so the extracted flying capacitors read about 4% high.

## Layout of the repository

| Path | Content |
|---|---|
| xschem/ | Leaf schematics, one block a file. mosdub_core, mosdub_comparator and mosdub_precharge are typed out by the Tcl script beside each (`tclsh xschem/NAME.tcl`), so edit the script. The other leaf schematics are their own source |
| spice/ | mosdub_pump.spice and mosdub.spice, above the leaves |
| layout/ | The Magic Tcl script that draws mosdub_pump |
| rtl/, synth/ | mosdub_ctrl and its Yosys script |
| scripts/ | The netlist writer of the logic, the step window writer, the convergence study, the crossings, the model check, the sizing check and the layout picture |
| benches/ | The benches: ngspice decks and Tcl command benches |
| tools/measure.tcl, tools/figures.tcl | Measurements of the benches |
| tools/pump_sizing.tcl | Closed-form sizing of the doubler |
| tests/ | Tests of the measurements, the bench library, the sizing tool and the control logic, and the planted faults |
| sweeps/ | The configurations of the runs outside CI |
| doc/ | Design review, convergence study, crossings, and a note for each design failure met |

Everything under build/ is generated by `make` and never edited. The step window (build/step_window.spice) is written by scripts/step_window.tcl and the logic's netlist (build/ctrl/mosdub_ctrl.spice) by scripts/netlist_to_spice.tcl from Yosys's JSON.

## Simulation

The whole regulator is simulated with method=gear, klu and trtol 1. A StrongARM regenerates with a time constant of 45 ps to 150 ps, and longer Gear steps damp it, so each whole-regulator deck holds a source whose corners sit 125 ps apart over the regeneration after every CLK edge, from 0.5 ns to 5 ns (1.5 ns to 8 ns for the slow process). ngspice restarts with a short step after each corner, so the step stays short there and nowhere else. trtol 1 keeps the kit flip-flops from flipping inside one long step. `make convergence` halves both and shows every figure converged (doc/convergence.rst).

Every case starts near its steady state. A full-load case runs 4 us (high range) or 7.5 us (low range) from 1.80 V, and its figures are taken over whole packet intervals after the first skipped decision. Its efficiency counts the energy left on the output capacitor between the ends of that window. A no-load packet interval is some 30 us, longer than any affordable case, so a no-load case runs 3.5 us with a 20 uA bench pull that brings a packet every few microseconds. The trip level lies between the highest output at which the comparator pumped and the lowest at which it held, and the lift of one packet is its change over two decisions less the droop. With no load the output rises by one lift at the first decision below the trip level and droops back linearly, so its mean is the trip level plus half a lift. Because the tap lags a packet by about a decision, the trip level may spread by up to 0.6 mV, and the mean takes the middle. Packets on decisions in a row share their lift. `make noload-check` compares that mean with a 60 us run with no load at tt. The low range agrees within 0.2 mV, and the high range reads 3.8 mV high, because after 39 us of idling a packet lifted the output by 10.2 mV against 18.4 mV for the first packet of a short case (doc/convergence.rst). The quiescent bench builds its no-load currents the same way, as the idle currents plus the packet rate with no load times each current's charge a packet.

## CPU time

The clean-clone CI run of commit 6ac919a took 41.6 minutes of wall time on this 8-core machine, of which the regulator's rows took 36.9 minutes in its `signoff run` and its planted fault 3.8 minutes. Every ngspice run uses one thread, and signoff runs eight at a time. The table gives each bench's seconds, summed over its runs, from the times that the benches print (the Tcl benches) or from their log files (the ngspice decks). They are wall seconds of single-thread runs on a fully loaded machine, so they stand close to CPU seconds.

| Bench | Runs | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function | 4 cases a corner | 429 s | 472 s | 416 s |
| regulation | 5 a corner and supply, 16 mismatch runs | 503 s to 594 s a run, 13,689 s in all | | |
| startup | 3 a corner | 376 s | 533 s | 356 s |
| quiescent | 1 | 108 s | | |
| trim | 1 a corner | 171 s | 228 s | 22 s |
| comparator | 1 a corner | 97 s | 98 s | 95 s |
| drivers | 1 a corner | 16 s | 18 s | 16 s |

The regulator's benches took about 17,100 s in all, so the run's length is bound by the 25 regulation runs of about 9 minutes each, eight at a time.
