goldphase bias core reference currents after deep sleep

* supply steady, bias_en rises 1 us before the end
.param wake=20n edge=0.2n
vsupply vdd 0 {vdd}
vbias_en bias_en_source 0 pwl(0 0 {wake} 0 {wake+edge} {vdd})
rbias_en bias_en_source bias_en 50
vrf_en rf_en 0 0
vprecharge precharge 0 0

* bias cell, outputs through ammeters
xbias bias_en rf_en precharge ibuf_out idac_out idrv_out vdd 0 bias
vsense_buf ibuf_out ibuf 0
vsense_dac idac_out idac 0
vsense_drv idrv_out idrv 0

* loads like each stage's reference device: buffer, VGA pair, driver
xload_buf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_dac idac idac 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xload_drv idrv idrv 0 0 sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18

.save i(vsense_buf) i(vsense_dac) i(vsense_drv)

* Use Gear integration, because trapezoidal ringing shows up in the ammeter currents.
.options method=gear

.control
tran 1n 1.02u 0 5n
echo "bias core bench: transient done"

* take the currents at the end
let last = length(time) - 1
let buf_ua = i(vsense_buf)[last] * 1e6
let dac_ua = i(vsense_dac)[last] * 1e6
let drv_ua = i(vsense_drv)[last] * 1e6
echo "bias core bench: ibuf $&buf_ua uA, idac $&dac_ua uA, idrv $&drv_ua uA"
let ref_min_ua = buf_ua
let ref_max_ua = buf_ua
foreach current dac_ua drv_ua
  let value = $current
  let ref_min_ua = ref_min_ua + (value - ref_min_ua) * (value lt ref_min_ua)
  let ref_max_ua = ref_max_ua + (value - ref_max_ua) * (value gt ref_max_ua)
end
echo "ref_min_ua = $&ref_min_ua"
echo "ref_max_ua = $&ref_max_ua"
.endc
.end
