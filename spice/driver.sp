* output driver
.subckt driver in out ibias gbias rf_en precharge vdd vss

* junctions: ad = as = 0.29 w, pd = ps = 2 (w/nf + 0.29) ceil(nf/2)

* gate bias
* gm/ID 9.5, L 0.15, 100 uA; 1:140 replica of xcs
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
* about 510 ohm; with 1 kohm from xref and 20 pF on gbias (the input DC block included)
* the filter settles to 1% in about 140 ns
xfilter ibias gbias vss sky130_fd_pr__res_high_po w=1.41 l=1
* precharge bypass across the filter
xbypass ibias precharge gbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 pF, 6.5 ohm at 2.45 GHz under the termination
xdecouple gbias vss sky130_fd_pr__cap_mim_m3_1 w=70.4 l=70.4
* 50 ohm input termination
xterm in gbias sky130_fd_pr__res_generic_po w=4 l=4.19

* amplifier
* gm/ID 9.5, L 0.15, 14 mA: gm 133 mS by the table, about 117 mS at the real VDS
* The stage runs 2 mA above the first cut so that its gain lifts the output P1dB
* clear of the VGA pair's compression.
xcs mid in vss vss sky130_fd_pr__nfet_01v8 w=532 l=0.15 nf=140 ad=154.28 as=154.28 pd=572.6 ps=572.6
* same width as xcs; gate at VDD in active
xcas out cascode mid vss sky130_fd_pr__nfet_01v8 w=532 l=0.15 nf=140 ad=154.28 as=154.28 pd=572.6 ps=572.6

* load
* back-termination to VDD, 54 ohm at tt
* Drawn above 50 ohm because the cascode's output conductance sits across it, which
* centres S22 between the low and high res corners.
xback vdd out sky130_fd_pr__res_generic_po w=4 l=4.5

* cascode gate switch, hvt PMOS for less leakage at ff_hot
* rf_en low pulls the cascode gate to VSS, which leaves only leakage in the stage while gbias holds
xinv1p enable_b rf_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n enable_b rf_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p cascode enable_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=8.58 ps=8.58
xinv2n cascode enable_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=4.58 ps=4.58
* 2 pF RF ground on the cascode gate
xcascode cascode vss sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3

.ends driver
