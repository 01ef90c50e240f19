* VGA pair with current-steering DACs

* Every MOSFET carries ad = as = 0.29 w and pd = ps = 2 (w/nf + 0.29) ceil(nf/2), in um and um^2.
* Logic PMOS are pfet_01v8_hvt because pfet_01v8 at L 0.15 leaks about 44 nA/um
* at ff_hot, which would put the drivers alone at several uA in deep sleep.

* One DAC unit: tail source, input pair and four steering cascodes
.subckt vga_unit in_p in_n out_p out_n steer_on steer_off vtail vdd vss

* tail, gm/ID 8 at L 0.5 for 0.8 mA (8 x the idac reference)
xtail common vtail vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=8 ad=16.24 as=16.24 pd=58.32 ps=58.32

* input pair, gm/ID 13 at L 0.15 for 0.4 mA each
xpair_p drain_p in_p common vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=21.16 ps=21.16
xpair_n drain_n in_n common vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=21.16 ps=21.16

* steering cascodes, gm/ID 12 at L 0.15 for 0.4 mA
* The in_p device drains into out_n, so out_p follows in_p.
xsteer_p_on out_n steer_on drain_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
xsteer_p_off vdd steer_off drain_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
xsteer_n_on out_p steer_on drain_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
xsteer_n_off vdd steer_off drain_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
.ends vga_unit

* Bit driver: steer_on = bit and en, steer_off = not bit and en
* The output inverters rise fast and fall slowly, so the two steering gates cross
* high and a unit never sees both cascodes off during a code change.
.subckt vga_bit_driver bit en steer_on steer_off vdd vss fanout=1

* split bit into true and complement
* The pass gate matches the inverter's delay, so both NAND gates see their inputs move together.
xbit_n_p bit_n bit vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbit_n_n bit_n bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbit_t_n bit vdd bit_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbit_t_p bit vss bit_t vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* gate with en
xon_n_p1 on_n bit_t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_n_p2 on_n en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_n_n1 on_n bit_t on_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_n_n2 on_stack en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_n_p1 off_n bit_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_n_p2 off_n en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_n_n1 off_n bit_n off_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_n_n2 off_stack en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive the group, 3 um of PMOS and 0.42 um of NMOS at L 0.25 per unit
xon_p steer_on on_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w={3*fanout} l=0.15 nf=1 ad={0.87*fanout} as={0.87*fanout} pd={2*(3*fanout+0.29)} ps={2*(3*fanout+0.29)}
xon_n steer_on on_n vss vss sky130_fd_pr__nfet_01v8 w={0.42*fanout} l=0.25 nf=1 ad={0.122*fanout} as={0.122*fanout} pd={2*(0.42*fanout+0.29)} ps={2*(0.42*fanout+0.29)}
xoff_p steer_off off_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w={3*fanout} l=0.15 nf=1 ad={0.87*fanout} as={0.87*fanout} pd={2*(3*fanout+0.29)} ps={2*(3*fanout+0.29)}
xoff_n steer_off off_n vss vss sky130_fd_pr__nfet_01v8 w={0.42*fanout} l=0.25 nf=1 ad={0.122*fanout} as={0.122*fanout} pd={2*(0.42*fanout+0.29)} ps={2*(0.42*fanout+0.29)}
.ends vga_bit_driver

.subckt vga_pair in_p in_n a_p a_n b_p b_n wa3 wa2 wa1 wa0 wb3 wb2 wb1 wb0 idac rf_en gate_bias vdd vss

* tail mirror reference, one eighth of a tail
xreference idac idac vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* pair gate bias
* A replica of one unit side at 0.4 mA sets gate_bias to vdd - I R, which leaves
* I R + VGS(pair) - VGS(cascode) across the pair whatever the supply.
* The 1 kohm load is also the filter resistor. It stays that low so that the gate bias
* settles within 150 ns with both 10 pF input DC blocks hanging on it.
xbias_load vdd gate_bias vss sky130_fd_pr__res_high_po w=1.41 l=3.1

* replica pair device and half tail, at the unit's current density
xreplica_pair gate_bias gate_bias replica_common vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=21.16 ps=21.16
xreplica_tail replica_common idac vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=4 ad=8.12 as=8.12 pd=29.16 ps=29.16

* decouple gate_bias, 5 pF
xbias_decouple gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=49.7 l=49.7

* input terminations to the gate bias, 50 ohm at tt
xterm_p in_p gate_bias sky130_fd_pr__res_generic_po w=2 l=2.017
xterm_n in_n gate_bias sky130_fd_pr__res_generic_po w=2 l=2.017

* output back terminations, 50 ohm at tt
xback_a_p a_p vdd sky130_fd_pr__res_generic_po w=2 l=2.017
xback_a_n a_n vdd sky130_fd_pr__res_generic_po w=2 l=2.017
xback_b_p b_p vdd sky130_fd_pr__res_generic_po w=2 l=2.017
xback_b_n b_n vdd sky130_fd_pr__res_generic_po w=2 l=2.017

