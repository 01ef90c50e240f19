goldphase VGA pair DAC linearity

.include ../spice/bias.sp
.include ../spice/hybrid90_hp.sp
.include ../spice/lumped_inductor.sp
.csparam high={vdd}

* supply and mode: active
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vrf_en rf_en 0 {vdd}
vprecharge precharge 0 0

* DAC reference from the bias block
xbias bias_en rf_en precharge ibuf idac idrv vdd 0 bias

* weight pins, set by the loop below
vwa3 wa3 0 0
vwa2 wa2 0 0
vwa1 wa1 0 0
vwa0 wa0 0 0
vwb3 wb3 0 0
vwb2 wb2 0 0
vwb1 wb1 0 0
vwb0 wb0 0 0

* 50 ohm differential source, as the ring outputs drive the pair
vsource_p source_p 0 dc 0 ac 0.5
vsource_n source_n 0 dc 0 ac 0.5 180
rsource_p source_p ring_p 50
rsource_n source_n ring_n 50

* input DC blocks and tuning, as in the chain
xblock_vga_p ring_p vga_in_p sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xblock_vga_n ring_n vga_in_n sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xtune_vga_p vga_in_p gate_bias lumped_inductor l=5n
xtune_vga_n vga_in_n gate_bias lumped_inductor l=5n

xvga vga_in_p vga_in_n a_p a_n b_p b_n wa3 wa2 wa1 wa0 wb3 wb2 wb1 wb0 idac rf_en gate_bias vdd 0 vga_pair

* interpolator loads, spare and output ports on kit terminations
xinterp_p a_p spare_p out_p b_p vdd 0 hybrid90_hp
xinterp_n a_n spare_n out_n b_n vdd 0 hybrid90_hp
xterm_spare_p spare_p 0 sky130_fd_pr__res_generic_po w=2 l=2.017
xterm_spare_n spare_n 0 sky130_fd_pr__res_generic_po w=2 l=2.017
xterm_out_p out_p 0 sky130_fd_pr__res_generic_po w=2 l=2.017
xterm_out_n out_n 0 sky130_fd_pr__res_generic_po w=2 l=2.017

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * work out the bit levels of this code
  setplot const
  let word = $code
  let bit3 = high*(floor(word/8) - 2*floor(word/16))
  let bit2 = high*(floor(word/4) - 2*floor(word/8))
  let bit1 = high*(floor(word/2) - 2*floor(word/4))
  let bit0 = high*(word - 2*floor(word/2))

  * sweep VGA A with B at zero
  alter vwa3 dc = $&bit3
  alter vwa2 dc = $&bit2
  alter vwa1 dc = $&bit1
  alter vwa0 dc = $&bit0
  alter vwb3 dc = 0
  alter vwb2 dc = 0
  alter vwb1 dc = 0
  alter vwb0 dc = 0
  ac lin 3 2.44e9 2.46e9
  let out_a = v(a_p) - v(a_n)
  wrdata dac_a_{$code}.dat out_a

  * sweep VGA B with A at zero
  setplot const
  alter vwa3 dc = 0
  alter vwa2 dc = 0
  alter vwa1 dc = 0
  alter vwa0 dc = 0
  alter vwb3 dc = $&bit3
  alter vwb2 dc = $&bit2
  alter vwb1 dc = $&bit1
  alter vwb0 dc = $&bit0
  ac lin 3 2.44e9 2.46e9
  let out_b = v(b_p) - v(b_n)
  wrdata dac_b_{$code}.dat out_b
  destroy all
end
echo "dac bench: 32 AC runs done"
.endc
.end
