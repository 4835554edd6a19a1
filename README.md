# mosdub

mosdub is a regulated 1.8 V charge-pump doubler, a hard IP block on SKY130. It runs from one zinc-air cell (1.1 V to 1.4 V) and supplies up to 150 uA to a sensor tag's accelerometer bias and 1.8 V I/O domain, with 4.7 nF off chip. A cross-coupled NMOS doubler with PMOS output switches charges the output, and a StrongARM comparator powered from that output stops the pump whenever the divided output is above the 0.6 V reference. The comparator decides at every CLK edge, each decision moves at most one packet, and an undecided comparator reads as pump.

The NMOS pair of each core slice sits in a deep n-well with its n-well and p-well at VIN, so it sees no body effect at 1.1 V. The n-wells of the PMOS output switches follow the higher of the flying node and VOUT.

This is release v0.4. The whole regulator runs at transistor level with the pump drawn in Magic and extracted, and every binding row is judged in CI at every corner, with the regulation rows trimmed and over eight mismatch samples. The divider trims one unit of its string a code, so the trim rows hold over mismatch too. A real-number SystemVerilog model takes its parameters from block runs at each corner and agrees with the transistors, the control logic is checked in a loop closed by that model and goes through the kit's stock OpenROAD flow, and a Tcl script maps one measurement to a trim code. The datasheet is doc/datasheet.rst.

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

## Views

An integrator drops mosdub into a chip from xschem and SPICE, and simulates the chip's logic with the model.

| View | Built by | Content |
|---|---|---|
| xschem/mosdub.sym | hand-written | Symbol with the twelve pins of the port table. Put xschem/ on XSCHEM_USER_LIBRARY_PATH |
| build/mosdub_ip.spice | `make` (scripts/ip_netlist.tcl) | The whole IP as one SPICE netlist: the leaf schematics, the control logic as sky130_fd_sc_hd cells, the pump extracted from its layout (layout/extract_pump.tcl), and the top level. Its first lines name the kit files to include |
| model/mosdub.sv | hand-written | Real-number model for logic simulation of a chip, with rtl/mosdub_ctrl.sv as its control logic. VIN, VREF and VOUT are reals, and LOAD is the current drawn from VOUT |
| build/layout/mosdub_pump.gds | `make` (layout/mosdub_pump.tcl) | Layout of the pump, the block that is drawn |
| build/flow/ | `make flow` (scripts/flow.tcl) | The control logic placed and routed by the stock OpenROAD flow |

## Start-up

After EN rises, mosdub_ctrl raises PRECHARGE on the second TICKD. mosdub_precharge then connects VIN to VOUT through a 4000 um switch, but only while its detector sees VOUT below VIN, and raises CHARGED once VOUT is within a few tens of millivolts of VIN. The precharge ends on the first TICKD that reads CHARGED, or after two TICKDs, whichever comes first, and the pump then runs on every decision until the comparator gives a valid ABOVE. At tt and ss_cold the two TICKDs end it first. The switch's gate then rises over some hundreds of nanoseconds, so the output goes on rising towards VIN while the pump starts. With the output still charged, the detector keeps the switch off, so a re-enable costs the output nothing.

The start-up figures hold from a discharged output. If EN rises while VOUT floats partway up, as it can after a long time disabled with no load, the divider's tap starts below its share of VOUT, so the output overshoots the regulation window and comes back into it only as the load drains it.

The switch draws its charge from the cell's pin capacitor in a peak of up to 199 mA at ff_hot and 1.4 V (17 mA at ss_cold and 1.1 V, 74 mA at tt and 1.2 V), from `signoff sim signoff/mosdub.toml precharge` on the schematic at each corner, with the cell model's 1 uF at the pin. Halving that bench's 0.5 ns step limit moved the peak by less than 0.1% at ff_hot and ss_cold. Keep VIN's decoupling close to the block.

The control logic is 247 transistors of sky130_fd_sc_hd cells (4 dfrtp, 3 dfxtp and 9 gates), against 459 in v0.1, because its kit cells are simulated in every whole-regulator run.

## Trim

