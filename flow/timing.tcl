set sta_recovery_removal_checks_enabled 1

proc captured {args} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $args} message]
  set text [sta::redirect_string_end]
  if {$failed} { error $message }
  return $text
}

read_liberty $::env(LUCAI_LIBERTY)
read_verilog $::env(LUCAI_NETLIST)
link_design lucai_trim

set ::clock_tree_built 1
source $::env(LUCAI_SDC)
read_spef $::env(LUCAI_SPEF)

# CONSTRAINTS
foreach line [split [captured check_setup -verbose] "\n"] {
  if {[string trim $line] ne ""} { puts "check: $line" }
}

# PARASITICS
# A driver without parasitics is allowed only where its net has no load, such as a tie cell's unused output
foreach line [split [captured report_parasitic_annotation -report_unannotated] "\n"] {
  if {![regexp {^\s+(\S+/\S+)\s*$} $line -> name]} continue
  set net [[get_pins $name] net]
  if {$net eq "NULL"} continue
  if {[llength [get_pins -quiet -of_objects $net -filter "direction==input"]]} { puts "unannotated: $name" }
}

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew capacitance fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew capacitance fanout} -digits 3

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
