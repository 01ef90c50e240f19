goldphase wake from deep sleep to active through the sequencer

.include ../spice/goldphase.sp
.include ../build/sequencer/sequencer.spice

* clock and events
* The sequencer leaves reset in deep sleep with its clock gate closed. The mode pin asks for
* active just after edge 1. The gate opens, edges 2 and 3 release the reset, bias_en rises on
* edge 4, rf_en and precharge on edge 66 and ready on edge 69. The tone starts on edge 64.
.param period=20n first_edge=5n edge=150p clock_edge=0.3n
.param reset_off=2n
.param mode_change={first_edge + period + 0.65n}
.param tone_on={first_edge + 64*period}
.param stop={first_edge + 66*period + 110n} final_window=20n
.csparam vdd={vdd}
.csparam final_window={final_window}
.csparam tone_on={tone_on}

vsupply vdd 0 {vdd}

* 50 MHz clock from a kit clock buffer on its own supply
* A pulse source drives the buffer through the start wait and a sine takes over from edge
* 65, after the tone has started. Every corner of a pulse source is a breakpoint, where ngspice
* restarts its integration with a first-order step, and that kicked the output phase by 6 deg at
* every clock edge. The breakpoints are what keep the logic edges resolved at long steps, so the
* sine may only run while the tone holds the step short.
.param pulses=65
vclock_supply clock_vdd 0 {vdd}
vclock_pulse clock_pulse 0 pulse(0 {vdd} {first_edge - clock_edge/2} {clock_edge} {clock_edge} {period/2 - clock_edge} {period} {pulses})
vclock_sine clock_drive clock_pulse sin({vdd/2} {vdd/2} {1/period} {first_edge + (pulses - 0.25)*period} 0 -90)
xclock_driver clock_drive 0 0 clock_vdd clock_vdd clk sky130_fd_sc_hd__clkbuf_1
cclock_wire clk 0 5f

* reset and mode pins from 1 kohm, 150 ps edges
vreset reset_source 0 pwl(0 0 {reset_off} 0 {reset_off + edge} {vdd})
rreset reset_source rst_n 1k
vmode1 mode1_source 0 pwl(0 0 {mode_change} 0 {mode_change + edge} {vdd})
rmode1 mode1_source mode1 1k
vmode0 mode0_source 0 0
rmode0 mode0_source mode0 1k

xsequencer clk rst_n mode1 mode0 bias_en rf_en precharge ready vdd 0 sequencer
* ready goes to the beam controller: wire and one input
cready ready 0 10f

* state 4 (wa = wb = 11, quadrant 0)
.include state4_pins.inc

* -20 dBm tone from 50 ohm, started two clock periods ahead of rf_en, 50 ohm load
vsource source 0 sin(0 63.2m 2.45e9 {tone_on})
rsource source rf_in 50
rload rf_out 0 50

xdut rf_in rf_out quad1 quad0 wa3 wa2 wa1 wa0 wb3 wb2 wb1 wb0 bias_en rf_en precharge vdd 0 goldphase

.save v(rf_out) v(source) v(clk) v(bias_en) v(rf_en) v(ready)
* Use KLU, and a truncation tolerance of 2 so that the step follows the tone and the logic
* edges. With the default of 7 the step grew to 50 ps, the output phase moved by 0.8 deg with
* each change of step, and the gate-level start count slipped at 1 ns steps.
.options klu trtol=2
.tran 5p {stop} 0 2n

.control
set wr_singlescale
set wr_vecnames
run
wrdata deepwake.dat v(rf_out) v(source) v(clk) v(bias_en) v(rf_en) v(ready)
echo "vdd $&vdd" > schedule.txt
echo "final_window $&final_window" >> schedule.txt
echo "tone_on $&tone_on" >> schedule.txt
* the tone must run for at least 30 ns before rf_en
echo "tone_lead 30e-9" >> schedule.txt
* shipped START_CYCLES - PRECHARGE_CYCLES and START_CYCLES + SETTLE_CYCLES
echo "rf_edges 62" >> schedule.txt
echo "ready_edges 65" >> schedule.txt
.endc
