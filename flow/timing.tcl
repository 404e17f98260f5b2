read_liberty $env(TIMING_LIBERTY)
read_db $env(TIMING_RESULTS)/6_final.odb
read_sdc $env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $env(TIMING_RESULTS)/6_final.spef

# drivers without parasitics
# a driver missing from the spef is accepted only when its net has no load,
# as on the unused outputs of adder cells and tie cells
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set loaded_unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name == "" || [string match "Found *" $name] } {
    continue
  }
  set pin [get_pins -quiet $name]
  if { $pin == "" } {
    set pin [get_ports -quiet $name]
  }
  if { $pin == "" } {
    error "unannotated driver $name is not in the design"
  }
  # get_nets gives NULL for a pin that no net reaches
  set net [get_nets -quiet -of_objects $pin]
  if { $net == "" || $net == "NULL" } {
    continue
  }
  set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
    [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if { [llength $loads] > 0 } {
    puts "unannotated driver with loads: $name"
    incr loaded_unannotated
  }
}
if { $loaded_unannotated > 0 } {
  error "$loaded_unannotated loaded nets have no extracted parasitics"
}

# reports
set reports $env(TIMING_REPORTS)
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 > $reports.setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 > $reports.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports.electrical.rpt
check_setup -verbose > $reports.check_setup.rpt

puts "worst_setup_ns [sta::worst_slack -max]"
puts "worst_hold_ns [sta::worst_slack -min]"
