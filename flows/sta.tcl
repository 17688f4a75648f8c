# run by atlimitarcs sta, which sets these variables and checks the whole output
foreach name {STA_LIBERTY STA_NETLIST STA_DESIGN STA_SPEF STA_SDF STA_PERIOD STA_INPUT_TRANSITION STA_LOAD} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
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

# delays through sdf
write_sdf -digits 4 -no_timestamp -no_version $::env(STA_SDF)
read_sdf $::env(STA_SDF)
report_annotated_delay -report_unannotated -max_lines 10000

puts "path report"
report_checks -path_delay max -fields {slew cap input_pins fanout} -digits 3
puts "sta flow done"
