goldphase datasheet
===================

goldphase is a 5-bit phase shifter for one transmit element of a 2.4 GHz
phased-array radio, on SKY130. It steps the phase of a 2.45 GHz carrier in 32
steps of 11.25 degrees between 50 ohm ports, from a 1.62 to 1.98 V supply and
from -40 to 85 C. A lumped quadrature hybrid splits the input into I and Q, a
cascode buffer drives a lumped rat-race, two current-steering VGAs weight the
differential signal with rounded cosine and sine codes, and two lumped
high-pass hybrids interpolate between them within one quadrant. A cascode
driver delivers the result. A mode sequencer, clocked at 50 MHz from the beam
controller's clock, turns the bias on and off and tells you when the output
is ready.

You get the chain as ngspice netlists (spice/), the five drawn active blocks
(layout/vga_pair.py, layout/spdt.py, layout/buffer.py, layout/driver.py and
layout/bias.py, each a gdstk script that ``make layout`` runs), the sequencer as
synthesisable SystemVerilog (rtl/sequencer.sv), a Verilog-A model for system
simulation (model/goldphase.va) and one Touchstone file a state
(``make touchstone``). The hybrids, whose inductors are lumped models, and the
parent's DC blocks, terminations, lumped inductors and decoupling stay schematic.

.. code-block:: text

                   hybrid90_lp    spdt        buffer    hybrid180     vga_pair        2 x hybrid90_hp   spdt        driver
   RF_IN --[L-C]--> [ I / Q ] --> [ I|Q ] -C-> [casc] -C-> [ +/- ] -C-> [ A: wa/15 ] --> [ p: A+, B+ ] --> [ p|n ] -C-> [casc] -C-> RF_OUT
                                   quad0                                 [ B: wb/15 ]     [ n: A-, B- ]     quad1

   -C- is a 10 pF MIM DC block. bias feeds the buffer, the VGA pair and the driver.
   sequencer (clk, rst_n, mode) drives bias_en, rf_en and precharge, and raises ready.

Pins
----

The chain (subcircuit ``goldphase`` in spice/goldphase.sp, the element of
spice/element.sp with its bias):

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Allowed range
     - Function
   * - rf_in, rf_out
     - RF, 50 ohm
     - 0 V DC (blocked on die by MIM); RF up to the input of the output P1dB row
     - phase-shifter input and output
   * - quad1, quad0
     - CMOS input
     - vss to vdd
     - quadrant bits; quad0 selects Q at the input, quad1 side n at the output
   * - wa3..wa0, wb3..wb0
     - CMOS input
     - vss to vdd
     - DAC words of VGA A and VGA B, binary, wa3 the MSB
   * - bias_en, rf_en, precharge
     - CMOS input
     - vss to vdd
     - from the sequencer
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - every stage and the bias core
   * - vss
     - ground
     - 0 V
     - return of every stage and the substrate

The sequencer (module ``sequencer`` in rtl/sequencer.sv):

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Allowed range
     - Function
   * - clk
     - CMOS input
     - vss to vdd, 50 MHz
     - the beam controller's clock
   * - rst_n
     - CMOS input
     - vss to vdd
     - active low; clears every output at once (deep sleep), released on the clock
   * - mode[1:0]
     - CMOS input
     - vss to vdd
     - 00 deep sleep, 01 keep-alive, 1x active; changed after a rising edge of clk
   * - bias_en, rf_en, precharge
     - CMOS output
     - vss to vdd
     - to the chain's pins of the same names
   * - ready
     - CMOS output
     - vss to vdd
     - high once the output has settled in active mode

The quadrant bits and weight words come from the beam controller, which holds
them steady while the element transmits. They are static CMOS inputs with no
state of their own.

Modes and timing
----------------

.. list-table::
   :header-rows: 1

   * - mode[1:0]
     - Mode
     - bias_en
     - rf_en
     - What runs
   * - 00
     - deep sleep
     - 0
     - 0
     - nothing; the bias core is off and the sequencer's clock is gated
   * - 01
     - keep-alive
     - 1
     - 0
     - bias core, bias lines and stage gate biases at their active levels, stage currents off; the terminations keep every port matched
   * - 1x
     - active
     - 1
     - 1
     - full current

Drive active as 11. Active and keep-alive then differ in one bit, so a change
between them can never be sampled as deep sleep. A change from 10 to 01 whose
bits settle on either side of an edge is sampled as 00, which drops every
output and reruns the start wait.

