goldphase bias start-up and deep-sleep recovery

* event times
.param ramp_end=1u sleep1=3u wake2=4u precharge2=5.24u active2=5.28u sleep2=6.5u
.param wake3=7.5u abort3=7.55u restart3=7.57u
.param edge=0.2n

* supply and mode pins
vsupply vdd 0 pwl(0 0 {ramp_end} {vdd})
vbias_en bias_en 0 pwl(0 0 {ramp_end} {vdd} {sleep1} {vdd} {sleep1+edge} 0 {wake2} 0 {wake2+edge} {vdd}
+ {sleep2} {vdd} {sleep2+edge} 0 {wake3} 0 {wake3+edge} {vdd} {abort3} {vdd} {abort3+edge} 0
+ {restart3} 0 {restart3+edge} {vdd})
vrf_en rf_en 0 pwl(0 0 {active2} 0 {active2+edge} {vdd} {sleep2} {vdd} {sleep2+edge} 0)
vprecharge precharge 0 pwl(0 0 {precharge2} 0 {precharge2+edge} {vdd} {active2} {vdd} {active2+edge} 0)

* bias generator, reference currents through ammeters
xbias bias_en rf_en precharge ibuf_out idac_out idrv_out vdd 0 bias
vsense_buf ibuf_out ibuf 0
vsense_dac idac_out idac 0
vsense_drv idrv_out idrv 0
cwire_ibuf ibuf 0 80f
cwire_idac idac 0 80f
cwire_idrv idrv 0 80f

* input buffer between DC blocks, 50 ohm passives on either side
rbuffer_source buffer_feed 0 50
xblock_buffer_in buffer_feed buffer_gate sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xbuffer buffer_gate buffer_out ibuf buffer_gbias rf_en precharge vdd 0 buffer
xtune_buffer buffer_gate buffer_gbias lumped_inductor l=4n
xshunt_buffer vdd buffer_out lumped_inductor l=9n
xblock_buffer_out buffer_out ring_diff sky130_fd_pr__cap_mim_m3_1 w=70 l=70
rbuffer_load ring_diff 0 50

* VGA pair in state 4 (wa = wb = 11) on the ring outputs
rring_p ring_p 0 50
rring_n ring_n 0 50
xblock_vga_p ring_p vga_in_p sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xblock_vga_n ring_n vga_in_n sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xvga vga_in_p vga_in_n a_p a_n b_p b_n vdd 0 vdd vdd vdd 0 vdd vdd idac rf_en vga_gate_bias vdd 0 vga_pair
xtune_vga_p vga_in_p vga_gate_bias lumped_inductor l=5n
xtune_vga_n vga_in_n vga_gate_bias lumped_inductor l=5n

* interpolator shunt inductors carry the VGA current
xshunt_a_p a_p vdd lumped_inductor l=1.131n
xshunt_a_n a_n vdd lumped_inductor l=1.131n
xshunt_b_p b_p vdd lumped_inductor l=1.131n
xshunt_b_n b_n vdd lumped_inductor l=1.131n

* output driver between DC blocks into 50 ohm
rdriver_source driver_feed 0 50
xblock_driver_in driver_feed driver_gate sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xdriver driver_gate driver_out idrv driver_gbias rf_en precharge vdd 0 driver
xtune_driver driver_gate driver_gbias lumped_inductor l=4.5n
xshunt_driver vdd driver_out lumped_inductor l=7n
xblock_out driver_out rf_out sky130_fd_pr__cap_mim_m3_1 w=70 l=70
rload rf_out 0 50

.save v(xbias.vr) i(vsense_buf) i(vsense_dac) i(vsense_drv)
.save v(ibuf) v(idac) v(idrv) v(buffer_gbias) v(driver_gbias) v(vga_gate_bias)

* Use Gear integration, because trapezoidal ringing shows up in the ammeter currents.
.options method=gear

.control
tran 2n 9.6u 0 5n
echo "bias bench: transient done"
let core = v(xbias.vr)
let ref_buf = i(vsense_buf)
let ref_dac = i(vsense_dac)
let ref_drv = i(vsense_drv)

* Start 1 runs from the end of the supply ramp, start 2 from bias_en after deep sleep and
* start 3 from bias_en rising again one clock after it fell mid-start. Each window ends
* before anything else moves the bias, so start 2 ends ahead of precharge.
compose window_start values 1u 4u 7.57u
compose window_end values 2.9u 5.2u 9.6u

* time each start to its last excursion beyond 1 percent
let startup = 0
let lowest = 1
let highest = 0
let index = 0
while index < 3
  let begin = window_start[index]
  let finish = window_end[index]
  let last_sample = mean(time le finish) * length(time) - 1
  let inside = (time ge begin) * (time le finish)
  foreach signal core ref_buf ref_dac ref_drv
    let wave = $signal
    let final = wave[last_sample]
    let outside = abs(wave - final) gt 0.01 * abs(final)
    let last = vecmax(outside * inside * time)
    let settle = (last - begin) * (last gt begin)
    echo "bias bench: start $&index, $signal ends at $&final and settles in $&settle s"
    let startup = startup + (settle - startup) * (settle gt startup)
    if $signal ne core
      let lowest = lowest + (final - lowest) * (final lt lowest)
      let highest = highest + (final - highest) * (final gt highest)
    end
  end
  let index = index + 1
end

* take bias-node errors 1 us after deep sleep against their values in active
let at_1us = mean(time le 5u) * length(time) - 1
let at_active = mean(time le 6.4u) * length(time) - 1
let wake_error = 0
foreach node v(buffer_gbias) v(driver_gbias) v(vga_gate_bias) v(ibuf) v(idac) v(idrv)
  let wave = $node
  let final = wave[at_active]
  let error = 100 * abs(wave[at_1us] - final) / abs(final)
  echo "bias bench: $node is $&final V in active, $&error percent off at 1 us"
  let wake_error = wake_error + (error - wake_error) * (error gt wake_error)
end

* Print no figure unless every reference current ends between 50 and 200 uA. The floor
* is wider than 30 percent because the constant-gm core itself spans 0.70 to 1.40 times
* its typical current over the corners.
let startup_us = startup * 1e6
let lowest_ua = lowest * 1e6
let highest_ua = highest * 1e6
echo "bias bench: reference currents end between $&lowest_ua and $&highest_ua uA"
if (lowest_ua gt 50) and (highest_ua lt 200)
  echo "startup_us = $&startup_us"
  echo "deep_wake_error_pct = $&wake_error"
else
  echo "bias bench: no figures, a reference current is outside 50 to 200 uA"
end
.endc
.end
