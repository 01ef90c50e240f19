goldphase supply current in each mode

.include ../spice/goldphase.sp

* active from the start, keep-alive at 200 ns, deep sleep at 400 ns
.param to_keepalive=200.3n to_sleep=400.3n stop=1000n

vsupply vdd 0 {vdd}
vbias_en bias_en 0 pwl(0 {vdd} {to_sleep} {vdd} {to_sleep + 0.2n} 0)
vrf_en rf_en 0 pwl(0 {vdd} {to_keepalive} {vdd} {to_keepalive + 0.2n} 0)
vprecharge precharge 0 0

* state 4 (wa = wb = 11, quadrant 0)
.include state4_pins.inc

* no tone: the stages are class A, so the RF level does not move the supply current
rsource rf_in 0 50
rload rf_out 0 50

xdut rf_in rf_out quad1 quad0 wa3 wa2 wa1 wa0 wb3 wb2 wb1 wb0 bias_en rf_en precharge vdd 0 goldphase

.save i(vsupply)
.tran 0.1n {stop} 0 1n

* whole clock periods, each after its mode has settled
.meas tran supply_active avg i(vsupply) from=100n to=200n
.meas tran supply_keepalive avg i(vsupply) from=300n to=400n
.meas tran supply_sleep avg i(vsupply) from=800n to=1000n
.meas tran active_mw param='-supply_active*vdd*1e3'
.meas tran keepalive_ma param='-supply_keepalive*1e3'
.meas tran sleep_ua param='-supply_sleep*1e6'
