Design notes
============

Each entry is a failure met while the transistor-level chain was built,
its corners closed and the VGA pair drawn, with its cause and the fix that
was taken.

Blocks
------

Start-up locked near zero at ss_cold
   The first start-up injected current from the PMOS gate line into the
   NMOS gate line, gated by an NMOS that sensed the NMOS gate. At ss_cold the
   running NMOS gate voltage (0.72 V) stayed below that sensor's threshold,
   so the injector never let go and the references settled at 2.9 uA. The
   start-up now senses a 1:4 PMOS copy of the core current and only feeds
   current into the NMOS gate line, so it holds no state and cannot disarm.

NaN operating point in deep sleep at ss_cold
   A 20 um long NMOS in the start-up pull-down lies outside the model's
   length range. It was replaced by two 8 um devices in series.

Bias bench currents rang between samples
   Trapezoidal integration made the ammeter currents jump by 3.5% from one
   step to the next. The bias bench uses Gear integration.

Start 2 of the bias bench read 1.28 us
   The charge kick of precharge broke the 1% band at the end of the start
   wait. The window of start 2 now ends before precharge, and the precharge
   and rf_en steps are judged by ``deep_wake_error_pct`` instead.

Bias bench floor
   The plan asks a settling bench to refuse a bias core current more than
   30% from its design value. The constant-gm references run from 0.70
   times (ss_cold) to 1.40 times (ff_hot) of their 100 uA at tt by design,
   so a 30% window about 100 uA would refuse working corners. The bias bench
   prints no figure unless every reference ends between 50 and 200 uA, which
   still refuses the zero-current state (about 3 uA with the core forced
   off at tt).

VGA input match
   S11 at the VGA pins was -12.9 dB because each input carries 0.6 to
   0.85 pF, about twice the gm/ID table's Cgg (the table leaves out overlap
   and fringe capacitance). A 5 nH shunt inductor from each input to the
   gate-bias node tunes it out, for -30 dB at tt.

VGA leakage in deep sleep
   pfet_01v8 at L = 0.15 um leaks about 44 nA/um at ff_hot, which put the
   VGA bit drivers at 4.3 uA. Every logic PMOS in the VGA pair is now
   pfet_01v8_hvt, and the pair draws 9.7 nA there.

VGA pass-gate pins
   A pass gate in the bit driver had its pins in the wrong order, so its
   output floated, the operating point fell into gmin stepping and deep
   sleep read 7.1 uA. The pin order was corrected.

Both steering cascodes off during a code change
   An extra inverter on one steering path, with a weak hvt pull-up, let both
   cascodes of a unit turn off for a moment, so the unit drain fell to
   0.15 V and the DAC reference moved 0.7%. A pass gate now matches the
   inverter delay and the output inverters are skewed to rise fast.

VGA gate bias settled in 155 ns at ss_cold
   The 20 pF of input DC blocks also hang on the gate-bias node. Its
   decoupling was cut from 8 pF to 5 pF, which gives 144 ns against the
   150 ns that every bias filter must meet.

SPDT series switches
   Series switches of 200 um lost 0.77 dB at ss_cold. At 150 um they lose
   0.70 dB, inside the 0.8 dB budget.

Output P1dB missed by 0.05 dB
   The first chain gave -6.05 dBm at tt. Probing every stage at the
   compression step showed the VGA input pair giving 0.9 of the 1 dB (the
   VGA outputs swing only 70 to 90 mV) and the driver 0.03 dB. The driver
   now runs at 14 mA instead of 12 mA at the same gm/ID, which adds 1.1 dB
   of gain after the VGA pair and gives -4.64 dBm for 3.6 mW more at tt.
   Running every VGA unit at 0.9 mA instead gave only -5.10 dBm for
   5.1 mW, and a wider driver at 12 mA gave -5.33 dBm, so neither was taken.

S11 within 0.3 dB of its limit at high cap
   The low-pass input hybrid set it. Its capacitors were drawn 5.5% large
   for the phase balance, and the kit's MIM rises about 11% at cap high, so
   they sat about 17% high and the hybrid looked like 36 - j16 ohm at ss.
   The SPDT throw capacitance and a buffer termination reading 41 ohm at ff
   added the rest. A series resonator at rf_in (7 nH and a 0.625 pF MIM)
   turns inductive exactly where the hybrid's MIM runs high, because its
   own capacitor tracks the same corner. The buffer termination is drawn at
   55 ohm with 4 nH of tuning. S11 is now -15.8 dB or better at every
   locked corner. Shunt inductors on the SPDT throws gained only 0.4 dB and
   were not kept.

Hybrids alone at 2.07 deg at ss_cold
   Centring the capacitors alone (the first attempt, best 2.08 deg) cannot
   balance an 11.5% MIM move while the lumped inductors stay put. The
   second attempt centres the inductors as well (input hybrid 2.154 and
   3.046 nH with 3.57 pF, interpolators 1.284 nH with capacitors 11.5%
   above nominal) and gives 1.645 deg worst. A point that reached 1.40 deg
   pulled the input hybrid to about 43 ohm and cost S11 about 3 dB, so a
   point between the two was taken. The third attempt, two-section
   branch-lines centred the same way, gave 1.41 deg for 0.42 dB more loss
   in each hybrid and three more inductors per hybrid, and was not taken.

Slow tail after turn-on
   The wake read 42 to 47 ns from the mode pin, of which about 20 ns is the
   wait for the clock edge, and the output overshot by about 2 dB and came
   down over tens of ns. In keep-alive every VGA tail sits in triode with
   its drain at 0 V, because the steering cascodes are off while idac holds
   its active level. When rf_en wakes the stage the tails enter
   saturation and give back about a third of their channel charge to
   their gates, which lifted idac by about 0.1 V (848 to 955 mV at tt),
   and the 30 tails' gates and the reference's 1/gm (about 1.25 kohm) let
   it decay over about 15 ns, while the gain tracked it. The bias block
   now carries a MOS capacitor on idac (nfet_01v8, 70 um by 4 um) driven
   from an inverter of rf_en. It enters inversion as the tails leave
   triode and takes back about the same charge, so the step nearly
   cancels, and it tracks the tails over process because both are
   thin-oxide NMOS channels. Scratch runs of the chain with sources on
   rf_en and precharge (signoff sim, settling from rf_en to within 0.5 dB
   and 3 deg of the value 240 to 260 ns later) set its size. Without it
   the output settled 24.1 ns after rf_en at tt, 21.2 ns at ss_cold,
   24.7 ns at ss_hot, 21.8 ns at ff_cold and 27.0 ns at ff_hot. At 70 um it
   settled in 5.6, 9.6 and 8.6 ns at tt, ss_cold and ss_hot, and at 80 um
   in 6.8 and 6.4 ns at ff_cold and ff_hot (70 um was not run there). At
   60 um tt took 11.3 ns, and at 80 um the slow corners were
   over-compensated (idac dipped by about 60 mV for a few ns, because
   their steering gates rise later than the inverter). The wake bench,
   with the gate-level sequencer and the bias block as schematic, then
   read 25.9 ns at tt and 31.3 ns at ss_cold from the mode pin (42.6 and
   46.6 ns before), and the deepwake bench's ready margin at ss_cold grew
   from 33.0 to 49.8 ns.

