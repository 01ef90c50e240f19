* low-pass quadrature hybrid
.subckt hybrid90_lp p1 p2 p3 p4 vss

* Arm inductances
.param l_narrow=2.17n l_wide=3.201n

* Z0/sqrt2 arms
xl12 p1 p2 lumped_inductor l={l_narrow}
xl43 p4 p3 lumped_inductor l={l_narrow}

* Z0 arms
xl14 p1 p4 lumped_inductor l={l_wide}
xl23 p2 p3 lumped_inductor l={l_wide}

* Shunt capacitors to vss
* Each port merges the end capacitors of its two arms. The narrow arms are drawn 5.5%
* and the wide arms 1.4% below the 50 ohm values, and the capacitors (3.35 pF) 6.8%
* above. The kit moves every capacitor about 12% and every termination about 20%,
* independently, while the inductors stay put. Centred this way together with the
* interpolators and the isolated and spare terminations, the quadrature error of the
* chain is balanced over the four pairings of the res and cap corners.
xc1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=40.78 l=40.78
xc2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=40.78 l=40.78
xc3 p3 vss sky130_fd_pr__cap_mim_m3_1 w=40.78 l=40.78
xc4 p4 vss sky130_fd_pr__cap_mim_m3_1 w=40.78 l=40.78

* Wire estimate, inductor leads
cw1 p1 vss 10f
cw2 p2 vss 10f
cw3 p3 vss 10f
cw4 p4 vss 10f
.ends hybrid90_lp
