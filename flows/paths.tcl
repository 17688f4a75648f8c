# run by atlimitarcs paths, which sets these variables and checks the whole output; PATHS_EDGES names a Tcl
# file that sets timed_edges, a list of {label start start_edge end end_edge {port level ...}}
foreach name {PATHS_LIBERTY PATHS_NETLIST PATHS_DESIGN PATHS_SPEF PATHS_PERIOD PATHS_INPUT_TRANSITION PATHS_LOAD
              PATHS_EDGES} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}

# design and wires, never an sdf: a read-back sdf gives every state group the unconditional value
read_liberty $::env(PATHS_LIBERTY)
read_verilog $::env(PATHS_NETLIST)
link_design $::env(PATHS_DESIGN)
read_spef $::env(PATHS_SPEF)
report_parasitic_annotation -report_unannotated

create_clock -name virtual -period $::env(PATHS_PERIOD)
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(PATHS_INPUT_TRANSITION) [all_inputs]
set_load $::env(PATHS_LOAD) [all_outputs]
check_setup -verbose

puts "worst path"
report_checks -path_delay max -format full -digits 4
puts "worst path done"

# each edge with the other inputs held by case analysis
source $::env(PATHS_EDGES)
foreach entry $timed_edges {
  lassign $entry label start start_edge end end_edge sides
  foreach {port level} $sides {
    set_case_analysis $level [get_ports $port]
  }
  puts "edge $label"
  report_checks -${start_edge}_from [get_ports $start] -${end_edge}_to [get_ports $end] -path_delay max \
    -format full -fields {slew cap input_pins} -digits 4
  puts "edge $label done"
  foreach {port level} $sides {
    unset_case_analysis [get_ports $port]
  }
}
puts "paths flow done"