The mode pins are sampled by the first rising edge of clk after they change,
with no synchroniser, so both bits must settle inside the sequencer's input
window (0.5 to 4.0 ns after the edge). The sequencer acts on the edges in the
table below, where edge 0 is the first edge that samples the new mode. Its
three parameters are START_CYCLES (64 by default), PRECHARGE_CYCLES (2) and
SETTLE_CYCLES (1).

.. list-table::
   :header-rows: 1

   * - Change
     - Edge 0
     - Later edges
   * - keep-alive to active
     - rf_en and precharge rise
     - precharge falls at edge PRECHARGE_CYCLES, ready rises at edge PRECHARGE_CYCLES + SETTLE_CYCLES
   * - deep sleep to active
     - bias_en rises, the start wait of START_CYCLES begins
     - rf_en and precharge rise at edge START_CYCLES - PRECHARGE_CYCLES, so rf_en leads the end of the wait by PRECHARGE_CYCLES; precharge falls at edge START_CYCLES, ready rises at edge START_CYCLES + SETTLE_CYCLES
   * - deep sleep to keep-alive
     - bias_en rises, the start wait begins
     - precharge is high over the last PRECHARGE_CYCLES of the wait
   * - active to keep-alive
     - rf_en and ready fall
     -
   * - any mode to deep sleep
     - every output falls
     - the clock gate closes

The start wait runs whenever bias_en rises, so a request for active that
arrives during the wait is held until PRECHARGE_CYCLES of it remain.
precharge is the OR of two pulses, the one over the last PRECHARGE_CYCLES of
the start wait and the one over the first PRECHARGE_CYCLES of the active
sequence. A request for active that is first sampled inside the last
PRECHARGE_CYCLES of a start wait therefore holds precharge for
PRECHARGE_CYCLES + 1 to 2 PRECHARGE_CYCLES cycles (3 or 4 with the
defaults). With the defaults ready rises 60 to 80 ns after the mode pin when
waking from keep-alive, depending on where in the clock period the pin
changes, and about 1.3 us after it when waking from deep sleep.

rst_n clears every output at once. Its release is synchronised on the gated
clock, which is closed in deep sleep, so after a release in deep sleep the
first wake comes two edges late: bias_en rises on edge 2 instead of edge 0.

The sequencer has 59 cells of sky130_fd_sc_hd after synthesis (15 of them
flip-flops), and one sky130_fd_sc_hd__dlclkp_1 gates its clock. The gate
closes once an edge has sampled deep sleep, so in deep sleep only the gate's
own clock input toggles. The flow script (flow/run.sh) places and routes it
with the stock OpenROAD flow on sky130hd with these constraints:

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - clock period
     - 20 ns
   * - input delay on mode[1:0]
     - 0.5 ns min, 4.0 ns max, from the clock at the clk pin
   * - rst_n
     - 10 ns max delay, no hold check (its release is synchronised)
   * - corners
     - ss_100C_1v60 and ff_n40C_1v95 Liberty, each with a 5% derate

The kit has no Liberty at 1.98 V, so the fast corner is timed at 1.95 V.

.. figure:: wake.png

   Wake from keep-alive at tt: the output and the sequencer's pins, from the
   wake bench with the gate-level sequencer on the chain's vdd. From the signoff run of .ci/run in a clean clone of commit fdcd027 on 2026-12-21.

State map
---------

State k (0 to 31) has quadrant k div 8 on quad1 and quad0 and step i = k mod 8.
State k lags state 0 by 11.25 k degrees.

.. list-table::
   :header-rows: 1

   * - Step i
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - wa
     - 15
     - 15
     - 14
     - 12
     - 11
     - 8
     - 6
     - 3
   * - wb
     - 0
     - 3
     - 6
     - 8
     - 11
     - 12
     - 14
     - 15

The words are round(15 cos(11.25 i deg)) and round(15 sin(11.25 i deg)).
Rounding alone leaves 0.35 deg RMS phase error and 0.23 dB RMS gain error.

Characteristics
---------------

