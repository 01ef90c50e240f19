# goldphase

goldphase is a 5-bit vector-modulator phase shifter for one transmit element of a
2.4 GHz phased-array radio, on SKY130, for supplies of 1.62 to 1.98 V and -40 to 85 C.
It steps the phase of a 2.45 GHz carrier in 32 steps of 11.25 degrees. The amplitude
is weighted ahead of passive interpolation: two current-steering VGAs weight a
differential copy of the signal with rounded cos and sin codes, and lumped quadrature
hybrids interpolate between them inside one quadrant, so every active stage works
between 50 ohm ports and the quadrature is set by passives. The whole chain is built
at transistor level as ngspice netlists, and every active block is drawn: the VGA pair,
the two SPDTs, the input buffer, the output driver and the bias generator. Every chain
bench simulates those five from their extracted layouts. The hybrids (whose inductors
are lumped models), the lumped inductors, and the parent's DC blocks, terminations and
decoupling stay schematic.

## Block diagram

```
                  hybrid90_lp     spdt          buffer     hybrid180      vga_pair          2 x hybrid90_hp     spdt         driver
RF_IN --[L-C]--> [ I  / Q  ] --> [ I or Q ] -C-> [casc] -C-> [ + / - ] -C-> [ A: wa/15 (+,-) ] --> [ p: A+, B+ ] --> [ p or n ] -C-> [casc] -C-> RF_OUT
                  iso on 50R      quad0                      sum on 50R      [ B: wb/15 (+,-) ]     [ n: A-, B- ]     quad1
                                                                                                    spare on 50R

-C- is a 10 pF MIM DC block. Every passive RF node sits at 0 V.
L-C is a series 7 nH and 0.625 pF MIM input match, which holds S11 over the MIM corners.
bias (constant gm, start-up, keep-alive, deep sleep) feeds the buffer, the VGA pair and the driver.
Drawn and extracted: spdt, buffer, vga_pair, driver, bias. Schematic: the hybrids, L-C, -C-.
```

| block | file | function |
|---|---|---|
| lumped_inductor | spice/lumped_inductor.sp | inductor with a Q of 15 at 2.45 GHz, outside the drawn blocks |
| hybrid90_lp | spice/hybrid90_lp.sp | low-pass lumped branch-line, splits I and Q |
| spdt | spice/spdt.sp, layout/spdt.py | absorptive NMOS SPDT with its select inverters, drawn |
| buffer | spice/buffer.sp, layout/buffer.py | cascode input buffer, 8 mA, 55 ohm input termination, drawn |
| hybrid180 | spice/hybrid180.sp | lumped rat-race, 4.6 nH and 0.92 pF, 270-degree arm as a high-pass pi |
| vga_pair | spice/vga_pair.sp, layout/vga_pair.py | two differential current-steering VGAs with 4-bit DACs, 24 mA, drawn |
| hybrid90_hp | spice/hybrid90_hp.sp | high-pass lumped branch-line, the interpolators |
| driver | spice/driver.sp, layout/driver.py | cascode output driver, 14 mA, drawn |
| bias | spice/bias.sp, layout/bias.py | constant-gm reference with start-up, deep-sleep cut and the charge compensation of idac, drawn |
| goldphase | spice/goldphase.sp | the whole chain with its input match, DC blocks, terminations, the stages' tuning and shunt inductors, and decoupling |

## Pins and states

| pin | function |
|---|---|
| rf_in, rf_out | 50 ohm RF ports, DC-free |
| quad1, quad0 | quadrant bits: quad0 selects Q at the input, quad1 selects side n at the output |
| wa3..wa0, wb3..wb0 | DAC words of VGA A and VGA B |
| bias_en, rf_en | mode: bias_en low is deep sleep, bias_en high with rf_en low is keep-alive, both high is active |
| precharge | closes the bias-filter bypass switches while the stages turn on |
| vdd, vss | 1.62 to 1.98 V supply |

State k (0 to 31) has quadrant k div 8 on quad1 and quad0, and step i = k mod 8 with
wa = round(15 cos(11.25 i deg)) and wb = round(15 sin(11.25 i deg)). State k lags
state 0 by 11.25 k degrees. Rounding alone leaves 0.35 deg RMS phase error and
0.23 dB RMS gain error.

## Modes