Hybrids over the four pairings of res and cap
   The kit moves res_generic_po and the MIM capacitance independently.
   With low resistance and high capacitance (ss_cold since the lock's
   corners hold all four pairings) the three hybrids alone gave 3.15 deg
   and the chain 4.26 deg in the sparams bench, with ten mismatch samples
   up to 4.64 deg, while the paired corners gave 1.65 deg at most. The
   first two attempts below were worked out in a small nodal model of the
   three hybrids (Python, the lumped inductor at its Q of 15, the kit's
   termination and MIM values at each corner read from ngspice runs of
   the kit devices), which gave the old design's 3.15 deg at ss_cold to
   the printed digit, and then checked in ngspice.

   1. Single-section hybrids, capacitors and inductors re-centred over the
      four pairings. Holding the gain error of the three hybrids alone to
      0.45 dB gave 2.57 deg at best, and letting it reach 0.6 dB gave
      2.25 deg. An unconstrained search reached 1.70 deg only by
      unbalancing the input hybrid's I and Q by 2.9 dB, which put the gain
      error at 1.45 dB. Not taken.
   2. The same, with the isolated port's termination of the input hybrid
      and the spare ports' terminations of the interpolators as free
      values. Both ports carry a reflection of their hybrid's imbalance, so
      their level trims the quadrature against the res corner. The search
      gave 1.71 deg with 0.43 dB of gain error: input hybrid arms of
      2.17 nH and 3.201 nH with 3.35 pF, interpolators of 2.19 pF and
      1.57 pF with 1.131 nH shunts (near 42 ohm), the isolated port on
      57.5 ohm and the spare ports on 52.7 ohm. Taken. The hybrids bench
      (signoff sim at each corner on the schematic chain) gave 0.56 deg at
      tt and 1.70 to 1.71 deg at ss_cold, ss_hot and ff_cold, and the
      sparams bench 0.84 deg at tt, 2.37 deg at ss_cold, 1.86 deg at
      ss_hot, 1.26 deg at ff_cold and 0.96 deg at ff_hot, with S11 at
      -17.9 dB or better. With the five blocks drawn, the signoff run of
      .ci/run on commit 516def0 gave 2.25 deg at ss_cold, ten mismatch
      samples there at 2.95 deg at most (against 4.64 deg before and the
      3.5 deg aimed at), and the hybrids alone 1.71 deg at worst.
   3. Two-section branch-lines for all three hybrids, centred the same
      way, gave 1.24 deg with 0.30 dB of gain error in the nodal model,
      and S11 of the input hybrid alone improved from -9 to -16 dB at
      ss_hot. Not taken, because attempt 2 meets the hybrids row and the
      two-section hybrids need ten more inductors, new model modules and
      a fit over their inner nodes.

Layout of the VGA pair
----------------------

Metal 1 minimum area at the unused gate pads
   The kit's MOSFET generator leaves a 0.067 um^2 metal 1 pad on the gate
   side that the script does not wire, which gave 534 KLayout and 1602 Magic
   errors. Each such pad is grown outwards to 0.09 um^2 and kept apart from
   its neighbours, which also avoids extra gate to drain coupling.

Via 1 spacing at the vss contacts
   The via helper drew a centred via under the two vias of each vss
   contact (386 errors). A second helper now draws only the two.

Metal 3 spacing in the bit-driver strips
   Closing up the driver slots put the risers of neighbouring N and P
   devices 0.2 um apart corner to corner (9 KLayout, 54 Magic errors). The
   slots keep 0.4 um between them and 1.0 um before each tap tie.

Coupling between the A and B outputs
   Adjacent A and B output lines coupled 20.7 fF. A vdd line on metal 4
   between them cuts it to 3.1 fF.

Resistance of the RF lines
   On 0.4 um metal 2 each input line would be about 76 ohm end to end
   against roughly 0.7 pF of gates, which lags the far units by an
   estimated 25 deg at 2.45 GHz. The input and output lines run on 1.2 um
   metal 4 (about 10 ohm). The extraction is capacitance only, so this
   estimate is not simulated.

Chain transients five times slower on the extraction
   Magic extracts every finger of a device as its own transistor, so the
   VGA pair came back with 1217 devices against the schematic's 355. The
   wake bench ran about five times slower (a 10 ns piece of it took 72 s
   against 14 s), and the transient benches alone would have put CI near an
   hour. The project's own extraction (layout/extract.tcl) is the same
   capacitance-only Magic extraction with the fingers of each device merged
   (355 devices, 17 s for the same piece). signoff matches it to the
   schematic and compares its capacitance with signoff's own extraction.

Layout of the SPDT, buffer, driver and bias
-------------------------------------------

Implant spacing between bias core units
   At a 3.4 um pitch the generator's implant boxes left 0.28 um gaps
   between units, under the 0.38 um rule (nsdm.1, psdm.1). One implant
   box now covers each row.

Latch-up distance in the bias core's PMOS row
   With a tap row on one side only, the far ends of the 18 um PMOS
   fingers lay more than 15 um from an n-tap (Magic LU.3). A second n-tap
   row runs under the PMOS row.

Floating source in the bias core's NMOS row
   The vr band on metal 2 stopped short of the outer stripe of the first
   xm2 unit, so LVS found an extra device. The band was widened.

MIM clearance in the buffer and driver
   The 2 pF cascode-gate MIM sat 0.9 um from the output bus on metal 3,
   against the 1.2 to 1.34 um the kit asks (capm.2b, capm.11). It was moved
   1.5 um clear.

Cascode gate shorted to the enable inverter
   A full via stack at the inverter output put a via 1 on the inverter's
   gate metal. A stack that starts at via 2 there fixed the LVS short.

SPDT gate resistors extracted reversed
   Standing, two of the four gate resistors extracted with their ends
   swapped in the lower half. Lying, all four extract select end first,
   as the schematic names them.

