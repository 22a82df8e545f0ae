read_liberty $::env(STA_LIB)
read_verilog $::env(STA_RESULTS)/6_final.v
link_design tcam_march
read_spef $::env(STA_RESULTS)/6_final.spef

set ::clock_tree_built 1
set ::tcam_mode $::env(STA_MODE)
read_sdc $::env(TCAM_ROOT)/flow/constraint.sdc
check_setup -verbose
puts "MODE $::tcam_mode"

# PARASITICS
# Drivers left open by synthesis (a half adder's unused sum) and the tree's
# dummy loads have no wire in the SPEF. Any other unannotated driver is counted.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set missing 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name == "" || [string match "Found *" $name]} {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {[catch {get_full_name $net}]} {
    continue
  }
  set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
  incr loads [llength [get_ports -quiet -of_objects $net]]
  if {$loads > 0} {
    puts "unannotated load: $name"
    incr missing
  }
}
puts "unannotated loaded drivers $missing"

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

puts "SETUP"
report_worst_slack -max -digits 4
puts "HOLD"
report_worst_slack -min -digits 4

# FALLING-EDGE CAPTURE
# Timed at speed and a false path in normal mode, so its paths must be there
# in the one and absent in the other.
set falling [find_timing_paths -path_delay max -fall_to [get_clocks clk] -group_path_count 1]
if {[llength $falling] == 0} {
  puts "FALLING CAPTURE none"
} else {
  puts "FALLING CAPTURE slack [format %.4f [get_property [lindex $falling 0] slack]]"
}