In deep sleep the bias core is off and every gate is pulled to its off rail. Keep-alive
turns the stage currents off and keeps the bias core, the bias lines and the stages' gate
biases at their active levels, and the resistive terminations keep both ports matched.
Active runs the full current. Waking from keep-alive therefore only switches the stage
currents on, and the sequencer's precharge pulse bypasses the bias filters while they do.

## Four-element tile

goldphase4 (spice/goldphase4.sp) is the tile that an array is built from: four elements
(spice/element.sp, the chain without its bias) on one bias core, bias4 (spice/bias4.sp), and
one controller (rtl/controller.sv), the sequencer with a 44-bit serial beam register, a load
pin that switches the four elements on one clock edge, and an enable bit for each element.
spice/goldphase.sp is now the element plus bias, with the same figures as before the split.

```
rf_in0 --> [ element 0 ] --> rf_out0     vdd0, vss0: two pins each, element 0's own supply domain
rf_in1 --> [ element 1 ] --> rf_out1     vdd1, vss1
rf_in2 --> [ element 2 ] --> rf_out2     vdd2, vss2
rf_in3 --> [ element 3 ] --> rf_out3     vdd3, vss3
           bias4: one constant-gm core, twelve output mirrors, on vdd and vss
clk rst_n mode[1:0] sdi sen load --> controller --> sdo ready, bias_en rf_en[3:0] precharge[3:0], 40 state pins
```

Each element is a supply domain of its own, with two vdd and two vss pins, and the domains
meet only on the board. Through the package model (every pin through two bond wires of
1 nH and 50 mohm), a supply grid between neighbouring elements held isolation to 22 to
29 dB, and one pin pair for each element left element 0's phase error at 5.86 deg at
ff_hot; the design notes (Four-element tile) give each attempt. The controller's beam
register shifts sdi in on clk with sen high, element 3's enable bit first, and gives sdo
for chaining; load copies the word into the state register on one edge. An element whose
enable bit rises while the tile is active gets its own precharge pulse, and ready is low
until PRECHARGE_CYCLES + SETTLE_CYCLES later. The datasheet (Four-element tile) has the
pins, the word and the timing.

## Layout

Each drawn block is a short gdstk script in layout/ that places device cells, which the
kit's Magic generators make in the build (layout/BLOCK_devices.tcl), and wires them with
the primitives of layout/draw.py. `make layout` draws all five and `make extract`
extracts them with Magic (layout/extract.tcl), capacitance only, with the fingers of each
device merged. signoff matches each extraction to its schematic and compares its
capacitance with signoff's own extraction, and every chain bench simulates it.

![vga_pair layout](doc/vga_pair_layout.png)

The VGA pair's 30 DAC units form one row of 32 columns, a dummy at each end, in a
common-centroid order that interleaves A and B, so the bit ratios and the A to B ratio
match. Each column is mirrored about the vss line under the tails, with side p above it
and side n below, so the input and output lines run symmetric across the array on metal 4,
with a vdd line between the A and B outputs. The cell is 527 by 70 um.

| block | matching | size |
|---|---|---|
| spdt | throw 1 is throw 0 reflected about the common line (series switch, absorber, termination and gate resistors), so I and Q, and sides p and n, see one path | 39.6 by 37.2 um |
| buffer | the cascode row sits directly above the common-source row, each drain stripe under a cascode source stripe, sources strapped to a wide vss bus over a tap row, the 1:80 replica at the end of the common-source row | 72.3 by 120.0 um |
| driver | the buffer's drawing at the driver's sizes (140 fingers, 1:140 replica) | 85.9 by 117.6 um |
| bias | the core's PMOS pair and the three output mirrors share one centroid in one row with dummies at the ends, the 1:4 NMOS pair is common-centroid with dummies and the degeneration resistor beside it, the idac charge compensation apart below | 73.6 by 67.7 um |

![spdt layout](doc/spdt_layout.png)
![buffer layout](doc/buffer_layout.png)
![driver layout](doc/driver_layout.png)
![bias layout](doc/bias_layout.png)

The lumped inductors are models, so they sit in the parent: the VGA inputs' tuning
inductors between the inputs and the gate_bias pin, and the buffer's and driver's input
tuning (to their gbias pins) and drain shunt inductors. The drawn blocks carry no wire
estimates of their own; the parent keeps its estimates of the routes between blocks.