SPDT isolation on the extraction
   The drawn switches add drain-to-source capacitance, so a throw that is
   off isolates 33.6 to 36.6 dB on the extraction against 45 to 49 dB on
   the schematic. The metal 2 and 3 bars carry each net in its own group,
   not interleaved, which cut the common-to-throw capacitance of a switch
   from 40 to 31.5 fF (23 fF of it in the device's own stripes).

Inner labels became ports of the extraction
   layout/extract.tcl makes ports with ``port makeall``, so the labels
   that keep the bias core's vr, vn and vp named for the chain benches
   became three extra ports of the extracted bias (11 against 8). The
   Makefile now names each block's inner labels (INNER_bias), and the
   extraction removes their ports after numbering the schematic's pins.

Inductor cell without a layout failed the stage rows
   Listing lumped_inductor as a cell of the buffer and driver
   configurations with an empty layout made signoff judge each stage row
   on the schematic only. Those configurations read the inductor's model
   through their [spice] include instead, and the rows hold on the
   extraction.

Drawn blocks deleted as intermediate files
   With a pattern rule from the GDS to the extraction, make treated a GDS
   outside the layout target as intermediate and deleted it after
   extracting. The GDS and extraction patterns are now .PRECIOUS.

Buffer and driver design rules
   The wide metal 2 straps of drain and source passed 0.2 um from the
   gate via stacks, where wide metal 2 needs 0.28 um; the gaps were
   widened. Via centres on half-grid points snapped to 0.155 um vias;
   every centre is now snapped before it is drawn. Lone 0.4 um metal 3
   squares in the via stacks were under the minimum area and are now
   0.5 um squares.

SPDT throw phase difference on the extraction
   The two throws of the extraction differ by 0.133 deg at ss_hot against
   0.001 deg on the schematic, and by under 1e-4 deg with ideal select
   drivers. It comes from selb, which carries some RF through the gate
   resistors and also drives the second inverter, in the merged-finger
   form of the extraction. The row allows 0.5 deg, so it was left.

SPDT loss with wire resistance
   The extraction is capacitance only. A resistance extraction of the
   metal and vias alone adds about 0.55 ohm to the 7.1 ohm on-resistance
   at ss_hot, about 0.045 dB, which would take the 0.763 dB that the
   spdt row reads there to about 0.81 dB against its 0.8 dB limit. It is
   not simulated.

Benches
-------

Function bench read quadrant changes while they slewed
   The bench held every state 8 ns and read its last 4 ns, while a
   quadrant change moves the SPDT gates through their 11 kohm gate
   resistors, so states 8, 16 and 24 were read while the output still
   moved. The bench now holds a state that changes the quadrant for 16 ns
   and every other state for 7 ns, reads the last 2.5 ns of each, and
   prints state_switch_ns, the worst time from a state change to within
   0.5 dB and 3 deg of the state's value. Its post refuses a run in which
   a state has not settled when its window opens, or moves by more than
   0.1 dB or 0.5 deg across the window. At ss_cold a quadrant change took
   5.7 to 6.2 ns and a change of weights 2.5 to 3.6 ns (signoff sim of the
   bench with 22 ns quadrant states, before the hold was cut to 16 ns).

Wake final value taken while the output drifted
   The wake and deepwake benches took their final value 90 to 110 ns
   after the change while the gain still fell, so the wake read short.
   Their post now refuses a run whose final window moves by more than
   0.1 dB or 0.5 deg from its first half to its second. With the tail of
   idac compensated (see Blocks) the output settles within about 30 ns,
   so both benches stop 90 ns (wake, from the mode pin) and 80 ns
   (deepwake, from rf_en) after the change and take the last 20 ns.

Supply bench ran 2.6 us
   The supply bench ran the gate-level start from deep sleep and then
   active, keep-alive and deep sleep again, 128 clock periods in all. It
   now measures deep sleep first, straight from the operating point with
   the sequencer in reset's deep sleep and its clock gate closed, then
   asks for active (as 11), and keep-alive last, each over four whole
   clock periods, and stops after 95 periods. The start count check on
   the gate-level netlist is unchanged. At ff_hot it read 0.52 uA of deep
   sleep current, 101.0 mW active and 0.80 mA in keep-alive, in 316 s of
   CPU under load.

The bias loop cannot be cut from a bench
   ngspice 45 places the 0 V sources of ``.probe`` only on top-level
   instances, so a break inside the bias cell would need an edit of the
   cell. The bias_loop bench instead drives a test current into each of the
   core's two gate lines and takes z12 z21 / (z11 z22), which keeps every
   impedance of the loop. A scratch break at the gate of xm3, with a replica
   load, gave the same 0.5326 at tt.

signoff sim exits non-zero on a missed row
   The first ``make crossings`` stopped on the first crossing that missed
   a row. The loop now carries on and reports each such crossing, so the
   table shows every one.

Two signoff sim runs of one bench collide
   A second run stops with "another run is using build/signoff/...". Runs
   made side by side each get their own ``--out`` folder.

New input-match nodes in the DC plan bench
   Adding split_in and match_mid to the largest-level expression of the
   dcplan bench first left its nested max() calls unbalanced, and ngspice
   stopped with "bad node type". The new nodes now sit in one max() around
   the old expression, and the bench runs at every corner.

Sequencer
---------

Clock gate left off the supplies
   The first flow marked the clock gate do not touch before the power grid
   was built. global_connect skips such an instance, so in the routed block
   the gate's VPWR, VGND, VPB and VNB were on no net, while routing and every
   slack figure passed. The floorplan hook now connects the gate's supply
   pins before it marks the gate, and the flow script fails when any cell of
   the routed block has a supply pin on no net.

Model
-----

Stage input fitted as a shunt admittance
   A conductance, a capacitance and a lossy coil to ground fitted the
   buffer's input admittance within 0.6% (RMS) over 2.0 to 2.9 GHz but
   missed it by 55% over 0.5 to 5 GHz, because the termination and the
   tuning coil return through the gate-bias node and its 10 pF decoupling.
   The stage module now returns them through an internal node with its own
   capacitance and conductance, which fits within 0.011% over the narrow
   band and 0.4% over the wide one.

Driver S-parameters off by 0.058 without reverse transmission
   The cascode leaves 0.26 mS of reverse admittance in the driver, and
   between 50 ohm ports it moves S21 by 2%. The stage module carries a
   reverse conductance and capacitance, and the driver's narrow-band
   residual fell to 0.0034.

VGA output admittance moves with the code
   Fitted with every bit off, the VGA pair missed its S-parameters by 0.023
   with every bit on, because each switched-on unit adds a little
   conductance and capacitance at its output. The input and output
   admittances are fitted halfway between every bit off and every bit on,
   for a worst residual of 0.015 over all ten VGA states.

No token pasting in OpenVAF
   The first VGA module built the names of its 40 transconductances with
   a pasting macro, which OpenVAF's preprocessor refused. Each
   transconductance is a plain macro call with its names written out, and
   ``ln`` (a keyword) is not used as a parameter name.

Monte Carlo drawn from the fitted parameters
   The first ``make model-mc`` drew each DAC bit's gm, zero and pole from
   the covariance of the ten mismatch fits, and gave a mean RMS phase
   error of 9.1 deg at tt, with 115 of 200 samples over 5 deg, while the
   ten transistor samples lay between 1.0 and 1.7 deg. The zero of one
   feedthrough entry of VGA B ranged from 9 ns to 4.1 us over the samples,
   because the real part of that small entry passes near zero, and the
   draw paired such zeros with ordinary transconductances. The Monte Carlo
   now draws each entry's complex value at 2.45 GHz and keeps the nominal
   pole.

Model bench time
   The first model bench took 65 s of CPU at ss_hot, 48 s of it in the
   block runs, because every block sat in one deck and all of them were
   solved in each of the 70 AC runs for the VGA states. The VGA pair now
   runs in a deck of its own, with only its inputs driven in the
   single-bit states, and the other blocks run once for each of their four
   drives. The bench takes 37 to 43 s of CPU at four corners and 100 s at
   ff_cold, where the block runs and the chain take longest, with the same figures
   to the third digit.

Model deck without the kit header
   The first model deck took its supply from the parameter vdd, which only
   the kit header defines, so ngspice stopped with an undefined parameter.
   The state decks now carry the corner's supply as numbers.

Sequencer in the benches
------------------------

The wake and supply benches run the gate-level sequencer (``make
sequencer``) on the chain's VDD, and so did deepwake until the CI time cut
below. These failures were met while they were brought up at tt.

Start count slipped at long steps
   The first wake run with the sequencer raised precharge on edge 70 of
   the start wait instead of edge 62, because one decrement went from 45
   to 46. The run used trapezoidal integration with the default truncation
   tolerance (trtol 7) and a 1 ns maximum step. The same stretch counted
   right with Gear integration, with a 0.1 ns maximum step, or with trtol
   1. The benches use trtol 2, which counted right through the whole
   start wait, and every figure now rests on a check that rf_en and ready
   rise the shipped number of clock edges after the edge that started them.

Clock edges kicked the output phase
   With a pulse source on the clock, the output phase jumped by 5 to 6 deg
   for about 1 ns after every clock edge, so the output never stayed within
   3 deg and no wake time came out. The kick stayed with the sequencer
   taken out and the chain run from DC sources. Every corner of a pulse
   source is a breakpoint, where ngspice restarts its integration with a
   first-order step. The clock now comes from a kit clock buffer
   (sky130_fd_sc_hd__clkbuf_1) whose input is a pulse source through the
   start wait and a sine from the first edge after the tone starts.

Logic edges skipped on a sine clock
   A sine alone on the clock buffer leaves no breakpoint near the clock
   edges. At 0.5 to 1 ns steps the gated clock and the reset release then
   came out wrong (bias_en on the wrong edge and a corrupted start count).
   A 0.2 ns maximum step set them right, at a cost that the 64-cycle start
   wait cannot bear. The pulse source therefore runs until the tone holds
   the step near 20 ps, and the sine only after that.

Mode change 0.1 ns after the clock edge at ss_cold
   With the sine also driving edge 76, which the mode change follows, the
   clock buffer's delay at ss_cold was 0.63 ns against 0.04 ns at tt, so
   the mode pin changed only 0.1 ns after the edge at the clk pin. The
   gated clock reaches the flip-flops 0.71 ns after clk at ss_cold (0.39 ns
   at tt), so that same edge captured the new mode and rf_en rose 19 ns
   early. The wake bench refused the run, as it must. Edge 76 now comes
   from the pulse source, which the buffer passes in 0.14 ns (tt) to
   0.24 ns (ss_cold), and the mode pin changes 0.75 ns after the source
   edge, which puts it 0.59 ns (ss_cold) to 0.70 ns (tt) after the edge at
   the clk pin.

Output phase followed the time step
   Trapezoidal integration warps the tone's frequency, so the output phase
   of the chain alone moved by -2.2 deg at 12 ps steps and by -11 deg at
   25 ps against 5 ps steps (a 20 ns piece at tt). The offset cancels
   against the final value only while the step stays the same. With the
   default truncation tolerance the step grew to 50 ps and the phase
   wandered by 0.8 deg either way as the step changed around each clock
   edge. With trtol 2 it stays within 0.05 deg over a 40 ns piece with the
   tone, the clocked sequencer and the chain.

Cost of the kit cells
   The sequencer's 59 kit cells bring the chain's equations from about
   2300 to 6112 and the cost of one Newton iteration from 8 ms to 23 ms.
   KLU cut the matrix factor and solve time by about four and a run by
   about 40%, so the three benches use it.

CI over its 30 minute aim with the sequencer on vdd
   With the gate-level sequencer in the wake, deepwake and supply benches,
   .ci/run took 2061 s on 8 cores (commit 8f49203), against 1782 s before
   and the 30 minute aim. Each of those runs took 6 to 11 minutes a corner
   under full load, and deepwake, whose row is the project's own, started
   last. Three attempts:

   1. KLU took about a quarter off the function transient (472 s at tt in
      that CI run against 644 s in the one before, the same figure), and
      the P1dB bench uses it too. Not enough on its own.
   2. Folding deepwake into the supply bench, the cut first planned, was
      costed and not built. Runs on one thread at tt, four side by side on
      8 cores, with ngspice's rusage, showed where the time goes: the
      supply deck stopped at 1245 ns took 182 s with the gate-level
      sequencer and 34 s with its outputs from sources; the kit cells' subcircuit and parameter
      expansion alone took 32 s against 5 s. The tone would have added
      about 150 ns under the sequencer to the supply run, an estimated
      240 s a corner under full load, on the run that already ended last.
   3. Built (commit fdcd027): deepwake drives bias_en, precharge, rf_en
      and ready from sources on the edges of the shipped counts, and the
      supply bench's post fails its gate-level run unless the start gives
      those counts; the wake bench starts the gate-level sequencer in
      keep-alive from .ic lines on its flip-flops (goldphase/seqstate.py),
      so only the supply bench runs the start wait; and the two
      configurations run side by side. .ci/run took 1586 s: spec 1314 s
      (1710 s before), wake 183 to 228 s a corner (431 to 632 s), deepwake
      89 to 101 s (395 to 644 s). The margins moved by at most 0.1 ns
      (deep sleep 33.05 against 33.10 ns at ss_cold). A second run, on
      commit 3b7c346, took 1655 s with the same figures, so the time
      varies by about 70 s from run to run.

   vga_pair beside goldphase slowed the first sparams runs from about 40 s
   to 80 s a corner, so running it side by side saved little. signoff
   already runs each ngspice on one thread (OMP_NUM_THREADS=1 in a run's
   environment). Still costly and not fixed: at ff_cold every operating
   point of the chain falls back to dynamic gmin stepping (270 iterations
   against about 29 at tt), which makes the sparams runs there about three
   times as long (231 s against 75 to 83 s in this CI run, with its 128
   operating points); nodesets on the bias core, or on the 114 node
   voltages that the operating point printed, and rshunt did not avoid
   it.

Wake from a settled keep-alive
   The wake bench's flip-flops start from .ic lines on each slave latch
   node and its complement, with rst_n high and the clock low, so every
   master latch and the clock gate follow their inputs at the operating
   point, and the chain takes its keep-alive operating point. The post
   refuses a run in which bias_en is ever low. At tt the wake read
   42.55 ns, as ten cycles after the start wait did. A hand run of the
   same deck with the extraction of the CI run of 8f49203, which holds the
   same capacitors listed in another order (Magic's order changes from one
   extraction to the next), read 41.73 ns, so the figure carries about
   1 ns of numerical spread.

Kit and tools
-------------

A deck includes the gate-level sequencer by path
   signoff reads every file that a deck includes from the project, drops
   the sky130_fd_sc_hd subcircuits defined there and puts in the kit's own
   netlist of each cell that the deck reaches. A scratch bench with the
   sequencer alone showed the ``sequencer`` subcircuit inlined in the run's
   deck and 25 kit cells in its cells.spice, so the benches include
   build/sequencer/sequencer.spice by its path from benches/.

A cell named inductor
   signoff takes a cell called ``inductor`` for a kit device (the pattern
   that names the IHP kit's inductors). It scaled a literal ``l=2.297n`` on
   such an instance by 1e6 and did not bring the cell in under a parent,
   so every chain bench failed with an unknown subcircuit. The cell is
   named ``lumped_inductor``, which signoff treats as one of the project's
   own cells.

MIM capacitors ignore mult
   The kit's cap_mim_m3_1 model leaves ``mult`` out of its capacitance, so
   two 20 um plates with mult=2 gave the capacitance of one. Every MIM here
   is one plate of the size needed, and the supply decoupling is four
   separate plates.

Timestep too small in the wake bench
   With ``.tran 4p stop 0 8p``, ngspice stopped with a timestep of 1e-23 s
   at a source breakpoint (the falling edges of an unloaded clock source,
   and at the stop time), while the same circuit ran to the end with other
   step settings. The wake bench uses a 5 ps maximum step, and the clock
   source was left out of the wake and supply benches until the sequencer
   is there to load it.

Terminations named as plain resistors
   The first top level named its res_generic_po terminations ``rsplit_iso``
   and the like. ngspice reads an instance that starts with r as a plain
   resistor, so the kit subcircuit's parameters were refused and the chain
   did not load. The terminations are ``xterm_*`` instances.

State vectors lost in the sparams loop
   The sparams deck first computed the state's pin levels in the plot of the
   previous analysis, and each new AC run made a new plot current, so the
   vectors vanished and the pins were never set. The loop now works out the
   pin levels in the const plot before each run.

Four-element tile
-----------------

goldphase4 carries four elements (spice/element.sp, the chain without its bias) on one
bias4 core. Every figure here comes from the tile_sparams bench (or a copy of it that
runs states 0 and 12 only) with signoff sim, the four drawn RF blocks run from their
extractions and bias4, the hybrids and passives as schematic, each supply and return pin
through two bond wires of 1 nH and 50 mohm in parallel.

Element split and the mismatch draws
   The element's 80 pF of decoupling stays in spice/goldphase.sp, after the bias
   instance, and each tile element's plates sit beside it in spice/goldphase4.sp. The
   kit draws mismatch in netlist order, and the MIM plates draw too, so plates inside
   the element would have come before the bias devices and given the bias devices other
   draws than before the split. With the plates in the parent every device keeps its
   draw, and sparams and dcplan at tt gave the figures of the CI run of 536056a to the
   printed digit (0.9494 deg, 0.5378 dB, -23.34 and -36.37 dB, 5.62131e-170 mV).

Isolation through the package and the supply grid
   The plan gave the tile one vdd pin, a grid of met4 and met5 between neighbouring
   elements (0.1 ohm and 0.3 nH a step) and a vss pin for each element's return. Through
   the package that held isolation to 22.2 dB at tt, against 30 dB, and raised element
   0's phase error to 4.38 deg. Two-state runs with one set of bond wires made ideal
   showed the path: with ideal vdd wires the worst ratio at 2.45 GHz rose from 25.0 to
   29.7 dB, with ideal vss wires to 36.5 dB. The wires' 7.7 ohm at 2.45 GHz carries
   each element's RF return, and the grid hands part of it to the next element's supply.
   The attempts, each over the 32 states (the figures are phase_rms_deg,
   isolation_min_db, s11_max_db and s22_max_db):

   .. list-table::
      :header-rows: 1

      * - attempt
        - tt
        - ss_cold
      * - 0: the plan
        - 4.378, 22.22, -17.39, -17.38
        - not run
      * - 1: a vdd pin pair for each element, grid kept
        - 2.114, 28.86, -20.64, -20.94
        - 3.368, 29.44, -16.19, -18.64
      * - 1 with the driver's return on a pin pair of its own
        - 3.556, 24.35, -18.94, -16.45
        - not run
      * - 1 with 2 ohm grid steps
        - 2.150, 29.01, -20.80, -20.82
        - not run
      * - 2: 10 ohm links between the domains
        - 3.006, 30.34, -19.45, -19.19
        - 3.914, 31.27, -15.70, -18.29
      * - 3: no grid, each element its own supply domain
        - 4.376, 42.10, -17.49, -17.51
        - 4.526, 40.64, -14.96, -16.78
      * - 4: as 3, with two vdd and two vss pins for each element
        - 1.733, 49.86, -21.34, -22.14
        - 3.053, 48.10, -16.47, -18.23

   In a two-state run of attempt 1 with the grid opened, the worst ratio at 2.45 GHz
   was 45.8 dB, so the grid was the last coupling path. The driver's return on its own
   pins made things worse, because the driver's supply current still returned through
   the element's decoupling and its first pin pair. Resistive links cut the coupling but
   also the shared decoupling and return paths, which kept element 0's phase error low.
   Attempt 3 met isolation with 10 dB to spare, but element 0's phase error, 4.37 deg at
   tt, reached 5.86 deg at ff_hot (with KLU), over the 5 deg limit, with S11 at -13.8 dB
   at ss_hot. The phase error of an element in the tile is set by its own supply and
   return through 0.5 nH each while its ports are referenced to the board, which the
   single element's benches, on an ideal ground, do not see (0.95 deg at tt and 2.25 deg
   at ss_cold there). Attempt 4 halves that inductance with a second pin pair for each
   element's supply and return, and is taken: with KLU it gave 1.986 deg and 50.70 dB
   at ff_hot and 2.462 deg and 50.08 dB at ss_hot. The runs of attempts 0 to 2, and of attempt 3 in the table, used the default solver;
   attempt 4 and the other corners of attempt 3 used KLU. The bench now
   uses KLU, which solves a state in about 60% of the time, and at tt read 4.3685 deg
   against 4.3758 deg with the default solver, the other figures within 0.0001 dB.

bias4 start-up with twelve mirrors
   With the start-up injector of the one-element core, bias4 started in 0.73 us at
   ss_cold, 0.63 us at ss_hot, 0.52 us at tt and 0.43 us at ff_hot in the tile_bias
   bench (schematic; ff_cold not run), against the 1 us that START_CYCLES allows. Start 2
   (bias_en after deep sleep) was the worst at each corner. Twelve mirror gates sit on
   vp, and the injected current alone pulls vp down until the core takes over. The
   injector was widened from w = 1, l = 2 to w = 2, l = 1, four times its W/L, which gives
   0.48 us at ss_cold and 0.30 to 0.44 us elsewhere. The running point does not change,
   because sense turns the injector fully off.

idac compensation follows each element's rf_en
   Each element's VGA tails give their channel charge back onto its own idac line when
   that element wakes, and an element can wake alone while the others run. Each idac
   line's MOS capacitor is therefore driven from its own element's rf_en, and bias4 has
   rf_en0 to rf_en3. In a scratch run at tt (schematic, idac voltage only, no RF), idac0
   stepped +62 mV and was back within 1 mV in 35 ns with its own compensation, +100 mV
   and 46.5 ns with a shared rf_en already high, and an idle element's idac dipped 71 mV
   when a shared rf_en rose.

Concatenated assigns in the controller's netlist
   Yosys wrote one assign that joined the state register's bits onto the element pins,
   because the register's bus aliased the pin bits, and goldphase.gates refuses a
   concatenated assign. The state register now writes the pins directly.

Clock-tree root ahead of the clock gates
   The controller's flow first stopped in clock-tree synthesis (ODB-0370): with two
   clock gates on clk, the tool built a tree on clk and tried to put a buffer ahead of a
   do-not-touch gate. flow/controller.mk gives it the two gated clocks as roots instead
   (CTS_ARGS with -clk_nets), so clk still drives both gates directly in the routed
   netlist.

Enable-wake counters on the beam register's clock
   The counters of an enable-wake run on the beam register's gated clock, whose gate
   stays open while they count (its enable is sen, load or a count still running), so no
   third clock gate or ungated flip-flop is needed. The beam register's reset release
   has no synchroniser, so sen and load must be low when rst_n rises.

Operating point with the controller on the tile's pins
   The tile transient first ran the gate-level controller (4476 transistors) on the
   tile's pins, started from .ic lines on its 113 flip-flops as the element's wake bench
   starts the sequencer. Its operating point at tt was still in gmin stepping after 27
   CPU minutes; with itl1 = 1000 Newton had not converged after 7 minutes, and with gmin
   stepping off source stepping had not either. tile_supply's at ff_hot was still in gmin
   stepping after 14 minutes. The controller alone, with the same .ic lines, converges in
   about 70 s, and the tile alone in about 1 s with KLU. tile_transient now drives the
   tile's control and state pins from sources on the edges of rtl/controller.sv, and
   tile_supply runs the gate-level controller on a supply source of its own beside the
   tile, whose pins sit at the levels that the controller holds in deep sleep. Both are
   listed in signoff/pending against the plan.

Pulling read from the time step
   In the first run of the tile transient at tt (the controller as sources, the tile of
   attempt 4), elements 0 to 2 moved by up to 3.66 deg and 0.168 dB while element 3 woke
   from its enable bit, against 0.5 deg and 0.1 dB. The three running elements moved
   alike, within 0.03 deg of each other: about -0.9 deg when element 3 stopped at load C,
   +1.6 deg for one window at load D, and -0.15 deg after it (one-period windows every
   10 ns, read from that run outside its post). A pull through bias4 reaches each element
   through its own bias lines, 1.5 mm long to element 0 and 0.5 mm to elements 1 and 2,
   and is not expected to match that closely; a change of the time step moves every
   output's phase alike, as the element's wake bench found (0.8 deg with each change of
   step at a truncation tolerance of 7). That run's steps averaged 23.8 ps before load C
   and 24.95 ps after it, and at a step near 24 ps the trapezoidal rule answers the
   2.45 GHz tone as the circuit answers a frequency about 1% higher, so a 5% change of
   step moves an output's phase by about a degree. With the step held to at most 16 ps
   (the same deck, run once at tt outside CI, 28 CPU minutes against 16), the pulling
   figures fell to 0.145 dB and 1.02 deg, the times unchanged to the printed digit and
   the supply excursions within 0.04 mV. The pulling rows therefore read the integration
   at least in part, and stay open until the bench holds its step through element 3's
   wake and what is left is traced. The other figures of that run: wake 24.39 ns, beam
   switching 5.20 ns, element 3 settled 6.63 ns after its load with ready 53.8 ns later,
   die supplies within 48.97 mV on waking and 62.65 mV on returning to keep-alive.

Schedule written after the run
   The first tile transient at tt wrote its schedule.txt after the run, where vdd named
   the saved node v(vdd) rather than the supply parameter, so the line came out empty
   and the post refused the run. The post was then run on that run's files with the line
   "vdd 1.8" added; those are the figures above and in doc/tile_transient.png. The deck
   now writes its schedule before the run.

Element 3 below the gain floor at ss_cold
   In the first five-corner run of make tile-transient, word B gave element 3 state 11,
   and the two one-bit shifts turned that into weights of 2 and 3 in word D. Element 3
   then settled at -14.4 dB at ss_cold, under the post's -12 dB floor for a working
   element, and the post refused the run. Word B now gives element 3 state 12, which
   the shifts turn into quadrant 2 with weights of 14 and 15.

Stop time given as a plain parameter
   The first tile_supply run stopped at once with "TSTOP is invalid": its control block
   read stop with $&, which sees only .csparam values, and stop was a plain .param. The
   deck now sets .csparam stop as the element's supply bench does.

Run time of the tile
   Four CI runs were made with the tile in, each in a fresh clone with ../shared beside
   it and an empty HOME, timed with /usr/bin/time. The run of 578f849 took 1927 s and 9,853
   CPU seconds and failed one planted fault, whose patch still named the chain's old
   file (the swapped throws, now aimed at spice/element.sp); its tile sign-off passed but
   took 1891 s on two cores. The run of 6ffa9a3, with the tile's sign-off on four cores,
   took 1392 s and 9,508 CPU seconds (9,316 user and 191 system) and passed every
   configuration, within 30 minutes and 11,000 CPU seconds. The run of 4e4facf, which
   changed only the tile transient's deck (outside CI), the report script and the
   documents, passed every configuration in 1569 s and 10,645 CPU seconds (10,422 user
   and 222 system), 12% more CPU time for the same benches, which leaves 3% of the
   budget on a slower day. The run of 01bee31, whose changes since 4e4facf touch no deck
   that CI runs, passed every configuration in 698 s and 4,822 CPU seconds (4,688 user
   and 134 system), about half the time of the run of 6ffa9a3 for the same benches,
   which is read as the speed of the machine it ran on. The tile's benches in that
   run of 6ffa9a3, in seconds from the first to the last file of each run (one ngspice thread each,
   side by side with others, so each is an upper bound on its CPU time):

   .. list-table::
      :header-rows: 1

      * - bench
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - tile_sparams
        - 309
        - 827
        - 310
        - 1091
        - 267
      * - tile_bias
        - 211
        - 229
        - 200
        - 187
        - 200
      * - tile_bias_loop
        - 31
        - 31
        - 41
        - 53
        - 21
      * - tile_power
        - 9
        - 26
        - 7
        - 49
        - 11
      * - tile_supply
        -
        -
        -
        -
        - 274
      * - controller_logic
        - 9
        -
        -
        -
        -
      * - controller_flow
        - 181
        -
        -
        -
        -

   Every operating point of tile_sparams at ss_cold and ff_cold needs gmin stepping
   with KLU, which sets those two corners. The tile transient took 943 CPU seconds at tt
   on a quieter machine, so three corners would add about 2,800 s and more with the
   contention of CI, past 11,000; it runs outside CI (make tile-transient).

Run time
--------

``.ci/run`` in a clean clone of commit a03462b took 849 s on this 8-core
machine, of which the whole ``signoff run signoff/goldphase.toml`` took
822 s (the spec check 745 s, the planted fault 76 s). The function bench is
the longest single run, about 4.5 minutes a corner on one thread. A second
``.ci/run`` in a clean clone of commit 6471204 took 955 s (signoff 927 s)
and gave the same figures to the last printed digit.

CI at its 30 minute aim
   ``.ci/run`` in a clean clone of commit 6d02cb0 took 1860 s on this
   8-core machine. ``signoff run signoff/goldphase.toml`` took 1714 s (the
   spec check 1527 s, the planted fault 186 s) and
   ``signoff run signoff/vga_pair.toml`` took 93 s (DRC 27 s, LVS 20 s,
   extraction 18 s, the dac bench 60 s, the layout fault 32 s). With the
   extracted VGA pair the wake bench takes 12 to 14 minutes a corner on one
   thread and the function bench 10 to 11, about 152 CPU minutes in all.
   signoff starts the runs in the order of the benches in the
   configuration, so the last two wake runs waited for the function runs
   and ended the spec check at 1527 s. The wake and function benches now
   come first, which leaves only two long runs for a second round. A second
   ``.ci/run`` in a clean clone of commit a3b9707, with that order, took
   1782 s (the goldphase sign-off 1652 s with the spec check at 1462 s, the
   vga_pair sign-off 86 s), just inside the 30 minute aim with little to
   spare. Its figures equal the first run's to the last printed digit, but
   for the bias_recovery and dcplan figures at the solver's floor (around
   1e-10), which moved in their second or third digit.

