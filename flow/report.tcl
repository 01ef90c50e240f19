# Routed sequencer timing at one corner

# Load the routed block with this corner's Liberty alone
read_liberty $::env(REPORT_LIB)
read_db $::env(REPORT_ODB)
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# Extract with this corner's RC rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(REPORT_RC_RULES)
write_spef $::env(REPORT_DIR)/sequencer.spef
read_spef $::env(REPORT_DIR)/sequencer.spef

# Check the parasitics and the supplies
# A driver whose net reaches nothing else gets no parasitics, so only those may go unannotated.
set lone 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ni {POWER GROUND} && [llength [$net getITerms]] + [llength [$net getBTerms]] == 1} { incr lone }
}
foreach inst [[ord::get_db_block] getInsts] {
  foreach pin [$inst getITerms] {
    if {[$pin isOutputSignal] && [$pin getNet] eq "NULL"} { incr lone }
  }
}
sta::with_output_to_variable annotation report_parasitic_annotation
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
  error "report_parasitic_annotation gave no counts"
}
puts "report: unannotated drivers [expr {$unannotated - $lone + $partial}]"

set unconnected 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach pin [$inst getITerms] {
    if {[[$pin getMTerm] getSigType] in {POWER GROUND} && [$pin getNet] eq "NULL"} { incr unconnected }
  }
}
puts "report: unconnected supply pins $unconnected"

# Check the constraints reach every path
sta::redirect_file_begin $::env(REPORT_DIR)/check_setup.rpt
check_setup -verbose
sta::redirect_file_end

# Write the worst paths
sta::redirect_file_begin $::env(REPORT_DIR)/paths.rpt
foreach side {max min} {
  report_checks -path_delay $side -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins fanout} -digits 3
}
report_checks -from [get_ports mode*] -path_delay min_max -format end -digits 3
report_checks -to [get_pins clock_gate/GATE] -path_delay min_max -format end -digits 3
sta::redirect_file_end

# Print the worst slacks in ns
puts "report: setup [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "report: hold [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
