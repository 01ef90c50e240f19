goldphase wake from keep-alive to active

.include ../spice/goldphase.sp

* the mode pin changes 0.5 ns after a clock edge, so the next edge samples it 19.5 ns later,
* and rf_en and precharge follow that edge by 0.3 ns of clock-to-output delay
.param edge=40n period=20n
.param mode_change={edge + 0.5n}
.param rf_on={edge + period + 0.3n}
.param precharge_off={rf_on + 2*period}
* ready follows rf_en by the sequencer's default PRECHARGE_CYCLES + SETTLE_CYCLES = 3 cycles
.param ready={rf_on + 3*period}
.param stop=240n final_window=20n
.csparam mode_change={mode_change}
.csparam ready={ready}
.csparam final_window={final_window}

* mode pin, 0.2 ns edge, loaded by the sequencer's input estimate
* The clock itself is left out until the sequencer is on VDD: an unloaded pulse source
* here made ngspice stop with a timestep too small at its falling edges.
vmode mode1 0 pwl(0 0 {mode_change} 0 {mode_change + 0.2n} {vdd})
rmode mode1 0 100k

* keep-alive, then active one clock later, with two cycles of precharge
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vrf_en rf_en 0 pwl(0 0 {rf_on} 0 {rf_on + 0.2n} {vdd})
vprecharge precharge 0 pwl(0 0 {rf_on} 0 {rf_on + 0.2n} {vdd} {precharge_off} {vdd} {precharge_off + 0.2n} 0)

* state 4 (wa = wb = 11, quadrant 0)
.include state4_pins.inc

* -20 dBm tone from 50 ohm, 50 ohm load
vsource source 0 sin(0 63.2m 2.45e9)
rsource source rf_in 50
rload rf_out 0 50

xdut rf_in rf_out quad1 quad0 wa3 wa2 wa1 wa0 wb3 wb2 wb1 wb0 bias_en rf_en precharge vdd 0 goldphase

.save v(rf_out) v(source)
.tran 4p {stop} 0 5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata wake.dat v(rf_out) v(source)
echo "mode_change $&mode_change" > schedule.txt
echo "final_window $&final_window" >> schedule.txt
echo "ready $&ready" >> schedule.txt
.endc
