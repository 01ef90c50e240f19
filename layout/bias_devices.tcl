# Device cells for the bias generator

source layout/device.tcl
set out build/gds/devices/bias

# mirror units, 18 um PMOS and 12 um NMOS fingers at L 1
device p_unit sky130_fd_pr__pfet_01v8 {w 18 l 1 nf 2 guard 0}
device p_single sky130_fd_pr__pfet_01v8 {w 18 l 1 nf 1 guard 0}
device n_unit sky130_fd_pr__nfet_01v8 {w 12 l 1 nf 2 guard 0}

# degeneration resistor
device degen sky130_fd_pr__res_high_po_0p69 {w 0.69 l 1.7}

# start-up
device n_long sky130_fd_pr__nfet_01v8 {w 0.42 l 8 nf 1 guard 0}
device p_inject sky130_fd_pr__pfet_01v8 {w 1 l 2 nf 1 guard 0}

# switches and the enable inverter
device p100 sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0}
device p100_hvt sky130_fd_pr__pfet_01v8_hvt {w 1 l 0.15 nf 1 guard 0}
device n050 sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0}
device n100 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0}
device n200 sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 guard 0}

# rf_en inverter and the idac compensation capacitor
device p400_hvt sky130_fd_pr__pfet_01v8_hvt {w 4 l 0.15 nf 1 guard 0}
device comp sky130_fd_pr__nfet_01v8 {w 10 l 4 nf 7 guard 0}

quit -noprompt
