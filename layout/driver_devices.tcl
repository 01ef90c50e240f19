# Device cells for the output driver

source layout/device.tcl
set out build/gds/devices/driver

# amplifier, one cell for the common-source and the cascode rows, and the replica finger
device driver_amp sky130_fd_pr__nfet_01v8 {w 3.8 l 0.15 nf 140 guard 0}
device driver_ref sky130_fd_pr__nfet_01v8 {w 3.8 l 0.15 nf 1 guard 0}

# gate bias and input termination
device driver_bypass sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1 guard 0}
device driver_filter sky130_fd_pr__res_high_po_1p41 {w 1.41 l 1 guard 0}
device driver_term sky130_fd_pr__res_generic_po {w 4 l 4.19 guard 0}
device driver_decouple sky130_fd_pr__cap_mim_m3_1 {w 70.4 l 70.4}

# back-termination
device driver_back sky130_fd_pr__res_generic_po {w 4 l 4.5 guard 0}

# cascode gate switch and its capacitor
device driver_inv1p sky130_fd_pr__pfet_01v8_hvt {w 1 l 0.15 nf 1 guard 0}
device driver_inv1n sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0}
device driver_inv2p sky130_fd_pr__pfet_01v8_hvt {w 4 l 0.15 nf 2 guard 0}
device driver_inv2n sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 2 guard 0}
device driver_cascode sky130_fd_pr__cap_mim_m3_1 {w 31.3 l 31.3}

quit -noprompt
