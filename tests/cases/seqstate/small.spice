* A small sequencer subcircuit in the form that goldphase.gates writes, for tests/test_seqstate.py

.subckt sequencer clk rst_n mode1 mode0 bias_en rf_en precharge ready vdd vss
x_1_ gated_clk one rst_n vss vss vdd vdd reset_sync0 sky130_fd_sc_hd__dfrtp_1
x_2_ gated_clk reset_sync0 rst_n vss vss vdd vdd reset_n sky130_fd_sc_hd__dfrtp_1
x_3_ gated_clk awake reset_n vss vss vdd vdd bias_en sky130_fd_sc_hd__dfrtp_1
x_4_ gated_clk _1_ reset_n vss vss vdd vdd rf_en sky130_fd_sc_hd__dfrtp_1
x_5_ gated_clk _2_ reset_n vss vss vdd vdd precharge sky130_fd_sc_hd__dfrtp_1
x_6_ gated_clk _3_ reset_n vss vss vdd vdd ready sky130_fd_sc_hd__dfrtp_1
x_7_ gated_clk _4_ reset_n vss vss vdd vdd start_left0 sky130_fd_sc_hd__dfrtp_1
x_8_ gated_clk _5_ reset_n vss vss vdd vdd start_left1 sky130_fd_sc_hd__dfrtp_1
x_9_ gated_clk _6_ reset_n vss vss vdd vdd step0 sky130_fd_sc_hd__dfrtp_1
x_10_ mode1 mode0 vss vss vdd vdd awake sky130_fd_sc_hd__or2_1
x_11_ vss vss vdd vdd one open_lo sky130_fd_sc_hd__conb_1
xclock_gate clk awake vss vss vdd vdd gated_clk sky130_fd_sc_hd__dlclkp_1
.ends sequencer

.subckt sky130_fd_sc_hd__or2_1 A B VGND VNB VPB VPWR X
X0 a b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends sky130_fd_sc_hd__or2_1