CI at 20 minutes and 7,000 CPU seconds
   The signed-off chain's CI took 1629 to 1722 s on 8 cores and 9,901 CPU
   seconds, which a two-core machine could not finish with the drawn blocks
   and the four-element tile added. Four changes brought it down while
   every row, corner, mismatch sample and fault stayed in:

   1. The wake tail was removed at its cause (see Blocks), so the wake and
      deepwake benches stop 90 and 80 ns after the change instead of 110
      ns, with the drift check in place of the longer run.
   2. The supply bench measures deep sleep from the operating point first
      and stops after 95 clock periods instead of 128.
   3. The function bench holds only the quadrant changes long (255 ns in
      all against 266 ns).
   4. The swapped-throws fault reruns the model row instead of the sparams
      row, and the swapped-capacitors fault the hybrids row instead of the
      model row. The faults check took 153 s against 209 to 223 s.

   Not changed: at ff_cold every operating point still falls back to
   gmin stepping. Scratch decks showed that two chained inverters of the
   kit (the SPDT's select inverters alone) are enough to cause it there,
   while one inverter converges directly; a larger itl1 did not help.

   .ci/run in a clean clone of commit 516def0 with an empty HOME took
   1193 s on 8 cores and 6,706 CPU seconds (6,574 user and 132 system,
   /usr/bin/time), with goldphase SIGNOFF PASS (31 of 31 rows, 3 of 3
   faults) and the five block configurations SIGNOFF PASS. The time of
   each run, in seconds, from the first to the last file that it wrote in
   that CI run (each run is one ngspice on one thread, run side by side
   with others on the eight cores, so each figure is an upper bound on its
   CPU time):

   .. list-table::
      :header-rows: 1

      * - bench
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - function
        - 358
        - 355
        - 356
        - 349
        - 347
      * - supply
        - 272
        - 265
        - 239
        - 490
        - 274
      * - wake
        - 177
        - 186
        - 164
        - 156
        - 153
      * - deepwake
        - 66
        - 62
        - 65
        - 66
        - 62
      * - sparams
        - 46
        - 45
        - 44
        - 140
        - 45
      * - model
        - 30
        - 24
        - 26
        - 68
        - 30
      * - bias
        - 27
        - 29
        - 27
        - 27
        - 25
      * - dcplan
        - 20
        - 21
        - 22
        - 26
        - 24
      * - keepalive
        - 7
        - 6
        - 6
        - 18
        - 6
      * - bias_loop
        - 4
        - 4
        - 4
        - 8
        - 4
      * - hybrids
        - 1
        - 1
        - 1
        - 1
        - 1

   A second .ci/run, in a fresh clone of commit 949d8cc with ../shared
   linked beside it and an empty HOME (the same benches, with only the
   steady-window check of goldphase/tone.py written once and signoff/pending
   holding the unbuilt four-element block), took 1331 s of wall time and
   8,131 CPU seconds (7,961 user and 170 system, /usr/bin/time), again with
   every configuration SIGNOFF PASS and the same figures to the printed
   digit, apart from bias_recovery and dcplan at the solver's floor (near
   1e-10). Every bench ran
   20 to 40% longer than in the first run (function 431 to 445 s a corner,
   supply 296 to 493 s, the mismatch samples 983 s), with nothing else
   running on the machine, so the time of the same CI varies by that much
   here, and the 20 minutes and 7,000 CPU seconds were met in the first
   run and missed in the second.

   The twenty sparams mismatch samples took 723 s together, p1db 116 s at
   tt and the flow 103 s once. The drawn blocks' own benches take under
   1 s a corner (spdt, stage and bias_core), and each of their whole
   sign-offs 10 to 13 s of wall time; vga_pair's took 83 s. Runs of single
   benches with /usr/bin/time while working gave CPU times within about
   25% of these: function 272 s at tt, supply 259 s at tt and 316 s at
   ff_hot, wake 148 s at tt and 162 s at ss_cold, deepwake 59 s at ss_cold.