* buffer rf_en
* With rf_en low every steering gate is low, so no unit conducts in keep-alive while
* idac and gate_bias hold their active voltages. The tails fall into triode meanwhile,
* and the channel charge they give back on waking lifts idac by about 0.1 V, which
* decays with a time constant near 7 ns.
xen_n_p en_n rf_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xen_n_n en_n rf_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_p en en_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_n en en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit drivers
xdrive_a3 wa3 en on_a3 off_a3 vdd vss vga_bit_driver fanout=8
xdrive_a2 wa2 en on_a2 off_a2 vdd vss vga_bit_driver fanout=4
xdrive_a1 wa1 en on_a1 off_a1 vdd vss vga_bit_driver fanout=2
xdrive_a0 wa0 en on_a0 off_a0 vdd vss vga_bit_driver fanout=1
xdrive_b3 wb3 en on_b3 off_b3 vdd vss vga_bit_driver fanout=8
xdrive_b2 wb2 en on_b2 off_b2 vdd vss vga_bit_driver fanout=4
xdrive_b1 wb1 en on_b1 off_b1 vdd vss vga_bit_driver fanout=2
xdrive_b0 wb0 en on_b0 off_b0 vdd vss vga_bit_driver fanout=1

* DAC units, one instance each so that every tail mismatches on its own
xunit_a0_0 in_p in_n a_p a_n on_a0 off_a0 idac vdd vss vga_unit
xunit_a1_0 in_p in_n a_p a_n on_a1 off_a1 idac vdd vss vga_unit
xunit_a1_1 in_p in_n a_p a_n on_a1 off_a1 idac vdd vss vga_unit
xunit_a2_0 in_p in_n a_p a_n on_a2 off_a2 idac vdd vss vga_unit
xunit_a2_1 in_p in_n a_p a_n on_a2 off_a2 idac vdd vss vga_unit
xunit_a2_2 in_p in_n a_p a_n on_a2 off_a2 idac vdd vss vga_unit
xunit_a2_3 in_p in_n a_p a_n on_a2 off_a2 idac vdd vss vga_unit
xunit_a3_0 in_p in_n a_p a_n on_a3 off_a3 idac vdd vss vga_unit
xunit_a3_1 in_p in_n a_p a_n on_a3 off_a3 idac vdd vss vga_unit
xunit_a3_2 in_p in_n a_p a_n on_a3 off_a3 idac vdd vss vga_unit
xunit_a3_3 in_p in_n a_p a_n on_a3 off_a3 idac vdd vss vga_unit
xunit_a3_4 in_p in_n a_p a_n on_a3 off_a3 idac vdd vss vga_unit
xunit_a3_5 in_p in_n a_p a_n on_a3 off_a3 idac vdd vss vga_unit
xunit_a3_6 in_p in_n a_p a_n on_a3 off_a3 idac vdd vss vga_unit
xunit_a3_7 in_p in_n a_p a_n on_a3 off_a3 idac vdd vss vga_unit
xunit_b0_0 in_p in_n b_p b_n on_b0 off_b0 idac vdd vss vga_unit
xunit_b1_0 in_p in_n b_p b_n on_b1 off_b1 idac vdd vss vga_unit
xunit_b1_1 in_p in_n b_p b_n on_b1 off_b1 idac vdd vss vga_unit
xunit_b2_0 in_p in_n b_p b_n on_b2 off_b2 idac vdd vss vga_unit
xunit_b2_1 in_p in_n b_p b_n on_b2 off_b2 idac vdd vss vga_unit
xunit_b2_2 in_p in_n b_p b_n on_b2 off_b2 idac vdd vss vga_unit
xunit_b2_3 in_p in_n b_p b_n on_b2 off_b2 idac vdd vss vga_unit
xunit_b3_0 in_p in_n b_p b_n on_b3 off_b3 idac vdd vss vga_unit
xunit_b3_1 in_p in_n b_p b_n on_b3 off_b3 idac vdd vss vga_unit
xunit_b3_2 in_p in_n b_p b_n on_b3 off_b3 idac vdd vss vga_unit
xunit_b3_3 in_p in_n b_p b_n on_b3 off_b3 idac vdd vss vga_unit
xunit_b3_4 in_p in_n b_p b_n on_b3 off_b3 idac vdd vss vga_unit
xunit_b3_5 in_p in_n b_p b_n on_b3 off_b3 idac vdd vss vga_unit
xunit_b3_6 in_p in_n b_p b_n on_b3 off_b3 idac vdd vss vga_unit
xunit_b3_7 in_p in_n b_p b_n on_b3 off_b3 idac vdd vss vga_unit
.ends vga_pair