mosdub_divider is a string of 242 units of res_high_po_1p41, each 1.41 um by 150 um, and one adjust resistor of 207 um, 7.4 Mohm to 8.5 Mohm with the code, so it draws about 0.24 uA at 1.8 V at typical resistance. From VOUT down it holds 135 fixed units, a 207 um adjust resistor, the 31 units of the trim string and 76 lower units to ground. A five-level tree of 4 um NMOS switches picks one of the 32 taps of the trim string, so every code moves the tap by exactly one unit, through five switches on every path. The units' bodies sit on VOUT or on ground in proportion to the voltage along the string, and a MIM bank that follows the code couples the tap to VOUT, so the tap follows a packet within a decision.

Trim each part once at 1.2 V, 27 C, 150 uA and RANGE high. Measure the mean output with TRIM at 0, and run `tclsh tools/trim.tcl VOLTS`, which prints the code to program. It computes round((1.800 V - output) / 7.895 mV) and clamps it to -16 to 15, with a warning beyond the span. It fails, with a message and a non-zero exit, on an output that the clamped code would leave more than 40 mV from 1.800 V, and on an input that is not one plain number between 1.1 V and 2.8 V. The regulation and startup benches trim each corner and each mismatch sample with the same script.

## Model

model/mosdub.sv models the doubler, its drivers, the divider, the comparator and the precharge in real numbers, around the RTL of the control logic. Each flying node relaxes by an exact exponential towards VOUT through its output switch or towards VIN through its recharge switch, and the drivers pay for the charge of the top-plate and bottom-plate parasitics. Its parameters are the switch resistances, the two parasitic ratios and the comparator offset, and the `model` bench takes them at each corner from DC and AC runs of the drawn core devices, the extracted pump and the comparator bench. The same bench runs the model and the transistors on one case and prints the difference in efficiency (model_agreement), at tt. The `headroom` bench is the same bench without the transistor case, and gives model_headroom at every corner. doc/model.rst describes the model, and `make model-records` gives what is too long for CI from it: the no-load packet interval at every corner, the output spectrum over 1.31 ms, and the trimmed error of all 32 codes.

## Control logic

The `logic` bench runs benches/logic_bench.sv, which drives EN, RANGE and the load of the model around the RTL and checks every PHASE_A and PHASE_B flip against the rule of the plan: flips only just after a TICKD or with EN falling, PRECHARGE first and for at most two TICKDs, then PHASE_A on every TICKD without a valid ABOVE and PHASE_B with it while RANGE was high. It starts from 0 V with no valid decision, loads and unloads the output, changes RANGE under load, leaves 20 decisions unresolved, drops EN at 13 points of a TICKD period and re-enables with the output charged, and loses the reference while running and at start-up. benches/logic_reset.sv powers the logic up with EN low and every other input unknown, in Icarus, on the RTL and on the synthesised netlist, and counts unknown outputs. scripts/flow.tcl runs the kit's stock OpenROAD flow on the logic with the slow and fast Liberty corners, a 5% derate and the constraints of flow/mosdub_ctrl.sdc, and reads the violations and the worst slacks from the flow's reports.

## Results

