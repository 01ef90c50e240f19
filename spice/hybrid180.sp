* lumped rat-race
.subckt hybrid180 diff sum out_p out_n vss

* Arm inductance
.param l_arm=4.6n

* Low-pass quarter-wave arms
xl1 diff out_p lumped_inductor l={l_arm}
xl2 out_p sum lumped_inductor l={l_arm}
xl3 sum out_n lumped_inductor l={l_arm}

* High-pass three-quarter-wave arm, 0.92 pF
xc4 out_n diff sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3

* Shunt capacitors of the low-pass arms
* out_p and sum each merge the 0.92 pF ends of two arms into 1.84 pF.
xcd diff vss sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xcp out_p vss sky130_fd_pr__cap_mim_m3_1 w=30.18 l=30.18
xcs sum vss sky130_fd_pr__cap_mim_m3_1 w=30.18 l=30.18
xcn out_n vss sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3

* Shunt inductors of the high-pass arm
* They stay separate from the 0.92 pF at diff and out_n, which they would nominally
* cancel, because the two move apart over the cap corners and the inductor sets the
* DC return of both nodes.
xld diff vss lumped_inductor l={l_arm}
xln out_n vss lumped_inductor l={l_arm}

* Wire estimate, inductor leads
cw1 diff vss 10f
cw2 sum vss 10f
cw3 out_p vss 10f
cw4 out_n vss 10f
.ends hybrid180
