# Device cells of a cascode stage

source layout/device.tcl

# draw the cells of one stage at its finger width and count and its resistor lengths
proc stage_devices {stage finger fingers term back} {
    global out
    set out build/gds/devices/$stage

    # amplifier, one cell for the common-source and the cascode rows, and the replica finger
    device ${stage}_amp sky130_fd_pr__nfet_01v8 [list w $finger l 0.15 nf $fingers guard 0]
    device ${stage}_ref sky130_fd_pr__nfet_01v8 [list w $finger l 0.15 nf 1 guard 0]

    # gate bias and input termination
    device ${stage}_bypass sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1 guard 0}
    device ${stage}_filter sky130_fd_pr__res_high_po_1p41 {w 1.41 l 1 guard 0}
    device ${stage}_term sky130_fd_pr__res_generic_po [list w 4 l $term guard 0]
    device ${stage}_decouple sky130_fd_pr__cap_mim_m3_1 {w 70.4 l 70.4}

    # back-termination
    device ${stage}_back sky130_fd_pr__res_generic_po [list w 4 l $back guard 0]

    # cascode gate switch and its capacitor
    device ${stage}_inv1p sky130_fd_pr__pfet_01v8_hvt {w 1 l 0.15 nf 1 guard 0}
    device ${stage}_inv1n sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0}
    device ${stage}_inv2p sky130_fd_pr__pfet_01v8_hvt {w 4 l 0.15 nf 2 guard 0}
    device ${stage}_inv2n sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 2 guard 0}
    device ${stage}_cascode sky130_fd_pr__cap_mim_m3_1 {w 31.3 l 31.3}
}