Every figure below comes from the clean-clone CI run of commit 94b0fba (`.ci/run` with an empty HOME, ../shared beside the clone) on 2026-12-26 on this 8-core machine, which ended SIGNOFF PASS on both configurations with every planted fault caught and signoff/pending empty. doc/records/ci.md holds that run's tables as signoff wrote them, generated by scripts/ci_record.tcl. The pump is simulated extracted from its layout, capacitance only, in every row, and every other block from its schematic. signoff calls each such row "met on the schematic", because not every block in it is extracted. The rows and their limits are the specification's, and rows marked own are the project's. Each regulator row runs at the corner's own supply unless the row names one, so tt is at 1.2 V, ss_cold at 1.1 V and ff_hot at 1.4 V. signoff/pending lists every row that is not met yet.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, untrimmed mean error at typical | at most 40 mV | 11.45 mV | | |
| function_corners, untrimmed mean error | at most 120 mV | 11.45 mV | 9.097 mV | 16.18 mV |
| Untrimmed error at the trim condition, and the code (not a row) | | 8.218 mV, code -1 | 7.544 mV, code -1 | 9.019 mV, code -1 |
| vout_trimmed, trimmed mean error at 1.1 V and 1.4 V | at most 40 mV | 1.750, 6.584 mV | 2.008, 6.107 mV | 2.637, 8.355 mV |
| vout_trimmed_mismatch, worst of eight samples, at 1.1 V and 1.4 V | at most 40 mV | 5.457, 9.551 mV | | |
| ripple, 150 uA, 1.4 V | at most 30 mV | 11.22 mV | 11.56 mV | 15.86 mV |
| efficiency_high, 150 uA, 1.2 V | at least 50% | 72.06% | 71.87% | 71.57% |
| efficiency_low, 20 uA, 1.2 V | at least 45% | 65.79% | 66.03% | 60.86% |
| efficiency_stretch, 150 uA, 1.2 V | at least 62% | 72.06% | | |
| quiescent, no load, low range, 1.2 V | at most 10 uA | 4.679 uA | | |
| startup, to 1.75 V at 1.1 V | at most 30 us | 8.938 us | 13.94 us | 7.534 us |
| trim_step | at most 8 mV | 7.90 mV | 7.90 mV | 7.90 mV |
| trim_span | at least 120 mV | 122.3 mV | 122.2 mV | 122.1 mV |
| trim_step_mismatch, worst of eight samples | at most 8 mV | 7.92 mV | | |
| trim_span_mismatch, worst of eight samples | at least 120 mV | 121.8 mV | | |
| core_stress (own), function cases | at most 1.95 V | 1.266 V | 1.126 V | 1.535 V |
| startup_stress (own), start-up and re-enable at 1.4 V | at most 1.95 V | 1.436 V | 1.435 V | 1.546 V |
| packets_per_decision (own) | at most 1 | 1 | 1 | 1 |
| late_flips (own) | 0 | 0 | 0 | 0 |
| comparator_low_supply (own), reads as pump | 1 | 1 | 1 | 1 |
| reenable_minimum (own), at 1.1 V | at least 1.75 V | 1.799 V | 1.799 V | 1.798 V |
| backward_charge (own), largest share of any core switch | at most 1% | 0.285% | 0.981% | 0.026% |
| pump_current, extracted pump at 1.1 V | at least 165 uA | 265.5 uA | 231.0 uA | 293.2 uA |
| model_agreement, model against transistors at 150 uA, 1.2 V | at most 3 points | 1.72 points | | |
| model_headroom (own), model's current into 1.84 V from a 1.1 V input | at least 180 uA | 293.6 uA | 261.3 uA | 327.2 uA |
| logic_bench, errors of the logic bench around the model | 0 | 0 | | |
| logic_reset, unknown outputs after reset, RTL and netlist | 0 | 0 | | |
| flow_violations, after the stock OpenROAD flow | 0 | 0, at the slow and fast Liberty corners | | |
| flow_setup_slack, 5% derate | at least 0 ns | 0.687 ns, slow corner | | |
| flow_hold_slack, 5% derate | at least 0 ns | 0.396 ns, fast corner | | |

A trimmed figure is the worst of the four cases (each range, at full load and with no load) with the code held. The code is chosen at the corner's process, 1.2 V and 27 C, from an untrimmed run at code 0, whose error the third line gives. The eight mismatch samples drew untrimmed errors of 0.49 mV to 41.3 mV and codes of -2 to +5, and each sample was trimmed on its own.

The no-load means come from short cases, as the section on simulation says, and `make noload-check` compares them with full-length runs (doc/convergence.rst). They agree within 0.5 mV in both ranges at every corner at 1.1 V and 1.4 V, except the high range at ss_cold and 1.4 V, where the short case read 1.12 mV low. There the regulation bench takes that case's mean from a full-length run. The model rows come from the `model` bench, which simulates the transistor case with the same pump and blocks as the other rows. The logic rows come from Icarus, with no process corner, and the flow rows from the flow's own slow (ss_n40C_1v28) and fast (ff_n40C_1v56) Liberty corners. doc/datasheet.rst gives the rows on the schematic and from the model as well.

### Before and after

This release moved the figures below. The v0.3 figures come from the clean-clone CI run of commit f4029f7, and the v0.4 figures from the run above.

