# Repair timing against the built tree

read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

# Legalise what the repair inserted
detailed_placement
check_placement -verbose
