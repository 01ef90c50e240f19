* high-pass quadrature hybrid
.subckt hybrid90_hp p1 p2 p3 p4 vdd vss

* Series capacitors
* They are drawn 10% above the ideal 1.837 pF and 1.299 pF. The kit moves every
* termination with the MIM corner, and this hybrid then errs opposite to the
* low-pass input hybrid. The scale balances the chain's quadrature error between
* ff_cold and ss_cold.
xc12 p1 p2 sky130_fd_pr__cap_mim_m3_1 w=31.64 l=31.64
xc43 p4 p3 sky130_fd_pr__cap_mim_m3_1 w=31.64 l=31.64
xc14 p1 p4 sky130_fd_pr__cap_mim_m3_1 w=26.58 l=26.58
xc23 p2 p3 sky130_fd_pr__cap_mim_m3_1 w=26.58 l=26.58

* Shunt inductors
* Each is 2.297 nH in parallel with 3.248 nH. The ones at p1 and p4 return to vdd
* and carry the VGA output current (up to 12 mA each).
.param l_shunt=1.345n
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