CI time, second pass
   Six CI runs were made in clean clones while the CI time was worked
   down, each with ../shared linked beside it, an empty HOME and
   /usr/bin/time, and each ended with every configuration SIGNOFF PASS:

   .. list-table::
      :header-rows: 1

      * - commit
        - what changed
        - wall
        - CPU (user + system)
      * - 890e238
        - items 1 to 3 below (with KLU in item 1 and a 12 ps step in
          item 3), eight simulations at once as before
        - 1284 s
        - 7,558 s
      * - 664e60e
        - the chain's sign-off on 5 cores and the drawn blocks' one after
          another on one (see below)
        - 1577 s
        - 6,915 s
      * - e561916
        - back to every core for the chain's, items 4 and 5
        - 1162 s
        - 7,029 s
      * - 66343a0
        - item 6, and a 16 ps step in the function bench
        - 1134 s
        - 6,854 s
      * - 5c6c831
        - item 3 as it stands, item 1 without KLU
        - 1245 s
        - 7,655 s
      * - 536056a
        - the post's check of the function bench's step (item 3), and a
          review of the change
        - 1276 s
        - 7,494 s

   The machine's speed moved under these runs: the benches that no change
   touched (supply, wake, deepwake, model, bias, p1db) ran 1.2 to 1.9 times
   as long in the runs of e561916 and 66343a0 as in the run of 516def0, so
   one run's time says little about the next at the 20% level.

   The changes, each run at one corner or two before it was taken:

   1. sparams and keepalive solve both ports with ngspice's sp analysis:
      one operating point and one factorisation a frequency for both
      ports, where an ac run for each port took one of each. The S
      matrix equals the two ac runs' (checked at tt: S11, S21, S12 and S22
      to the printed digit). With KLU the sweeps ran faster still, but at
      ss_cold 16 of the 64 operating points then needed gmin stepping and
      gain_rms_db read 0.5068 against 0.5080 dB, so the sweeps keep the
      default solver, whose operating points are those of before: at tt
      and ss_cold the figures equal the CI run of 516def0 to the printed
      digit, and a run's ngspice time at tt fell by about half.
   2. dcplan takes its levels from the operating point instead of a 100 ns
      transient, since every source is DC: 5.6e-170 mV and 1.3e-168 uA at
      tt, where the transient read the solver's floor (8.9e-11 mV and
      2.2e-9 uA).
   3. The function bench's tone is set where trapezoidal integration at
      its 16 ps step answers as the circuit does at 2.45 GHz (2.4377 GHz:
      at a fixed step h, the integration answers a tone at f as the
      circuit answers tan(pi f h)/(pi h)), and the post demodulates at the
      tone's own frequency. Before, with a 2.45 GHz tone, every step size
      read the circuit above 2.45 GHz: phase_rms_deg was 0.9937, 0.9906
      and 0.9858 deg at tt and 2.321, 2.397 and 2.505 deg at ss_cold with
      8, 12 and 16 ps steps. The h^2 extrapolation of those runs to a zero
      step gives 0.996 to 0.997 deg at tt and 2.257 to 2.261 deg at
      ss_cold, so the 8 ps bench read ss_cold 0.06 deg high; the corrected
      16 ps run reads 0.9982 and 2.2643 deg, in half the steps of 8 ps.
      The correction holds only at that step, so the post now refuses a
      run in which any step inside a state's window is not 16 ps; in the
      run of 5c6c831 every step inside every window was 16 ps at all five
      corners (read from its function.dat files outside CI).
      The 12 and 16 ps steps were first judged from tt alone, where the
      phase error hardly depends on frequency; the CI runs of 890e238 to
      66343a0 ran them uncorrected, and the run of 66343a0 showed the move
      at ss_cold.
   4. The build runs its independent targets side by side (``make -j 6
      --output-sync=target gmid layout extract model sequencer``), and
      make gmid sweeps its three devices side by side: about 15 s for the
      build in a fresh clone outside CI against 72 s in the run of
      890e238, with the same tables and extractions (the extractions'
      capacitor lines in another order, as between any two runs).
   5. The drawn blocks' sign-offs run with ``-j 2`` each beside the
      chain's, which runs on every core, so that they crowd its first
      runs less.
   6. The sparams mismatch samples leave out the wide sweep (0.05 to
      10 GHz). The rows that take samples judge the phase and gain errors
      at 2.45 GHz from the band sweep; the stability figure comes from the
      wide sweeps, and no row judges it in mismatch, so it is now taken at
      the corners only. The bench writes sweeps.txt, and the post refuses
      a run whose note is missing, garbled, or claims wide sweeps that are
      not there. Two samples at tt read the same figures as in the run of
      e561916 (0.4966 and 0.5685 deg, 0.5430 and 0.5477 dB) in about half
      the time of a corner run.

   Fewer simulations side by side were tried and not kept. The same 24 ns
   function deck (states 0 and 1 at tt) spent 21.9 s in its analysis alone
   on the machine, 30.9 s each with four copies side by side, 33.1 s with
   five, 44.3 s with six and 71 to 75 s with eight (ngspice's own analysis
   time, outside CI; eight were run twice, the others once). In the CI run
   of 664e60e the chain's sign-off ran with ``-j 5`` and the drawn blocks'
   one after another with ``-j 1``. The five function runs, side by side,
   took 378 to 393 s each, longer than the 341 to 357 s of the eight-wide
   run of 890e238; the later benches ran 18 to 35% faster; the faults
   check took 241 s, since signoff gives each of the three faults 5 // 3 =
   1 core. Fewer at once spent 8% less CPU time and took 23% longer.

   Also tried and not taken:

   - Device bypass (``.options bypass=1``) saved about 10% of a wake run
     at tt with the same figures, but moved deepwake's ready margin from
     53.865 to 53.661 ns and the supply bench's deep-sleep current from
     0.358 to 0.339 uA at tt.
   - Starting the wake bench's tone 10 ns ahead of the mode change instead
     of 20 ns moved wake_ns from 26.224 to 26.122 ns at tt, so the tone's
     start still bears on the output there; its path was not traced. The
     deepwake bench's tone keeps its 40 ns lead, not tried shorter.
   - A 12 ps step in the p1db bench moved out_p1db_dbm from -4.5452 to
     -4.5603 dBm at tt; the bench keeps 8 ps.
   - KLU in the model bench's decks moved its fit: phase_rms_delta_deg
     0.0422 to 0.0374 deg and state_phase_delta_max_deg 0.1066 to 0.1031
     deg at tt, from operating points that differ only within the
     solver's tolerance. The model's fit is that sensitive; its decks keep
     the default solver.
   - Earlier averaging windows in the supply bench. Period by period at
     tt, the active current still fell by about 0.01% a period at edge 80
     (46.688 mA in period 77, 46.633 mA over 80 to 84) and the keep-alive
     current (0.8240 mA in period 86, 0.80446 mA over 91 to 95, still
     falling 0.01 to 0.03% a period), so earlier windows would change the
     printed figures. Gear integration moved the deep-sleep current by 12%
     in a 285 ns run, truncation tolerances of 3 and 4 by about 2%, and a
     0.1 ns clock edge by 5%, so the supply bench stays as it was.
   - Dropping small extracted capacitances: the matrix solve is 2.5% of a
     function run and the factorisation 12%; the device models take two
     thirds (37 of 55 s in a 24 ns run), so there is little to gain.

   What sets the time, found on the way:

   - Reading a deck. The kit puts each MOSFET's binned model cards inside
     its subcircuit, so every device instance brings its own copies, and
     ngspice's subcircuit expansion grows with the square of the number of
     kit devices: 9.3 s for 500 nfet_01v8 instances, 31 s for 1,000 and
     111 s for 2,000. The chain alone expands in 5.9 s, the sequencer alone
     in 13.7 s and the two together in 36 s, so each wake and supply run
     spends about 48 s before its first step and each chain-only run about
     8.5 s.
   - The sequencer in the supply bench. Alone, in the first 285 ns of the
     supply deck at tt, it took 15.5 s of the 27 s that the whole deck took
     there.
   - ff_cold. Some of the kit's bins take about twice the Newton
     iterations at ff and -40 C: a chain of three resistor-loaded
     nfet_01v8 inverters took 9,879 iterations at -40 C against 3,251 at
     27 C with w = 0.84 um and l = 0.15 um, and 8,000 to 9,100 at w = 1
     and 2 um, while w = 0.42 to 0.65 um, or l = 0.18 um, took 2,500 to
     3,400, about what the 27 C runs take. special_nfet_01v8 at w = 0.36
     um, which every flip-flop of the kit's library holds (dfrtp, dfrbp,
     dfxtp, dfstp and dfbbp were read), took 4,804 against 2,502. ngspice
     warns of a negative eta0 in several of these bins. The same devices
     make every direct operating point fail at ff_cold: one nfet_01v8
     (w = 0.84, l = 0.15 um) with its gate at 1.98 V and 1 Mohm to the
     supply needs gmin stepping from ngspice's start, and converges in 9
     iterations from a drain node set to 0.1 V. The chain's logic and its
     RF switches sit in such bins, so ff_cold stays the slowest corner:
     supply 527 s there against 326 to 387 s elsewhere in the run of
     890e238. A larger itl4 changed nothing, gmin, rshunt, abstol and vntol
     did not help, and .nodeset helps only at the settled value of each
     node, which the sweeps change from state to state.

   The time of each run in the CI run of 536056a, in seconds, from the
   first to the last file that it wrote (one ngspice on one thread each,
   side by side with others on the eight cores, so each is an upper bound
   on its CPU time); the twenty sparams mismatch samples took 381 s
   together:

   .. list-table::
      :header-rows: 1

      * - bench
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - supply
        - 405
        - 409
        - 376
        - 638
        - 432
      * - function
        - 272
        - 285
        - 276
        - 288
        - 277
      * - wake
        - 204
        - 223
        - 200
        - 248
        - 234
      * - deepwake
        - 81
        - 81
        - 79
        - 87
        - 85
      * - model
        - 56
        - 43
        - 41
        - 117
        - 47
      * - sparams
        - 40
        - 40
        - 39
        - 143
        - 38
      * - bias
        - 55
        - 55
        - 55
        - 55
        - 50
      * - p1db
        - 241
        - 
        - 
        - 
        - 
      * - flow
        - 125
        - 
        - 
        - 
        - 
      * - keepalive
        - 6
        - 7
        - 5
        - 14
        - 6
      * - bias_loop
        - 5
        - 3
        - 3
        - 8
        - 3
      * - dcplan
        - 2
        - 2
        - 2
        - 3
        - 2
      * - logic
        - 6
        - 
        - 
        - 
        - 
      * - hybrids
        - 1
        - 1
        - 1
        - 1
        - 1

   The run of 536056a, the last, took 1276 s and 7,494 CPU seconds (7,350
   user and 144 system; .ci/run in a fresh clone of main with ../shared
   beside it and an empty HOME, timed with /usr/bin/time), over both aims,
   with every configuration SIGNOFF PASS and the figures of the run of
   5c6c831 to the printed digit, apart from bias_recovery at the solver's
   floor. While it ran, one spdt sign-off (about 20 s on one core) ran
   beside it. The untouched benches took 1.46 times their CPU time in the
   run of 516def0 (supply 1.47, wake 1.33, deepwake 1.29, model 1.70, bias
   1.99, p1db 2.07, flow 1.21); scaled by that ratio it would take about
   870 s and 5,100 CPU seconds, against 1193 s and 6,706 in the run of
   516def0. The spec check ended at 998 s with supply at ff_cold, which
   started at 360 s and ran 638 s, and the faults check took 203 s.

   The run of 5c6c831 took 1245 s and 7,655 CPU seconds (7,503 user and
   152 system), over both aims, on a machine that ran the untouched
   benches 1.35 to 2.1 times as long as in the run of 516def0 (1.47 times
   over their CPU time together). Scaled by that ratio it would take about
   850 s and 5,200 CPU seconds, against 1193 s and 6,706 in the run of
   516def0; the function bench's five runs would take about 1,090 s
   against 1,765. The CI time is not met reliably on this machine: of the
   five runs in this pass with the chain on every core, one (66343a0, with
   the uncorrected 16 ps step) met both aims, one (e561916) met the wall
   time and missed the CPU time by 29 s, and three missed both.

