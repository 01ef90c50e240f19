# Device cells for the SPDT

source layout/device.tcl
set out build/gds/devices/spdt

# RF switches: the series switch of a throw (150 um in 16 fingers) and its absorber
# (100 um in 10 fingers), gates contacted on one side only so that the other side of
# the diffusion stays free for the RF wiring
device series sky130_fd_pr__nfet_01v8 {w 9.375 l 0.15 nf 16 guard 0 topc 1 botc 0}
device absorber sky130_fd_pr__nfet_01v8 {w 10 l 0.15 nf 10 guard 0 topc 1 botc 0}

# select inverters
device inv_n sky130_fd_pr__nfet_01v8 {w 0.84 l 0.15 nf 1 guard 0}
device inv_p sky130_fd_pr__pfet_01v8_hvt {w 2 l 0.15 nf 1 guard 0}

# passives: the absorber's termination and the gate resistors
device termination sky130_fd_pr__res_generic_po {w 2 l 1.714}
device gate_res sky130_fd_pr__res_high_po_0p35 {w 0.35 l 10}

quit -noprompt
