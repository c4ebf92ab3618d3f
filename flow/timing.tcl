read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# ANNOTATION
# Drivers with an open output (the tree builder's dummy loads) need no parasitics and are not counted.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> name]} { continue }
  if {[string first / $name] < 0} { incr unannotated; continue }
  set pin [get_pins $name]
  if {[get_nets -quiet -of_objects $pin] ne "NULL"} { incr unannotated }
}

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_design_area

# SLACK
# With no path constrained, the worst slack is infinite.
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if {$setup > 1e3 || $hold > 1e3} {
  error "no constrained path at the $::env(CORNER) corner"
}
puts "corner $::env(CORNER) unannotated $unannotated setup [format %.4f $setup] hold [format %.4f $hold]"
exit
