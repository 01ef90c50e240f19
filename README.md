# goldphase

goldphase is a 5-bit vector-modulator phase shifter for one transmit element of a
2.4 GHz phased-array radio, on SKY130, for supplies of 1.62 to 1.98 V and -40 to 85 C.
It steps the phase of a 2.45 GHz carrier in 32 steps of 11.25 degrees. The amplitude
is weighted ahead of passive interpolation: two current-steering VGAs weight a
differential copy of the signal with rounded cos and sin codes, and lumped quadrature
hybrids interpolate between them inside one quadrant, so every active stage works
between 50 ohm ports and the quadrature is set by passives. The whole chain is built
at transistor level as ngspice netlists.

## Block diagram

```
          hybrid90_lp     spdt          buffer     hybrid180      vga_pair          2 x hybrid90_hp     spdt         driver
RF_IN --> [ I  / Q  ] --> [ I or Q ] -C-> [casc] -C-> [ + / - ] -C-> [ A: wa/15 (+,-) ] --> [ p: A+, B+ ] --> [ p or n ] -C-> [casc] -C-> RF_OUT
          iso on 50R      quad0                      sum on 50R      [ B: wb/15 (+,-) ]     [ n: A-, B- ]     quad1
                                                                                            spare on 50R

-C- is a 10 pF MIM DC block. Every passive RF node sits at 0 V.
bias (constant gm, start-up, keep-alive, deep sleep) feeds the buffer, the VGA pair and the driver.
```

| block | file | function |
|---|---|---|
| lumped_inductor | spice/lumped_inductor.sp | inductor with a Q of 15 at 2.45 GHz, outside the drawn core |
| hybrid90_lp | spice/hybrid90_lp.sp | low-pass lumped branch-line, splits I and Q |
| spdt | spice/spdt.sp | absorptive NMOS SPDT with its select inverter |
| buffer | spice/buffer.sp | cascode input buffer, 8 mA |
| hybrid180 | spice/hybrid180.sp | lumped rat-race, 4.6 nH and 0.92 pF, 270-degree arm as a high-pass pi |
| vga_pair | spice/vga_pair.sp | two differential current-steering VGAs with 4-bit DACs, 24 mA |
| hybrid90_hp | spice/hybrid90_hp.sp | high-pass lumped branch-line, the interpolators |
| driver | spice/driver.sp | cascode output driver, 12 mA |
| bias | spice/bias.sp | constant-gm reference with start-up and deep-sleep cut |
| goldphase | spice/goldphase.sp | the whole chain with its DC blocks, terminations and decoupling |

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

## Results at typical

These figures come from the transistor schematic (no layout is drawn yet), from the
`signoff run signoff/goldphase.toml` that `.ci/run` made in a clean clone of commit a03462b
on 2026-12-20, at tt (1.8 V, 27 C). The limits are the
specification's. Figures at every corner are in doc/results.md.

