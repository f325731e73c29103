foreach lib $::env(SEQ_LIBS) {
  read_liberty $lib
}
read_verilog $::env(SEQ_NETLIST)
link_design elkora_seq
read_spef $::env(SEQ_SPEF)
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
# the sdc's set_load is timed wrongly until the parasitics are read again
read_spef $::env(SEQ_SPEF)
# recovery and removal count in the worst slacks (on by default)
set sta_recovery_removal_checks_enabled 1

report_units
report_checks -path_delay min_max -format end -group_path_count 1000
report_checks -path_delay min_max -fields {slew capacitance} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