| Row | Corner | v0.3 | v0.4 | Changes that bear on it |
|---|---|---|---|---|
| trim_step_mismatch, worst sample | tt | 8.11 mV to 8.51 mV (review of v0.3, not in CI) | 7.92 mV | The divider trims one unit a code |
| trim_span_mismatch, worst sample | tt | 116.1 mV (review of v0.3, not in CI) | 121.8 mV | The divider trims one unit a code |
| trim_step | tt, ss_cold, ff_hot | 7.92, 7.93, 7.90 mV | 7.90, 7.90, 7.90 mV | The new divider |
| quiescent | tt | 6.91 uA, with a 20 uA pull and held segments at the symmetric point | 4.679 uA | 1,219 s | No load and no pull, latched start, and a string of 7.4 Mohm to 8.5 Mohm |
| function_corners | tt, ss_cold, ff_hot | 13.46, 11.38, 17.25 mV | 11.45, 9.097, 16.18 mV | The new divider's ratio and the latched start |
| vout_trimmed at 1.4 V | tt, ss_cold, ff_hot | 7.51, 5.04, 9.39 mV | 6.584, 6.107, 8.355 mV | The new divider and the latched start, and at ss_cold the full-length no-load run |
| vout_trimmed_mismatch, worst | tt | 11.69 mV | 9.551 mV | The new divider and the latched start |
| ripple | tt, ss_cold, ff_hot | 11.48, 11.01, 15.64 mV over five or more intervals | 11.22, 11.56, 15.86 mV over at least 20 | The longer case at 1.4 V |
| efficiency_low | tt, ss_cold, ff_hot | 62.82%, 64.06%, 52.42% | 65.79%, 66.03%, 60.86% | The held segment latched, and a divider that draws a quarter of the current |
| backward_charge | tt, ss_cold, ff_hot | 0.19%, 0.53%, 0.02%, pin currents netted | 0.285%, 0.981%, 0.026% | Each switch integrated by direction |
| core_stress, and startup_stress from this release | ff_hot | 1.755 V, steady cases only | 1.535 V in the function cases, 1.546 V through start-up at 1.4 V | The latched start and the new divider. The fall of core_stress was not traced to one of them |
| model_agreement | tt | 1.70 points | 1.72 points | The latched start and the new divider in the transistor case, and the model's divider unit |

## Getting started

On a fresh machine, from the repository's root:

```
make typical     # build everything and run the regulator at typical, printing its figures
make test        # the unit tests, then signoff run on every configuration in signoff/
```

`make test` took 48 minutes on 8 cores in the closing run (the section on CPU time). `make typical` prints a line as each case starts and ends. The runs that CI leaves out are make targets, and their recorded results are in doc/. `make curves`, `make model-records`, `make schematic-records` and `make noise` were made again on this release. `make fine-records` was not, so its comparison belongs to v0.3, and the documents say so.

| Target | What it runs | Results |
|---|---|---|
| `make regulation` | The regulation bench at tt, at 1.1 V, 1.2 V and 1.4 V | printed |
| `make convergence` | The function, startup, regulation and quiescent benches at their extreme corners and supplies, with the step control and with it halved | doc/convergence.rst |
| `make noload-check` | The short no-load means against full-length no-load runs, in both ranges, at every corner, at 1.1 V and 1.4 V | doc/convergence.rst |
| `make noload-current` | The quiescent bench at every corner and at 0 C, 27 C and 70 C | doc/datasheet.rst |
| `make profile` | One whole-regulator case with ngspice's counters, the step window's cost, and each block's device evaluation | doc/convergence.rst |
| `make ctrl-timing` | Transistor runs of ctrl that give its event cells their delays (benches/ctrl_timing.tcl) | committed |
| `make ctrl-events-check` | The regulation bench with ctrl as event cells against ctrl on transistors | doc/convergence.rst |
| `make crossings` | Each block's shortest bench at the crossing corners | doc/crossings.rst |
| `make modelcheck` | Every leaf in plain ngspice, without signoff's ng_nomodcheck, at five corners | printed |
| `make doc/mosdub_pump.png` | The picture of the layout | doc/mosdub_pump.png |
| `make model-records` | The model bench at every corner, then the model's no-load intervals, spectrum, trimmed error of every code and rows | doc/model.rst |
| `make schematic-records` | The regulation and startup benches with every block from its schematic | doc/datasheet.rst |
| `make fine-records` | The schematic, curve and model records again with the step control halved | doc/convergence.rst |
| `make curves` | The load, input, trim and start-up sweeps behind the datasheet's curves | doc/curves.rst |
| `make plots` | The datasheet's curves from those records | doc/*.png |
| `make noise` | The .noise estimate of the trip level at every corner | doc/datasheet.rst |
| `make flow` | The OpenROAD flow of the control logic in build/flow | printed |

### Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Only its last line SIGNOFF PASS means signed off |
| ngspice 45 | Every transistor simulation |
| xschem | Netlists the leaf schematics |
| Magic | Draws mosdub_pump from layout/mosdub_pump.tcl |
| KLayout | Renders the layout picture (signoff also runs its DRC) |
| Yosys with read_slang | Synthesises mosdub_ctrl onto sky130_fd_sc_hd |
| OpenROAD with OpenROAD-flow-scripts | Places and routes mosdub_ctrl ($FLOW_HOME, platform sky130hd) |
| Icarus Verilog | Runs the model, the logic bench, the reset test and the control logic testbench |
| gnuplot | Draws the datasheet's curves (`make plots` only, Debian's gnuplot-nox) |
| tclsh 8.6 with tcllib | Benches, measurements, the sizing tool, the schematic scripts and their tests |
| SKY130 (sky130A) | Under $PDK_ROOT, with sky130_fd_pr and sky130_fd_sc_hd |

.ci/run installs the Debian packages (make, tcl, tcllib), checks the other tools and runs `make test`.

## Sign-off

`signoff run signoff/mosdub.toml` is the regulator's sign-off. It runs every bench at the typical, slow (ss_cold) and fast (ff_hot) corners, over eight fixed-seed mismatch samples where a row asks for them, and holds each figure to the specification's limits in signoff/mosdub.limits.toml, an unchanged copy of the locked file. `signoff run signoff/mosdub_pump.toml` checks the drawn pump: DRC in KLayout and Magic, LVS against the schematic, extraction, and its headroom row on the extracted netlist. Only a run that ends with SIGNOFF PASS is signed off. A run that ends with SIGNOFF OPEN has failed only on rows listed in signoff/pending.

The planted faults are patches under tests/faults/ that signoff applies to a copy of the project, and each must fail a check there.

| Fault | Slip | Caught by |
|---|---|---|
| layout_short_flying_lines | A layout fault. The segment B flying-node lines end one capacitor row short | LVS of mosdub_pump (signoff/mosdub_pump.toml) |
| layout_narrow_capacitors | A layout fault. The capacitor units are drawn at half their width | LVS of mosdub_pump (signoff/mosdub_pump.toml) |
| divider_tap_out_of_order | Two leaf switches of the tap-select tree are wired to each other's taps, so two codes trade thresholds | trim_step |
| pump_capacitor_slip | The units of the flying capacitor bank are entered at half their area in the schematic. The drawn pump follows, and so does the model that takes its parameters from it | model_headroom (own) |
| ctrl_late_phase_b | PHASE_B is loaded from PHASE_A, one TICKD late | logic_bench |

## Layout

mosdub_pump is drawn by layout/mosdub_pump.tcl with the kit's device generators, in 215.7 um by 542.2 um. The five core slices stand in the middle, segment A between the segment B slices, and each slice's two halves are the same shape turned about its centre. All ten core NMOS share one deep n-well, tied with its p-well rings to VIN, and each output switch has its own n-well. The ten capacitor units stand in two columns of five, B1 B2, B2 B1, A1 A2, B2 B1, B1 B2 from the top, so segment B is common-centroid and segment A symmetric. The extracted flying nodes of each segment carry the same capacitance to ground within 0.2%.

![mosdub_pump layout](doc/mosdub_pump.png)

Magic counts the metal4 over each capacitor unit against its metal3 plate as 0.68 pF more between the plates, on top of the 16 pF of the device, so the extracted flying capacitors read about 4% high.

## Layout of the repository

