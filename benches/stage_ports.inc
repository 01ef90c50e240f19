* goldphase stage ports

* supply and mode: active
vsupply vdd 0 {vdd}
vrf_en rf_en 0 {vdd}
vprecharge precharge 0 0

* stage reference, as the bias block gives it at tt
iref vdd ibias 100u

* 50 ohm ports, 1 V open circuit at port 1
vport1 source1 0 dc 0 ac 1
rport1 source1 port1 50
rport2 port2 0 50

* DC blocks as in the chain
xblock_in port1 gate sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xblock_out out port2 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
