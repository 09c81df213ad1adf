# Worst slack of the routed block at one corner, or of the placed block with
# ideal clocks and estimated wires when FLOW_STAGE is place

set routed [expr {$::env(FLOW_STAGE) eq "final"}]
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
if {$routed} {
  read_db $::env(FLOW_RESULTS)/6_final.odb
  read_sdc $::env(FLOW_SDC)
  read_spef $::env(FLOW_RESULTS)/6_final.spef
  set_propagated_clock [all_clocks]
} else {
  read_db $::env(FLOW_RESULTS)/3_place.odb
  read_sdc $::env(FLOW_SDC)
  source $::env(FLOW_RC)
  estimate_parasitics -placement
}

# Paths for the log
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 1
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 1

# Constraint gaps, such as a port without a delay or an unclocked register
sta::redirect_string_begin
check_setup -verbose
set gaps [sta::redirect_string_end]
puts $gaps
set warnings [llength [lsearch -all [split $gaps "\n"] "Warning*"]]

# Drivers without parasitics, on the routed block only
# The unused sum or carry outputs of adder cells are listed too, so only
# drivers whose net has a load are counted.
proc net_loads {pin} {
  set net [[sta::sta_to_db_pin $pin] getNet]
  if {$net eq "NULL"} {
    return 0
  }
  return [expr {[llength [$net getITerms]] + [llength [$net getBTerms]] - 1}]
}

set unannotated 0
if {$routed} {
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set annotation [sta::redirect_string_end]
  foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} {
      continue
    }
    set pin [get_pins -quiet $name]
    if {$pin eq "" || [net_loads $pin] > 0} {
      puts "unannotated $name"
      incr unannotated
    }
  }
}

# Figures, in seconds (OpenSTA gives 1e30 where no path is constrained)
puts "stage = $::env(FLOW_STAGE)"
puts "setup_check_warnings = $warnings"
puts "unannotated_drivers = $unannotated"
puts "setup_slack_s = [sta::worst_slack_cmd max]"
puts "hold_slack_s = [sta::worst_slack_cmd min]"