| Path | Content |
|---|---|
| xschem/ | Leaf schematics, one block a file. mosdub_core, mosdub_comparator, mosdub_precharge and mosdub_divider are typed out by the Tcl script beside each (`tclsh xschem/NAME.tcl`), so edit the script. The other leaf schematics are their own source |
| spice/ | mosdub_pump.spice and mosdub.spice, above the leaves |
| xschem/mosdub.sym | Symbol of the whole IP |
| layout/ | The Magic Tcl scripts that draw and extract mosdub_pump |
| rtl/, synth/ | mosdub_ctrl and its Yosys script |
| flow/ | The OpenROAD flow's configuration, constraints and hooks for mosdub_ctrl |
| model/ | The real-number model and the cases that the benches run on it |
| scripts/ | The netlist writers, the step window writer, the flow, the convergence study, the crossings, the model check, the sizing check, the records outside CI, the curves and the pictures |
| benches/ | The benches: ngspice decks, Tcl command benches, and the SystemVerilog logic bench and reset test |
| tools/measure.tcl, tools/figures.tcl, tools/spectrum.tcl | Measurements of the benches |
| tools/blocks.tcl, tools/model.tcl | Block runs of the model and its runner |
| tools/trim.tcl | The trim script |
| tools/pump_sizing.tcl | Closed-form sizing of the doubler |
| tests/ | Tests of the measurements, the bench library, the block runs, the model, the trim script, the symbol, the one-file netlist, the sizing tool and the control logic, and the planted faults |
| sweeps/ | The configurations of the runs outside CI |
| doc/ | Datasheet, model, design review, convergence study, crossings, curves, and a note for each design failure met |
| doc/records/ci.md | The tables of the closing clean-clone CI run, generated by scripts/ci_record.tcl |

Everything under build/ is generated by `make` and never edited. The step window (build/step_window.spice) is written by scripts/step_window.tcl, the logic's netlist (build/ctrl/mosdub_ctrl.spice) by scripts/netlist_to_spice.tcl from Yosys's JSON, and its event cells (build/ctrl/mosdub_ctrl_events.spice) by scripts/netlist_to_events.tcl from the same JSON. benches/ctrl_timing.tcl, the event cells' delays, is generated by `make ctrl-timing` and committed.

## Simulation

The whole regulator is simulated with method=gear, klu and trtol 1. A StrongARM regenerates with a time constant of 45 ps to 150 ps, and longer Gear steps damp it, so each whole-regulator deck holds a source whose corners sit 250 ps apart over the regeneration after every CLK edge, from 0.5 ns to 5 ns (1.5 ns to 8 ns for the slow process). The fast process regenerates quickest and keeps corners 125 ps apart. ngspice restarts with a short step after each corner, so the step stays short there and nowhere else. trtol 1 keeps the kit flip-flops from flipping inside one long step. `make convergence` halves both and compares every figure (doc/convergence.rst).

Every charged case starts near its steady state, with each flying node in the latched state of phase 0, its first node at VIN and its second at the output, as the held segment sits in a real part. A full-load case runs 4 us (high range) or 7.5 us (low range) from 1.80 V, and its figures are taken over whole packet intervals after the first skipped decision. At 1.4 V the high-range full-load case runs 14 us, so that the ripple comes from at least 20 packet intervals. An efficiency counts the energy left on the output capacitor between the ends of that window.

A no-load packet interval in the high range lasts 8 us to 70 us on transistors (doc/convergence.rst), longer than the regulation rows can afford, so a no-load case of the function and regulation benches runs 3.5 us with a 20 uA bench pull that brings a packet within a few microseconds. Its mean is the trip level plus half the lift of one packet, and `make noload-check` compares it with full-length runs with no load. Where the two disagree by more than 0.5 mV, in the high range at ss_cold and 1.4 V, the regulation bench runs the full-length run, one whole packet interval of about 67 us from the trip level, and takes the mean from it. The quiescent bench runs with no load and no pull, in the low range, for three whole packet intervals after the output settles, and averages the cell current over them.

The regulation bench runs ctrl as XSPICE event cells outside 1.2 V, with each output's delays and edges taken from transistor runs of the synthesised netlist at the same process, supply and temperature (`make ctrl-timing`). The efficiency rows at 1.2 V, the function, startup and quiescent benches and the model's transistor case keep ctrl on the kit's transistors. `make ctrl-events-check` compares the two (doc/convergence.rst).

## CPU time