## Results at typical

These figures come from the `signoff run` of each configuration that `.ci/run` made in a
clean clone of commit 6ffa9a3 on 2026-12-21, at tt (1.8 V, 27 C). Every chain figure
simulates the five drawn blocks from their capacitance-only extractions, with the hybrids,
lumped inductors, DC blocks, terminations and decoupling as schematic (signoff names this
mix schematic), and assumes an ideal supply and ground at vdd and vss with the 50 ohm source
and load returned to vss. The wake and supply benches run the sequencer as its Yosys netlist of
sky130_fd_sc_hd cells at transistor level, on the chain's vdd and from a 50 MHz clock; the
deepwake bench drives the chain from sources at the sequencer's shipped cycle counts, which
the supply bench checks on that netlist. The model rows compare the Verilog-A model with
that chain at the same corner. The hybrids row is the passives alone. The limits are the
specification's, and the rows marked own are the project's. Figures at every corner and at
20 crossed corners are in doc/results.md, and the datasheet (doc/datasheet.rst) gives each
row's least, typical and worst figure from the same run.

| row | figure | limit | tt (worst corner) |
|---|---|---|---|
| RMS phase error, 32 states at 2.45 GHz | sparams.phase_rms_deg | 5 deg max | 0.95 deg (2.25 deg at ss_cold) |
| RMS gain error about the mean | sparams.gain_rms_db | 1.5 dB max | 0.54 dB (0.59 dB at ff_cold) |
| S11, every state, 2.4 to 2.5 GHz | sparams.s11_max_db | -10 dB max | -23.3 dB (-17.5 dB at ff_hot) |
| S22, every state, 2.4 to 2.5 GHz | sparams.s22_max_db | -10 dB max | -36.4 dB (-18.2 dB at ff_cold) |
| mean gain | sparams.gain_mean_db | -12 dB min | +4.77 dB (+0.34 dB at ss_cold) |
| least mu, 0.05 to 10 GHz | sparams.mu_min | 1 min | 1.006 (1.005 at ff_cold) |
| RMS phase error, worst of 10 mismatch samples | sparams.phase_rms_deg | 5 deg max | 1.91 deg (2.95 deg at ss_cold) |
| RMS gain error, worst of 10 mismatch samples | sparams.gain_rms_db | 1.5 dB max | 0.63 dB (0.62 dB at ss_cold) |
| RMS phase error in the time domain (function_typical, function) | function.phase_rms_deg | 5 deg max | 1.00 deg (2.26 deg at ss_cold) |
| wake from keep-alive, from the mode pin | wake.wake_ns | 100 ns max | 26.2 ns (31.6 ns at ss_cold) |
| active power | supply.active_mw | 115 mW max | 83.9 mW |
| keep-alive current (reported) | supply.keepalive_ma | none | 0.80 mA (0.84 mA at ff_cold) |
| deep-sleep current, clock running and gated (row at ff_hot only) | supply.sleep_ua | 10 uA max | 0.52 uA at ff_hot |
| bias start-up, worst of three starts | bias.startup_us | 5 us max | 0.22 us (0.30 us at ss_cold) |
| bias-node error 1 us after deep sleep (stretch) | bias.deep_wake_error_pct | 1 % max | 2e-9 % (1.8e-6 % at ss_hot) |
| output P1dB, maximum-gain state (stretch) | p1db.out_p1db_dbm | -6 dBm min | -4.55 dBm |
| model against transistors, RMS phase error | model.phase_rms_delta_deg | 1.5 deg max | 0.042 deg (0.109 deg at ff_hot) |
| sequencer testbench against its reference model | logic.failures | 0 max | 0 |
| sequencer outputs unknown after reset | logic.reset_unknowns | 0 max | 0 |
| routed sequencer, worst setup slack, slow and fast with 5% derate | flow.setup_slack_ns | 0 ns min | 9.98 ns |
| routed sequencer, worst hold slack, slow and fast with 5% derate | flow.hold_slack_ns | 0 ns min | 0.154 ns |
| routed sequencer, detailed-routing violations | flow.route_violations | 0 max | 0 |
| RMS phase error of the model (own) | model.phase_rms_model_deg | 5 deg max | 0.91 deg (2.25 deg at ss_cold) |
| largest per-state phase difference, model against chain (own) | model.state_phase_delta_max_deg | 1 deg max | 0.11 deg (0.19 deg at ff_hot) |
| three hybrids alone, ideal chain (own) | hybrids.phase_rms_differential_deg | 1.8 deg max | 0.56 deg (1.71 deg at ff_cold) |
| worst time to switch states (own) | function.state_switch_ns | 20 ns max | 5.8 ns (7.2 ns at ss_hot) |
| DC on passive RF nodes (own) | dcplan.rf_node_max_mv | 1 mV max | 6e-170 mV |
| DC in terminations (own) | dcplan.termination_max_ua | 20 uA max | 1e-168 uA |
| settling ahead of ready from keep-alive (own) | wake.ready_margin_ns | 0 ns min | 53.5 ns (49.1 ns at ss_cold) |
| settling ahead of ready from deep sleep (own) | deepwake.ready_margin_ns | 0 ns min | 53.9 ns (49.5 ns at ss_cold) |
| bias core loop gain (own) | bias_loop.loop_gain_max | 0.8 max | 0.53 (0.55 at ss_cold) |
| S11 in keep-alive (own) | keepalive.s11_max_db | -10 dB max | -23.4 dB (-17.4 dB at ff_hot) |
| S22 in keep-alive (own) | keepalive.s22_max_db | -10 dB max | -32.1 dB (-18.4 dB at ss_hot) |
| DAC integral nonlinearity, vga_pair alone (own) | dac.inl_max_lsb | 0.5 LSB max | 0.034 LSB (0.049 at ff_cold, 0.090 in 10 mismatch samples) |
| SPDT insertion loss at 2.45 GHz, spdt alone (own) | spdt.loss_db | 0.8 dB max | 0.57 dB (0.76 dB at ss_hot) |
| SPDT phase difference between its throws, spdt alone (own) | spdt.throw_phase_delta_deg | 0.5 deg max | 0.047 deg (0.133 deg at ss_hot) |
| buffer S21 between 50 ohm, buffer alone (own) | stage.s21_db | 4 dB min | +6.09 dB (+4.67 dB at ss_cold) |
| driver S21 between 50 ohm, driver alone (own) | stage.s21_db | 6 dB min | +9.45 dB (+7.87 dB at ss_cold) |
| bias reference currents, bias alone (own) | bias_core.ref_min_ua, ref_max_ua | 60 to 160 uA | 99.9 to 100.0 uA (96.0 at ss_hot, 102.7 at ff_cold) |

