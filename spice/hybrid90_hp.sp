* high-pass quadrature hybrid
.subckt hybrid90_hp p1 p2 p3 p4 vdd vss

* Series capacitors
* They are drawn 19% (2.19 pF) and 21% (1.57 pF) above the 1.837 pF and 1.299 pF of a
* 50 ohm branch-line, and the shunt inductors 16% below, so the hybrid sits near 42 ohm
* and keeps its centre frequency. It errs opposite to the low-pass input hybrid over the
* cap and res corners, and this centring balances the chain's quadrature error over the
* four pairings of those corners.
xc12 p1 p2 sky130_fd_pr__cap_mim_m3_1 w=32.97 l=32.97
xc43 p4 p3 sky130_fd_pr__cap_mim_m3_1 w=32.97 l=32.97
xc14 p1 p4 sky130_fd_pr__cap_mim_m3_1 w=27.85 l=27.85
xc23 p2 p3 sky130_fd_pr__cap_mim_m3_1 w=27.85 l=27.85

* Shunt inductors
* Each is the 2.297 nH and 3.248 nH arm ends in parallel, less 16%. The ones at p1 and p4 return to vdd
* and carry the VGA output current (up to 12 mA each).
.param l_shunt=1.131n
xl1 p1 vdd lumped_inductor l={l_shunt}
xl4 p4 vdd lumped_inductor l={l_shunt}
xl2 p2 vss lumped_inductor l={l_shunt}
xl3 p3 vss lumped_inductor l={l_shunt}

* Wire estimate, inductor leads
cw1 p1 vss 10f
cw2 p2 vss 10f
cw3 p3 vss 10f
cw4 p4 vss 10f
.ends hybrid90_hp