Every figure below comes from the signoff run of .ci/run in a clean clone of
commit 6ffa9a3 on 2026-12-21. Least and worst are taken over the five corners
and, for the mismatch rows, over the ten samples at each of tt and ss_cold.
Typical is tt. The chain runs the five drawn blocks (vga_pair, spdt, buffer,
driver, bias) from their capacitance-only extractions, with the hybrids, the
lumped inductors, the DC blocks, terminations and decoupling as schematic
(signoff names this mix schematic). Every figure assumes an ideal supply and
ground at vdd and vss, with the 50 ohm source and load returned to vss. The rows
of a drawn block alone run its extraction alone. The sequencer runs as its gate-level
netlist with the kit's cells at transistor level in the wake and supply
benches; the wake bench starts it in keep-alive from initial conditions on
its flip-flops, and the supply bench runs its start wait from deep sleep. The
deepwake bench drives bias_en, precharge, rf_en and ready from sources on the
clock edges that the shipped cycle counts give, which the supply bench checks
on the gate-level netlist. The function bench integrates at a 16 ps step and drives its tone
at 2.4377 GHz, where trapezoidal integration at that step answers as the circuit does at
2.45 GHz; with a 2.45 GHz tone its 8 ps runs read ss_cold about 0.06 deg high (Design
notes, Run time). A row without a typical figure is judged at one corner only
(sleep current at ff_hot). Rows marked stretch are printed and bind nothing.

.. include:: datasheet_rows.rst

.. figure:: state_errors.png

   Gain and phase error about the 32-state mean at 2.45 GHz, at each corner.
   From the sparams bench in the signoff run of .ci/run in a clean clone of commit 516def0 on 2026-12-21.

.. figure:: sparams_tt.png

   S21, S11 and S22 of every state at tt, from 0.5 to 5 GHz in 10 MHz steps,
   from ``make touchstone`` on commit 516def0 (the sparams bench at tt with
   fine=1, the five drawn blocks extracted, the hybrids and passives schematic).

The drawn blocks, from ``make layout-plot``:

.. figure:: vga_pair_layout.png

   vga_pair, 527 by 70 um.

.. figure:: spdt_layout.png

   spdt, 39.6 by 37.2 um. Throw 1 is throw 0 reflected about the common line.

.. figure:: buffer_layout.png

   buffer, 72.3 by 120.0 um, with its 10 pF gate-bias decoupling below the
   stage. The driver (85.9 by 117.6 um) is the same drawing at its own sizes.

.. figure:: bias_layout.png

   bias, 73.6 by 67.7 um: the PMOS mirror row, the NMOS core row, the
   start-up and cut switches, and the idac charge compensation below.

Integration
-----------

The RF ports are DC-free and need no bias. The lumped inductors are models
with a Q of 15 at 2.45 GHz and sit outside the drawn blocks, so you must place
them (or their real counterparts) with the values in spice/goldphase.sp and the
hybrid netlists: the input match, the buffer's and driver's input tuning (to
their gbias pins) and drain shunts, the VGA inputs' tuning, and the hybrids'
arms. The drawn blocks carry no wire estimates; spice/goldphase.sp holds the
estimates of the routes between them, and the chain carries 80 pF of MIM
decoupling on vdd.

Inductance between vss and the RF ports' ground sits in every stage's return
and in the ports' reference, and adds phase error. The single element
(subcircuit ``goldphase``) with vdd and vss each through one 1 nH bond wire,
and with its 50 ohm source and load returned to the board ground, fails the
RMS phase error row at ff_hot.

The sequencer's netlist in the benches is the yosys netlist of rtl/sequencer.sv
on sky130_fd_sc_hd cells at transistor level, on the chain's vdd. If you change
START_CYCLES, keep the wait longer than the worst bias start-up (bias.startup_us)
plus the settling of the bias filters.

Keep-alive turns the stage currents off and keeps the bias core, the bias
lines and the stages' gate biases at their active levels, while the
terminations keep both ports matched. Its current is reported, not bound:
0.76 to 0.84 mA over the corners. Active power moves with supply and the res
corner, because the constant-gm currents scale with the bias resistor: the
supply bench printed 106.5 mW at ff_cold and 101.0 mW at ff_hot (1.98 V), and
68.4 to 69.4 mW at 1.62 V, in the same CI run. No row bounds it away from tt.

``make touchstone`` writes build/touchstone/goldphase_state00.s2p to
goldphase_state31.s2p, each the chain's S-parameters at tt from 0.5 to 5 GHz
in 10 MHz steps, with the state's pins in its header.

Four-element tile
-----------------