The tile's rows, all the project's own, from the same CI run (signoff/goldphase4.toml), and
the tile transient from make tile-transient on commit da9a3b4, outside CI, at the five corners:

| row | figure | limit | tt (worst corner) |
|---|---|---|---|
| element 0's RMS phase error in the tile, through the package | tile_sparams.phase_rms_deg | 5 deg max | 1.73 deg (3.05 deg at ss_cold) |
| element 0's RMS gain error in the tile | tile_sparams.gain_rms_db | 1.5 dB max | 0.60 dB (0.65 dB at ff_cold) |
| isolation, through gain over coupling into each other element | tile_sparams.isolation_min_db | 30 dB min | 49.9 dB (48.1 dB at ss_cold) |
| S11 and S22 of every element, the disabled one among them | tile_sparams.s11_max_db, s22_max_db | -10 dB max | -21.3 and -22.1 dB (-16.1 dB at ff_hot, -14.3 dB at ff_cold) |
| bias4 start-up, worst of three starts | tile_bias.startup_us | 1 us max | 0.37 us (0.48 us at ss_cold) |
| bias4's twelve reference currents | tile_bias.ref_min_ua, ref_max_ua | 60 to 160 uA | 99.9 to 100.0 uA (96.2 at ss_hot, 102.4 at ff_cold) |
| bias4 loop gain | tile_bias_loop.loop_gain_max | 0.8 max | 0.53 (0.54 at ss_cold) |
| tile active power, controller left out | tile_power.active_mw | 460 mW max | 335 mW |
| tile keep-alive current (stretch) | tile_power.keepalive_ma | 3.36 mA max | 2.87 mA (2.98 mA at ff_cold) |
| tile deep-sleep current, clock running (row at ff_hot only) | tile_supply.sleep_ua | 10 uA max | 1.08 uA at ff_hot |
| controller testbench and reset test | controller_logic.failures, reset_unknowns | 0 max | 0 and 0 |
| routed controller: setup and hold slack, violations | controller_flow.* | 0 ns min, 0 max | 7.56 ns, 0.155 ns, 0 |
| wake of the slowest element (outside CI) | tile_transient.wake_ns | 100 ns max | 24.4 ns (31.8 ns at ff_cold) |
| beam switching from the load edge (outside CI) | tile_transient.beam_switch_ns | 20 ns max | 5.2 ns (7.9 ns at ss_hot) |
| enable-wake, and ready after it (outside CI) | tile_transient.enable_wake_ns, enable_ready_margin_ns | 100 ns max, 0 ns min | 6.5 and 53.9 ns (10.8 and 49.6 ns at ss_cold) |
| die supply on waking and on keep-alive (outside CI) | tile_transient.supply_wake_mv, supply_keepalive_mv | 100 mV max | 49.0 and 62.7 mV (59.3 and 66.7 mV at ff_cold) |
| pulling of the running elements (outside CI) | tile_transient.pulling_db, pulling_deg | 0.1 dB, 0.5 deg max | missed: 0.116 dB and 3.60 deg (0.122 dB at ff_cold), read at least in part from the time step (pending) |