| row | figure | limit | tt |
|---|---|---|---|
| RMS phase error, 32 states at 2.45 GHz | sparams.phase_rms_deg | 5 deg max | 1.26 deg |
| RMS gain error about the mean | sparams.gain_rms_db | 1.5 dB max | 0.25 dB |
| S11, every state, 2.4 to 2.5 GHz | sparams.s11_max_db | -10 dB max | -14.1 dB |
| S22, every state, 2.4 to 2.5 GHz | sparams.s22_max_db | -10 dB max | -27.0 dB |
| mean gain | sparams.gain_mean_db | -12 dB min | +3.36 dB |
| least mu, 0.05 to 10 GHz | sparams.mu_min | 1 min | 1.007 |
| RMS phase error, worst of 10 mismatch samples | sparams.phase_rms_deg | 5 deg max | 2.16 deg |
| RMS gain error, worst of 10 mismatch samples | sparams.gain_rms_db | 1.5 dB max | 0.37 dB |
| RMS phase error in the time domain (function_typical, function) | function.phase_rms_deg | 5 deg max | 1.30 deg |
| wake from keep-alive, from the mode pin | wake.wake_ns | 100 ns max | 41.3 ns |
| active power | supply.active_mw | 115 mW max | 80.3 mW |
| keep-alive current (reported) | supply.keepalive_ma | none | 0.79 mA |
| deep-sleep current (row at ff_hot only) | supply.sleep_ua | 10 uA max | 1.10 uA at ff_hot, without the sequencer |
| bias start-up, worst of three starts | bias.startup_us | 5 us max | 0.18 us |
| bias-node error 1 us after deep sleep (stretch) | bias.deep_wake_error_pct | 1 % max | 6e-10 % |
| output P1dB, maximum-gain state (stretch) | p1db.out_p1db_dbm | -6 dBm min | -6.05 dBm, missed |
| model against transistors | model.phase_rms_delta_deg | 1.5 deg max | not built |
| sequencer bench, reset test, slack and routing | logic.*, flow.* | see the lock | not built |
| three hybrids alone, ideal chain (own row) | hybrids.phase_rms_differential_deg | 1.8 deg max | 0.91 deg (2.07 deg at ss_cold, missed) |
| DC on passive RF nodes (own row) | dcplan.rf_node_max_mv | 1 mV max | 4e-11 mV |
| DC in terminations (own row) | dcplan.termination_max_ua | 20 uA max | 1e-9 uA |
| settling ahead of ready (own row) | wake.ready_margin_ns | 0 ns min | 38.5 ns |

The run ended SIGNOFF OPEN: every transistor row of the specification is met at all
five corners, and what is open is listed in signoff/pending (the model, the sequencer
and its flow, the vga_pair layout, the datasheet, three planted faults, and the
hybrids' own row at ss_cold). One planted circuit fault (the I and Q throws of the
input SPDT swapped) makes the phase-error row fail in signoff's faults check.

## Set-up

On a fresh machine of the project's kind (ngspice, the sky130A PDK under $PDK_ROOT and
the `signoff` command are installed there):

```
make          # the whole chain at tt: sparams bench, prints the 32-state table of gain and phase
make check    # the tests of the measurement and sizing code
```

`make signoff` runs the whole sign-off, and `make bench BENCH=wake CORNER=ss_cold` runs
one bench at one corner. `make sizing` prints every block's device widths from its
gm/ID targets and the widths that the netlists carry.

The project needs the `signoff` command, which runs the benches at the corners and in
mismatch, holds each figure to the specification and prints a verdict as its last
line. Only SIGNOFF PASS is signed off. What is not met or not built yet is listed in
signoff/pending, which CI prints. The Python packages are in requirements.txt
(NumPy, scikit-rf, pytest).

## Benches

| bench | analysis | figures |
|---|---|---|
| sparams | AC, 32 states, each port driven in turn, 2.4 to 2.5 GHz and 0.05 to 10 GHz, reduced with scikit-rf | phase_rms_deg gain_rms_db s11_max_db s22_max_db gain_mean_db mu_min |
| function | transient through all 32 states, demodulated against the input tone | phase_rms_deg |
| wake | transient from keep-alive, the mode pin changed 0.5 ns after a clock edge, rf_en and precharge one clock period later | wake_ns ready_margin_ns |
| supply | transient through active, keep-alive and deep sleep, averaged over whole 20 ns periods | active_mw keepalive_ma sleep_ua |
| bias | transient: supply ramp, bias_en after deep sleep, bias_en again one clock after it fell mid-start, with the stage bias networks attached | startup_us deep_wake_error_pct |
| p1db | transient with a stepped input in the maximum-gain state | out_p1db_dbm |
| hybrids | AC of the three hybrids alone on kit terminations, composed into the ideal 32-state chain | phase_rms_differential_deg |
| dcplan | transient operating point of the passive RF nodes in active mode | rf_node_max_mv termination_max_ua |

The design review of the plan, with the test or run that covers each finding, is in
doc/design_review.rst. Design failures met on the way, with cause and fix, are in
doc/design_notes.rst.
