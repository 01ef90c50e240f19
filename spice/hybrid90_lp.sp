* low-pass quadrature hybrid
.subckt hybrid90_lp p1 p2 p3 p4 vss

* Arm inductances
.param l_narrow=2.297n l_wide=3.248n

* Z0/sqrt2 arms
xl12 p1 p2 lumped_inductor l={l_narrow}
xl43 p4 p3 lumped_inductor l={l_narrow}

* Z0 arms
xl14 p1 p4 lumped_inductor l={l_wide}
xl23 p2 p3 lumped_inductor l={l_wide}

* Shunt capacitors to vss
* Each port merges the 1.837 pF and 1.299 pF end capacitors of its two arms. They are
* drawn 5.5% large (3.298 pF with the wire) because the kit moves every termination
* with the MIM corner. With the interpolators drawn 10% large, this balances the
* chain's quadrature error between ff_cold and ss_cold.
xc1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=40.46 l=40.46
xc2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=40.46 l=40.46
xc3 p3 vss sky130_fd_pr__cap_mim_m3_1 w=40.46 l=40.46
xc4 p4 vss sky130_fd_pr__cap_mim_m3_1 w=40.46 l=40.46

* Wire estimate, inductor leads
cw1 p1 vss 10f
cw2 p2 vss 10f
cw3 p3 vss 10f
cw4 p4 vss 10f
.ends hybrid90_lp
