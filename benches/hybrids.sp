* goldphase passive hybrids at the kit terminations

* Kit 50 ohm termination, and the chain's isolated and spare terminations
.subckt term a b
xr a b sky130_fd_pr__res_generic_po w=2 l=2.017
.ends term
.subckt term_iso a b
xr a b sky130_fd_pr__res_generic_po w=2 l=2.32
.ends term_iso
.subckt term_spare a b
xr a b sky130_fd_pr__res_generic_po w=2 l=2.126
.ends term_spare

* Supplies
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0

* Inductor model alone, for its Q
vlq lq_src vss dc 0 ac 1
xlq lq_src vss lumped_inductor l=2.297n

* Input hybrid, driven at p1
vin in_src vss dc 0 ac 1
xin_s in_src in_p1 term
xin in_p1 in_p2 in_p3 in_p4 vss hybrid90_lp
xin_t2 in_p2 vss term
xin_t3 in_p3 vss term
xin_t4 in_p4 vss term_iso

* Rat-race, driven at diff
vrr rr_src vss dc 0 ac 1
xrr_s rr_src rr_diff term
xrr rr_diff rr_sum rr_outp rr_outn vss hybrid180
xrr_ts rr_sum vss term
xrr_tp rr_outp vss term
xrr_tn rr_outn vss term

* Interpolator driven at p1 (VGA A)
* The VGA-side ports are back-terminated to vdd, as the VGA outputs are.
vha ha_src vdd dc 0 ac 1
xha_s ha_src ha_p1 term
xha ha_p1 ha_p2 ha_p3 ha_p4 vdd vss hybrid90_hp
xha_t2 ha_p2 vss term_spare
xha_t3 ha_p3 vss term
xha_t4 ha_p4 vdd term

* Interpolator driven at p4 (VGA B)
vhb hb_src vdd dc 0 ac 1
xhb_s hb_src hb_p4 term
xhb hb_p1 hb_p2 hb_p3 hb_p4 vdd vss hybrid90_hp
xhb_t1 hb_p1 vdd term
xhb_t2 hb_p2 vss term_spare
xhb_t3 hb_p3 vss term

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Sweep the band, 2.45 GHz is the sixth point
ac lin 11 2.4e9 2.5e9
echo "hybrids: AC sweep done"

* Write transfers over the open-circuit source voltage
let in_i = v(in_p2)
let in_q = v(in_p3)
let in_iso = v(in_p4)
let in_port = v(in_p1)
let rr_p = v(rr_outp)
let rr_n = v(rr_outn)
let rr_sum = v(rr_sum)
let rr_port = v(rr_diff)
let hp_a = v(ha_p3)
let hp_b = v(hb_p3)
let hp_a_port = v(ha_p1)
let hp_b_port = v(hb_p4)
let inductor_z = -v(lq_src)/i(vlq)
wrdata hybrids.dat inductor_z in_i in_q in_iso in_port rr_p rr_n rr_sum rr_port hp_a hp_b hp_a_port hp_b_port
echo "hybrids: wrote hybrids.dat"
.endc
.end
