# Device cells for the VGA pair

source layout/device.tcl
set out build/gds/devices/vga_pair

# DAC unit
# The drains of the pair and the cascodes (odd stripes) get m1 over their upper half only.
# That keeps drain metal away from the source stripes and the gate bar, and cuts the
# wiring capacitance of each output line by about 11 fF.
device tail sky130_fd_pr__nfet_01v8 {w 7 l 0.5 nf 8 guard 0}
device pair sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.15 nf 4 guard 0 viasrc -50}
device steer sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.15 nf 4 guard 0 viasrc -50}

# reference and replica
device reference sky130_fd_pr__nfet_01v8 {w 7 l 0.5 nf 1 guard 0}
device replica_tail sky130_fd_pr__nfet_01v8 {w 7 l 0.5 nf 4 guard 0}

# logic of the bit drivers and the enable buffer
device n042 sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0}
device n100 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0}
device p084 sky130_fd_pr__pfet_01v8_hvt {w 0.84 l 0.15 nf 1 guard 0}
device p100 sky130_fd_pr__pfet_01v8_hvt {w 1 l 0.15 nf 1 guard 0}
device p200 sky130_fd_pr__pfet_01v8_hvt {w 2 l 0.15 nf 1 guard 0}

# driver outputs, one 3 um PMOS finger and 0.42 um of NMOS per unit of fanout
foreach fanout {1 2 4 8} {
    device out_p$fanout sky130_fd_pr__pfet_01v8_hvt [list w 3 l 0.15 nf $fanout guard 0]
    device out_n$fanout sky130_fd_pr__nfet_01v8 [list w [expr {0.42 * $fanout}] l 0.25 nf 1 guard 0]
}

# passives
device bias_load sky130_fd_pr__res_high_po_1p41 {w 1.41 l 3.1}
device termination sky130_fd_pr__res_generic_po {w 2 l 2.017}
device decouple sky130_fd_pr__cap_mim_m3_1 {w 49.7 l 49.7}

quit -noprompt
