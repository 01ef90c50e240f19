* low-pass quadrature hybrid
.subckt hybrid90_lp p1 p2 p3 p4 vss

* Arm inductances
.param l_narrow=2.154n l_wide=3.046n

* Z0/sqrt2 arms
xl12 p1 p2 lumped_inductor l={l_narrow}
xl43 p4 p3 lumped_inductor l={l_narrow}

* Z0 arms
xl14 p1 p4 lumped_inductor l={l_wide}
xl23 p2 p3 lumped_inductor l={l_wide}

* Shunt capacitors to vss
* Each port merges the end capacitors of its two arms. The inductors are drawn 6.2%
* below and the capacitors (3.57 pF) 13.8% above the 50 ohm values. The kit moves
* every capacitor about 11% and every termination about 20% with the cap and res
* corners, while the inductors stay put. Centred this way together with the
* interpolators, the quadrature error of the whole chain is balanced between
* ff_cold and ss_cold.
xc1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=42.1 l=42.1
xc2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=42.1 l=42.1
xc3 p3 vss sky130_fd_pr__cap_mim_m3_1 w=42.1 l=42.1
xc4 p4 vss sky130_fd_pr__cap_mim_m3_1 w=42.1 l=42.1

* Wire estimate, inductor leads
cw1 p1 vss 10f
cw2 p2 vss 10f
cw3 p3 vss 10f
cw4 p4 vss 10f
.ends hybrid90_lp