goldphase4 is the tile that an array is built from: four elements (the chain
of spice/element.sp, without its bias) on one bias core, bias4, and one
controller that holds the four beam states and switches them on one clock
edge. The controller is the sequencer with a 44-bit serial beam register, a
load pin and an enable bit for each element (rtl/controller.sv). Each element
is a supply domain of its own, with two vdd and two vss pins, and the domains
meet only on your board, so one element's RF return current does not reach
another element's supply. bias4 and the controller share the tile's own vdd
and vss pins.

.. code-block:: text

   rf_in0 --> [ element 0 ] --> rf_out0     vdd0, vss0 (two pins each)
   rf_in1 --> [ element 1 ] --> rf_out1     vdd1, vss1
   rf_in2 --> [ element 2 ] --> rf_out2     vdd2, vss2
   rf_in3 --> [ element 3 ] --> rf_out3     vdd3, vss3
              bias4: one constant-gm core, twelve output mirrors      vdd, vss
   clk rst_n mode[1:0] sdi sen load --> controller --> sdo ready,
              bias_en, rf_en[3:0], precharge[3:0], 40 state pins to the elements

Tile pins
~~~~~~~~~

The tile (subcircuit ``goldphase4`` in spice/goldphase4.sp) and the controller
(module ``controller`` in rtl/controller.sv), which drives the tile's control
and state pins:

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Allowed range
     - Function
   * - rf_in0..rf_in3, rf_out0..rf_out3
     - RF, 50 ohm
     - 0 V DC (blocked on die by MIM); RF up to the input of the output P1dB row
     - each element's input and output
   * - vdd0..vdd3
     - supply, two pins each
     - 1.62 to 1.98 V
     - element i's stages
   * - vss0..vss3
     - ground, two pins each
     - 0 V
     - element i's RF return; the elements' returns meet only on the board
   * - vdd, vss
     - supply and ground
     - 1.62 to 1.98 V, 0 V
     - bias4 and the controller
   * - clk
     - CMOS input
     - vss to vdd, 50 MHz
     - drives the sequencer's and the beam register's clock gates directly
   * - rst_n
     - CMOS input
     - vss to vdd
     - active low; deep sleep, every element in state 0 and enabled
   * - mode[1:0]
     - CMOS input
     - vss to vdd
     - as for the sequencer
   * - sdi, sen, load
     - CMOS input
     - vss to vdd
     - serial data, shift enable and load of the beam register, timed like mode
   * - sdo
     - CMOS output
     - vss to vdd
     - the bit shifted out, to the next tile's sdi
   * - ready
     - CMOS output
     - vss to vdd
     - high once every enabled element has settled in active mode
   * - bias_en, rf_en0..rf_en3, precharge0..precharge3
     - CMOS, controller to tile
     - vss to vdd
     - rf_eni is the sequencer's rf_en and element i's enable bit
   * - ei_quad1, ei_quad0, ei_wa3..ei_wa0, ei_wb3..ei_wb0
     - CMOS, controller to tile
     - vss to vdd
     - element i's state pins, from the state register

Beam register
~~~~~~~~~~~~~

The word is 44 bits, 11 for each element, element 3 first on the serial line:

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
   * - 43 to 33
     - element 3: enable, quad1, quad0, wa3..wa0, wb3..wb0
   * - 32 to 22
     - element 2, in the same order
   * - 21 to 11
     - element 1
   * - 10 to 0
     - element 0; wb0 is bit 0, the last bit shifted in

On a rising edge of clk with sen high the register shifts sdi in at bit 0, and
sdo gives bit 43, so tiles chain on one serial line and one clock. On a
rising edge with load high the shifted word is copied into the state
register, which drives all four elements at once. sdi, sen and load are
sampled like the mode pins, inside the same input window after an edge, and a
beam may be shifted and loaded in any mode; the state register holds its word
in every mode. The beam register has its own clock gate, opened by sen or
load (and while an enable-wake counts), so an idle register does not toggle.
Release rst_n with sen and load low, because the beam register's reset
release has no synchroniser.

An element whose enable bit is low idles in keep-alive with its ports matched.
When a load raises an element's enable bit while the tile is active, that
element alone gets its precharge pulse of PRECHARGE_CYCLES, its rf_en rises as
on a wake from keep-alive, and ready is low from the load until
PRECHARGE_CYCLES + SETTLE_CYCLES later. The running elements' rf_en and
precharge do not move. A load that changes states only switches all four
elements on the load edge.

Supply and decoupling
~~~~~~~~~~~~~~~~~~~~~