The closing clean-clone CI run, of commit 94b0fba, took 48.3 minutes of wall time and 343.1 CPU-minutes (user and system time of `.ci/run` and everything that it started) on this 8-core machine. Its `signoff run signoff/mosdub.toml` spent 2,856 s on the rows and 15 s on the three planted faults, and the pump's configuration ran beside it. Two record runs outside CI (`make model-records` and the last run of `make schematic-records`) still shared the machine for its first seven minutes. The run of commit 2166e20 an hour before, with the same work on an otherwise idle machine and the model's older divider unit, took 39.8 minutes and 276.2 CPU-minutes. Both are over the 25 minutes that this project keeps CI within, so the finding on CI time (D21 in doc/design_review.rst) stays open. Every ngspice run uses one thread, and signoff runs eight at a time.

The table gives each bench's seconds in the closing run, from doc/records/ci.md, beside those of the clean-clone CI runs of commits 9b0f60d and 2166e20 earlier the same day. A run's seconds run from its start to the last write in its folder, with eight runs side by side, so they stand close to CPU seconds.

| Bench | Runs | 9b0f60d | 2166e20 | 94b0fba | Per run, 2166e20 |
|---|---|---|---|---|---|
| regulation | 25 (3 corners at 1.1 V, 1.2 V and 1.4 V, and 8 mismatch samples at 1.1 V and 1.4 V) | 7,860 s | 9,936 s | 12,439 s | 280 s to 1,491 s, the longest at ss_cold and 1.4 V with its full-length no-load run |
| startup | 6 (3 corners at 1.1 V and 1.4 V) | 1,936 s | 2,662 s | 3,638 s | 280 s to 673 s |
| function | 3 | 1,270 s | 2,270 s | 2,701 s | 745 s to 772 s |
| quiescent | 1 | 661 s | 1,002 s | 1,219 s | |
| comparator | 3 | 391 s | 219 s | 234 s | |
| model | 1 | 243 s | 211 s | 289 s | |
| trim | 11 (3 corners and 8 mismatch samples) | 77 s | 88 s | 95 s | |
| flow | 1 | 67 s | 77 s | 91 s | |
| drivers | 3 | 50 s | 55 s | 64 s | |
| headroom | 3 | 408 s | 5 s | 3 s | |
| pump (signoff/mosdub_pump.toml) | 3 | 12 s | 29 s | 28 s | |
| logic | 1 | 4 s | 4 s | 4 s | |
| All benches | | 12,979 s | 16,558 s | 20,805 s | |

Three changes of commit 2166e20 cut work. The headroom bench no longer runs the comparator bench and the model's steady case, which its row does not read, so the fault in the pump's capacitors now reruns 5 s of work instead of 408 s, and the faults took 11 s instead of 267 s. The comparator bench holds its steps under 50 ps only where it reads a node or the latch resolves (doc/convergence.rst). The pump's configuration runs beside the regulator's.

The benches that did not change ran 1.1 to 1.8 times as long in the run of 2166e20 as in that of 9b0f60d, the function bench the most, and 1.2 to 1.4 times as long again in the closing run, so the machine itself was slower in each. `make profile` just before the run gave 12.7 s of analysis for its microsecond with ctrl as event cells and 45.9 s with ctrl on transistors, for 15,326 and 16,520 Newton iterations, against 10.4 s and 18.8 s on the day of commit 6830977 (doc/convergence.rst). The runs with ctrl on transistors slowed the most. Scaling each bench of the 9b0f60d run by this commit's changes puts the same work near 27 minutes at that run's speed. That is an estimate from the table, not a run.

Several levers were measured and not taken, because each moved figures toward or beyond the convergence limits for a few percent of CPU: a looser charge tolerance, a longer largest step, shorter low-range full-load cases and short no-load cases stopped after their first packets (doc/convergence.rst). signoff starts the runs in the order of the rows, so the quiescent bench, one run of about 1,000 s, starts after the 25 regulation runs. With the rows' runs eight at a time for most of the run, the order costs little.

`make profile` also gives the share of device evaluation by block, for one microsecond of the high-range full-load case at tt (doc/convergence.rst). With ctrl as event cells the divider takes 33%, the drivers 23%, the pump 19%, the comparator 16% and the precharge 9%. With ctrl on its 247 transistors, ctrl alone takes 42%.
