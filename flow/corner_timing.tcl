# Times the routed horvek_ctrl at one corner, HORVEK_CORNER (slow or fast); run through the flow's make run
source $::env(SCRIPTS_DIR)/util.tcl
source_env_var_if_exists PLATFORM_TCL

# One corner's libraries a session, so that no latency or arc of the other corner mixes in. They
# come from the platform's own lists, so that a slip in the flow's CORNERS setup can't hide here.
set corner $::env(HORVEK_CORNER)
set lib_lists {slow WC_NLDM_LIB_FILES fast BC_NLDM_LIB_FILES}
foreach lib_file $::env([dict get $lib_lists $corner]) {
  read_liberty $lib_file
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(HORVEK_ROOT)/flow/horvek_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "== corner $corner"
report_units

puts "== setup"
report_worst_slack -max -digits 3
report_checks -path_delay max -fields {slew cap fanout} -digits 3

puts "== hold"
report_worst_slack -min -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3

puts "== end"