Each element carries 80 pF of MIM decoupling between its vdd and vss pins, as
the single element does, and 80 pF more behind about 2 ohm of poly, which
damps the resonance of the package loop against the plates. The benches model
every pin of the tile as two bond wires of 1 nH and 50 mohm in parallel to an
ideal board supply and ground. Give each element's two vdd and two vss pins
their own bond wires, and keep the elements' grounds apart on the die; with
one pin pair for each element, element 0's phase error through the package
rose to 4.37 deg at tt and 5.86 deg at ff_hot (Design notes, Four-element
tile).

The stages switch their current in a fraction of a nanosecond, so plan the
board's decoupling for a fast step. In the tile transient at tt (make
tile-transient on commit da9a3b4, outside CI), the current into all of the
tile's supply pins together, averaged over one RF period, rose from 2.87 to
186.6 mA in 0.51 ns (10 to 90%) when the four elements woke, peaked at
221 mA and changed by up to 385 mA/ns; on the return to keep-alive it fell to
2.9 mA in 0.33 ns, rang down to -112 mA and changed by up to 505 mA/ns. The
four elements step together and bias4 draws only a little from the tile's own
pins, so each element's pins carry about a quarter of it; that run did not
save the current of each element's pins. Over the five corners of the same
target the die supplies stayed within 37.7 to 59.3 mV of their settled values
on waking and 44.4 to 66.7 mV on returning to keep-alive.

.. figure:: tile_transient.png

   The tile transient at tt: the four outputs, each element's die supply
   across its pins and the tile's own, and the control pins, which come from
   sources on the edges of the controller's RTL. Drawn by goldphase/plots.py
   (tile) from make tile-transient at tt on commit da9a3b4.

Conditions
~~~~~~~~~~

Every tile figure assumes:

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply
     - 1.62 to 1.98 V on the board; each pin through two bond wires of 1 nH and 50 mohm in parallel
   * - temperature
     - -40 to 85 C
   * - corners
     - tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res low, cap high), ss_hot (1.62 V, 85 C, res high, cap high),
       ff_cold (1.98 V, -40 C, res low, cap low), ff_hot (1.98 V, 85 C, res high, cap low)
   * - source and load
     - 50 ohm on every RF port, to the board ground
   * - input level
     - small signal for the S-parameter rows; a -20 dBm tone at 2.45 GHz into every element for the transient rows
   * - clock
     - 50 MHz from a kit clock buffer (sky130_fd_sc_hd__clkbuf_1), 0.3 ns source edges
   * - pins
     - mode, sdi, sen and load from 1 kohm with 150 ps edges, 2 ns after a source clock edge

The tile's rows, from the signoff run of .ci/run in a clean clone of commit
6ffa9a3 on 2026-12-21 (signoff/goldphase4.toml). Least and worst are taken over
the five corners, and typical is tt. The S-parameter and power rows run the
four elements with their drawn blocks extracted and bias4 as schematic; the
tile's own rows are all the project's, since the specification sets no tile
limit. The rows of the tile transient run outside CI, in make tile-transient,
and its figures are in doc/results.md.

.. include:: datasheet_tile_rows.rst

Model
-----

model/goldphase.va is a small-signal model of the chain for OpenVAF, for system
simulation in ngspice. ``make model`` compiles it into build/model/goldphase.osdi,
which you load with ``pre_osdi``. Each leaf block has its module, written as
conductances, charges and transconductances:

.. list-table::
   :header-rows: 1

   * - Module
     - Stands for
     - Form
   * - lumped_inductor
     - lumped_inductor
     - series inductance and loss resistance
   * - hybrid90_lp
     - hybrid90_lp
     - four series coils with their loss, four shunt capacitors
   * - hybrid90_hp
     - hybrid90_hp
     - four series capacitors, four shunt coils with their loss and wire capacitance
   * - hybrid180
     - hybrid180
     - three low-pass coils, the high-pass capacitor and its two shunt coils, four shunt capacitors
   * - spdt
     - spdt
     - a conductance and a capacitance between each pair of ports and from each port to
       ground, for sel low and sel high, blended by V(sel)/vdd
   * - stage
     - buffer or driver with the parent's tuning and shunt inductors
     - input returning through the gate-bias node, forward transconductance with one pole
       and one zero, reverse conductance and capacitance, output conductance,
       capacitance and shunt coil
   * - vga_pair
     - vga_pair
     - 3 by 3 input admittance over in_p, in_n and gate_bias, 2 by 2 output admittance of
       each VGA, and for each VGA a 2 by 2 transconductance of each DAC bit, weighted by
       V(bit)/vdd, plus the feedthrough with every bit off, each with one pole and one zero