Every run ended SIGNOFF PASS: goldphase with 31 of 31 rows and 3 of 3 faults, goldphase4
with 16 of 16 rows and 1 of 1 fault, and vga_pair, spdt, buffer, driver and bias each with
zero DRC errors in the KLayout deck and in Magic, an LVS match and their rows met. Every
element row is met at all five corners and in mismatch at tt and ss_cold, with the figures
of the CI run of commit 536056a to the printed digit, so splitting the chain into element
and bias changed none (bias_recovery moves at the solver's floor, about 1e-10 %). The five
planted faults are caught: the I and Q throws of the input SPDT swapped
(model_phase_error_rms, 123 to 127 deg), the interpolators' series capacitors swapped
between their Z0 and Z0/sqrt2 arms (hybrids_phase_error_rms, 24 to 56 deg), ready one edge
early in the sequencer (logic_bench, 1890 failures), the controller's load putting element
1's word on element 0 and element 0's on element 1 (controller_logic_bench, 44832
failures), and one unit of bit 2 of VGA A drawn on the bit 1 steering lines (LVS fails).

.ci/run took 1392 s on 8 cores in that clean clone with an empty HOME, and 9,508 CPU
seconds (9,316 user and 191 system, measured with /usr/bin/time): the goldphase sign-off
1351 s (spec 1202 s, faults 148 s), goldphase4 beside it on four cores 1311 s (spec
1297 s, its ff_cold S-parameter run the longest at 1091 s), and the five block
configurations on two cores each (vga_pair 279 s, the others 15 to 22 s). That is within
the tile's aim of 30 minutes and 11,000 CPU seconds, with the tile transient outside CI.
A later run on commit 4e4facf, with the same benches, took 1569 s and 10,645 CPU seconds,
also within the aim but with 3% of the CPU budget to spare.
The time of each bench at each corner is in the design notes (Run time, Run time of the
tile). signoff/pending lists what is not met or not built: the tile transient outside
CI, with its pulling rows read from the time step; the gate-level controller, which the
tile benches do not run on the tile's pins; the slew-limited enables of the review's
finding 32; and the operating points at ff_cold that still need gmin stepping.

## Set-up

On a fresh machine of the project's kind (ngspice, OpenVAF, Magic, netgen, KLayout, Yosys,
Icarus Verilog, OpenROAD with its flow scripts, the sky130A PDK under $PDK_ROOT and the
`signoff` command are installed there):

```
make          # the whole chain at tt: draws and extracts the five drawn blocks, runs the sparams bench, prints the 32-state table
make check    # the tests of the measurement, sizing and table code
```

