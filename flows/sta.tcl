# run by atlimitarcs sta, which sets these variables and checks the whole output
foreach name {STA_LIBERTY STA_NETLIST STA_DESIGN STA_SPEF STA_PERIOD STA_INPUT_TRANSITION STA_LOAD} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}
proc given {name} {
  return [expr {[info exists ::env($name)] && $::env($name) ne ""}]
}
if {[given STA_WRITE_SDF] == [given STA_READ_SDF]} {
  puts "Error: exactly one of STA_WRITE_SDF and STA_READ_SDF must be set"
  exit 1
}

# design and wires
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_DESIGN)
read_spef $::env(STA_SPEF)
report_parasitic_annotation -report_unannotated

# the design has no clock, so its ports are timed against a virtual one
create_clock -name virtual -period $::env(STA_PERIOD)
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(STA_INPUT_TRANSITION) [all_inputs]
set_load $::env(STA_LOAD) [all_outputs]
check_setup -verbose

# one conditional arc, timed with its side pins held by case analysis: STA_PROBE is the arc's input pin,
# its output pin and pairs of a side pin and its level
proc probe {when} {
  if {![given STA_PROBE]} {
    return
  }
  set words $::env(STA_PROBE)
  set from [lindex $words 0]
  set to [lindex $words 1]
  set sides [lrange $words 2 end]
  foreach {pin level} $sides {
    set_case_analysis $level [get_pins $pin]
  }
  puts "probe $when rise"
  report_checks -through [get_pins $from] -rise_through [get_pins $to] -format full -digits 4
  puts "probe $when fall"
  report_checks -through [get_pins $from] -fall_through [get_pins $to] -format full -digits 4
  foreach {pin level} $sides {
    unset_case_analysis [get_pins $pin]
  }
  puts "probe $when done"
}

# opensta's own sdf
if {[given STA_WRITE_SDF]} {
  write_sdf -digits 4 -no_timestamp -no_version $::env(STA_WRITE_SDF)
  puts "sta flow done"
  exit 0
}

# delays through sdf
probe before
read_sdf $::env(STA_READ_SDF)
report_annotated_delay -report_unannotated -max_lines 10000

puts "path report"
report_checks -path_delay max -fields {slew cap input_pins fanout} -digits 3
puts "path report done"
probe after
puts "sta flow done"