The parameters come from block runs at the corner being judged, through the kit
models and the netlists that the chain simulates, with the drawn blocks from their
extractions and the bias block attached as in the chain. The buffer and driver run
with the parent's tuning and shunt inductors around them, which their stage module
carries. Each RF port is driven in
turn through 1 F while the others sit at AC ground, and ports that float at DC are
held at 0 V through 1 H. The VGA pair runs with every bit off, each bit on alone,
and every bit on. res_generic_po and cap_mim_m3_1 run at two sizes each, so every
termination, DC block and the match capacitor takes its value at the corner from
its own width and length. The fit is least squares over 2.0 to 2.9 GHz for the
comparison with the chain, and over 0.5 to 5 GHz for the full-band record. The
model bench fails where a block's narrow-band fit residual (the largest error of any
S-parameter in 50 ohm) exceeds 0.05, or its wide-band one 0.2.

goldphase/model.py writes the model network from spice/goldphase.sp, so it keeps the
parent's connectivity. The bias block, the supply decoupling and the wire
capacitance of the bias lines carry no signal and are left out. The model and the
chain then run the 32 states between 50 ohm ports, and RMS phase error is taken as
the sparams bench takes it. The model bench prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - phase_rms_delta_deg
     - model RMS phase error less the chain's, in magnitude, at 2.45 GHz (row model_agreement)
   * - phase_rms_model_deg
     - RMS phase error of the model over the 32 states (row model_phase_error_rms)
   * - phase_rms_chain_deg
     - RMS phase error of the chain over the 32 states
   * - state_phase_delta_max_deg
     - largest phase difference of one state between model and chain, about the mean difference
   * - state_gain_delta_max_db
     - largest gain difference of one state between model and chain, about the mean difference

These figures come from the model bench in the signoff run of .ci/run in a clean clone of commit fdcd027 on 2026-12-21. The chain's figure
equals the sparams bench's at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - phase_rms_delta_deg
     - phase_rms_model_deg
     - phase_rms_chain_deg
     - state_phase_delta_max_deg
     - state_gain_delta_max_db
   * - tt
     - 0.012
     - 0.969
     - 0.981
     - 0.093
     - 0.021
   * - ss_cold
     - 0.00004
     - 2.615
     - 2.615
     - 0.048
     - 0.016
   * - ss_hot
     - 0.014
     - 2.017
     - 2.003
     - 0.088
     - 0.025
   * - ff_cold
     - 0.018
     - 1.240
     - 1.223
     - 0.146
     - 0.031
   * - ff_hot
     - 0.022
     - 0.748
     - 0.726
     - 0.175
     - 0.036

The Monte Carlo and full-band records come from the model, outside CI, and are
kept with their runs and failures in doc/model_records.rst. ``make model-band``
runs the model from 0.5 to 5 GHz in every state and the chain every 0.5 GHz, and
``make model-mc`` draws 200 samples of the DAC and pair mismatch seen in ten
transistor mismatch runs at tt and ss_cold.

What was not run
----------------

These were not run, so no figure above covers them:

- antenna and density rules on the five drawn blocks, and wire resistance
  (every extraction is capacitance only). A resistance extraction of the
  SPDT's metal and vias alone, outside CI, added about 0.55 ohm to its
  7.1 ohm on-resistance at ss_hot, which would take its 0.76 dB of loss there
  to about 0.81 dB against the block's own 0.8 dB row;
- mismatch at the crossed corners, and the crossed corners for the function,
  deepwake and supply benches (``make crossings`` runs sparams, hybrids,
  dcplan, bias, wake, bias_loop and keepalive at 20 crossings, and every row
  held there; the hybrids row reached 1.798 deg against its 1.8 deg at ff,
  -40 C with low resistance and high capacitance);
- a wake to active soon after the start wait has ended: the wake bench starts
  from a settled keep-alive, and the CI run of 8f49203, whose wake bench woke
  ten cycles after the start wait, read the same figures at four corners and
  0.1 ns shorter at ss_cold;
- the sequencer's routed netlist in the analog benches (they run the
  synthesised netlist, without the clock tree and hold buffers of the flow);
- noise, which ngspice cannot give for the clocked parts in transient.

The kit's standard-cell netlists carry no junction areas, so the sequencer's
leakage and edge rates in the benches leave out its diffusion capacitance.
