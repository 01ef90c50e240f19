# Keep the clock gate

# The resizer must neither remove nor resize the gate, so that the netlist keeps the
# one sky130_fd_sc_hd__dlclkp_1 that the RTL places and that the deep-sleep current assumes.
set gate [get_cells clock_gate]
if {[llength $gate] != 1} {
  error "the clock gate instance clock_gate is missing from the synthesised netlist"
}

# Connect its supplies first, because global_connect skips an instance marked do not touch
add_global_connection -net VDD -inst_pattern {^clock_gate$} -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VSS -inst_pattern {^clock_gate$} -pin_pattern {^(VGND|VNB)$} -ground
global_connect
set_dont_touch $gate
