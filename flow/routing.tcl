# Routing figures of the routed horvek_ctrl: detailed-route violations, unrouted nets, cells and area
source $::env(SCRIPTS_DIR)/util.tcl
source_env_var_if_exists PLATFORM_TCL

# the slow libraries give the cell classes
foreach lib_file $::env(WC_NLDM_LIB_FILES) {
  read_liberty $lib_file
}
read_db $::env(RESULTS_DIR)/6_final.odb

puts "== drc"
set drc_report $::env(REPORTS_DIR)/5_route_drc.rpt
if { ![file exists $drc_report] } {
  error "no detailed-route violation report $drc_report"
}
set violations 0
set stream [open $drc_report]
foreach line [split [read $stream] "\n"] {
  if { [string match "violation type:*" [string trim $line]] } {
    incr violations
  }
}
close $stream
puts "drc_violations $violations"

# A signal net with two or more pins and no wire is unrouted.
puts "== unrouted"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    puts "unrouted [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets $unrouted"

puts "== cells"
report_cell_usage
report_design_area
puts "== end"