`make signoff` runs the whole sign-off of the chain (`signoff run signoff/goldphase4.toml`
runs the tile's), and `make bench BENCH=wake CORNER=ss_cold` runs one bench at one corner. `make sequencer` synthesises rtl/sequencer.sv
with Yosys to sky130_fd_sc_hd cells (build/sequencer/sequencer.v) and writes it as the
subcircuit `sequencer` with the kit's transistor-level cells (build/sequencer/sequencer.spice),
which the wake and supply benches include, and the flip-flop states of keep-alive
(build/sequencer/keepalive.ic, from goldphase/seqstate.py), from which the wake bench starts. `make logic` runs the sequencer's
testbenches and reset test, and `make flow` places, routes and times it with the stock
OpenROAD flow in build/flow. `make controller` synthesises the tile's controller the same way
(build/controller) and writes the flip-flop states from which the tile benches start;
`make controller-logic` and `make controller-flow` run its testbenches and its flow (in
build/flow_controller). `make tile-transient` runs the tile transient outside CI, at the
corners in TILE_CORNERS, into build/tile_transient, and `make array-records` writes the
array records of doc/array_records.rst from the runs that `make model-mc` leaves. `make model` compiles the Verilog-A model, and `make model-band`
and `make model-mc` write its records. `make touchstone` writes one Touchstone file a state
at tt into build/touchstone. `make layout` writes build/gds/BLOCK.gds of every drawn block,
`make extract` their netlists in build/pex, and `make layout-plot` redraws their pictures in
doc/. `make plots` redraws the
datasheet's other plots from a signoff run. `make sizing` prints every block's device widths
from its gm/ID targets and the widths that the netlists carry. `make crossings` runs the
shortest bench of each block at crossed corners that CI does not run (benches/crossings.toml)
and writes build/crossings/table.md.

The project needs the `signoff` command, which runs the benches at the corners and in
mismatch, checks each drawn block's DRC and LVS, holds each figure to the
specification and prints a verdict as its last line. Only SIGNOFF PASS is signed off.
What is not met or not built yet is listed in signoff/pending, which CI prints. The
Python packages are in requirements.txt (NumPy, SciPy, scikit-rf, Matplotlib, pytest, gdstk).

## Benches

The chain benches run in signoff/goldphase.toml, and each drawn block's own bench in
its configuration (signoff/vga_pair.toml, spdt.toml, buffer.toml, driver.toml and
bias.toml), on that block's extraction alone.

| bench | analysis | figures |
|---|---|---|
| sparams | ngspice sp analysis, 32 states, both ports from one operating point a sweep, 2.4 to 2.5 GHz and 0.05 to 10 GHz, reduced with scikit-rf | phase_rms_deg gain_rms_db s11_max_db s22_max_db gain_mean_db mu_min |
| function | transient through all 32 states at steps of at most 16 ps, with the tone at 2.4377 GHz, where trapezoidal integration at that step answers as the circuit does at 2.45 GHz, demodulated against it; a state that changes the quadrant is held 16 ns and every other state 7 ns, and the last 2.5 ns of each is read; no figure unless every state has settled when its window opens | phase_rms_deg state_switch_ns |
| wake | transient through the gate-level sequencer, started in keep-alive by initial conditions on its flip-flops with the chain at its keep-alive operating point, then the mode pin changed 0.5 ns after a clock edge, timed from the pin, final value 70 to 90 ns after it; no figure unless bias_en stays high, rf_en rises after the next edge and the final window moves by 0.1 dB and 0.5 deg at most | wake_ns ready_margin_ns |
| deepwake | transient from deep sleep to active with bias_en, precharge, rf_en and ready from sources on the clock edges that the shipped START_CYCLES, PRECHARGE_CYCLES and SETTLE_CYCLES give; time from the output settling to the ready edge, final value 60 to 80 ns after rf_en, refused as in wake if it still moves | ready_margin_ns |
| supply | transient through the gate-level sequencer: deep sleep from the operating point with the clock running and gated, then the start into active, then keep-alive, each averaged over four whole 20 ns periods; its post fails the run unless rf_en and ready rise the shipped numbers of edges after bias_en | sleep_ua active_mw keepalive_ma |
| bias | transient: supply ramp, bias_en after deep sleep, bias_en again one clock after it fell mid-start, with the stage bias networks attached | startup_us deep_wake_error_pct |
| p1db | transient with a stepped input in the maximum-gain state | out_p1db_dbm |
| hybrids | AC of the three hybrids alone on kit terminations (the chain's own on the isolated and spare ports), composed into the ideal 32-state chain | phase_rms_differential_deg |
| dcplan | operating point of the passive RF nodes in active mode | rf_node_max_mv termination_max_ua |
| bias_loop | AC, a test current into each gate line of the bias core, 1 Hz to 10 GHz, stage bias networks attached | loop_gain_max |
| keepalive | sp analysis in keep-alive, steps 0 and 4 of every quadrant, 2.4 to 2.5 GHz, reduced with scikit-rf | s11_max_db s22_max_db |
| dac (signoff/vga_pair.toml) | AC of the VGA pair between a 50 ohm differential source and its interpolator loads, codes 0 to 15 of each VGA | inl_max_lsb |
| spdt (signoff/spdt.toml) | AC of the SPDT between 50 ohm ports, each throw selected in turn | loss_db throw_phase_delta_deg |
| stage (signoff/buffer.toml, driver.toml) | AC of the stage between 50 ohm ports with the parent's DC blocks, tuning and shunt inductors, 100 uA into ibias | s21_db |
| bias_core (signoff/bias.toml) | transient, bias_en rising after deep sleep, each output into a copy of its stage's reference device, read after 1 us | ref_min_ua ref_max_ua |
| model | command: admittance runs of every leaf block, the fit of the Verilog-A model, and the 32 states of the model and of the chain | phase_rms_delta_deg phase_rms_model_deg phase_rms_chain_deg state_phase_delta_max_deg state_gain_delta_max_db |
| logic | command, once: the sequencer's self-checking testbench against its reference model (RTL, RTL with short counts, gate level) and the reset test (RTL and gate level), in Icarus | failures reset_unknowns |
| flow | command, once: the stock OpenROAD flow on sky130hd with a 20 ns clock, timed after routing at the slow and fast Liberty corners with a 5% derate | setup_slack_ns hold_slack_ns route_violations |

The tile's benches run in signoff/goldphase4.toml, every RF port on 50 ohm and every supply
and return pin through two bond wires of 1 nH and 50 mohm in parallel (benches/tile_package.inc).

| bench | analysis | figures |
|---|---|---|
| tile_sparams | sp analysis of all eight ports, element 0 through its 32 states with elements 1 and 3 in other states and element 2 disabled, 2.4 to 2.5 GHz | phase_rms_deg gain_rms_db isolation_min_db s11_max_db s22_max_db |
| tile_power | operating points of the four elements and bias4 from sources, active (state 4) and keep-alive | active_mw keepalive_ma |
| tile_supply | transient, deep sleep with the clock running: the tile from sources at the controller's deep-sleep levels, and the gate-level controller on a supply of its own started by initial conditions, over four clock periods | sleep_ua controller_sleep_ua |
| tile_bias | transient of bias4 on four elements' stage networks: supply ramp, bias_en after deep sleep, bias_en again mid-start; its twelve reference currents into copies of the reference devices | startup_us ref_min_ua ref_max_ua |
| tile_bias_loop | AC, a test current into each gate line of bias4, four elements' stage networks attached | loop_gain_max |
| controller_logic | command, once: the controller's self-checking testbench against its reference model (RTL, RTL with short counts, gate level, two tiles chained through sdo) and its reset test, in Icarus | failures reset_unknowns |
| controller_flow | command, once: the controller through the stock OpenROAD flow, timed as the sequencer | setup_slack_ns hold_slack_ns route_violations |
| tile_transient (benches/tile_transient.toml, outside CI) | transient from keep-alive with a -20 dBm tone into every element and the controller's outputs from sources on its RTL's edges: the four wake, a load of states only, element 3 stopped and woken by its enable bit, back to keep-alive | wake_ns beam_switch_ns enable_wake_ns enable_ready_margin_ns pulling_db pulling_deg supply_wake_mv supply_keepalive_mv |

## Behavioural model

model/goldphase.va is a small-signal Verilog-A model of the chain for OpenVAF, one module
a leaf block, whose parameters the model bench fits to block runs at the corner being
judged. `make model` compiles it, `make model-band` records it from 0.5 to 5 GHz and
`make model-mc` draws 200 Monte Carlo samples of the DAC. The datasheet
(doc/datasheet.rst) describes it, and doc/model_records.rst holds the records.

The design review of the plan, with the test or run that covers each finding, is in
doc/design_review.rst. Design failures met on the way, with cause and fix, are in
doc/design_notes.rst.
