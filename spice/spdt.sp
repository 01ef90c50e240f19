* absorptive NMOS SPDT, drawn in layout/spdt.py
.subckt spdt common throw0 throw1 sel vdd vss

* Select inverters
* Twice minimum width, which brings the switch gates within 10% of their final
* level about 8 ns after sel moves. Larger devices gain little against the gate
* resistors and add leakage at ff_hot, and the hvt PMOS leaks less there.
xinv1p selb sel vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1n selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2p selp selb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2n selp selb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Gate resistors, about 11 kohm, each named select end first as the layout extracts them
* They let each switch gate follow the RF swing, so the gate capacitance does not
* load the through path. The time constant with the series gate is a few ns.
xrg0 selb gate0 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrg1 selp gate1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrs0 selp shunt0 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrs1 selb shunt1 vss sky130_fd_pr__res_high_po w=0.35 l=10

* Series switches, 5 ohm on at VGS = vdd
* The width trades on-resistance against junction capacitance at common, which sets
* the return loss of the through path.
* Junction areas use ad = as = 0.29 w and pd = ps = 2 (w/nf + 0.29) ceil(nf/2) for every
* device, without credit for shared diffusions, to keep the RF loading pessimistic. The
* drawn cell extracts about 57% of these areas, and adds 31 fF between common and each
* throw (23 fF of it the device's own stripes), so the extraction isolates the off throw
* by 33.6 to 36.6 dB at 2.45 GHz over the corners, against the schematic's 45.0 to 49.1 dB.
xs0 common gate0 throw0 vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=16 ad=43.5 as=43.5 pd=154.64 ps=154.64
xs1 common gate1 throw1 vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=16 ad=43.5 as=43.5 pd=154.64 ps=154.64

* Absorbers, 7.5 ohm switch and 42.5 ohm termination
* The switch takes part of the 50 ohm, so the termination is drawn short to match.
xa0 throw0 shunt0 absorb0 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=102.9 ps=102.9
xa1 throw1 shunt1 absorb1 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=102.9 ps=102.9
xt0 absorb0 vss sky130_fd_pr__res_generic_po w=2 l=1.714
xt1 absorb1 vss sky130_fd_pr__res_generic_po w=2 l=1.714

.ends spdt
