* $label: disable edge of $input, $output from 0 to Z
$models
.temp $temp

$netlist

$supplies
$sides
vin_$input $input 0 pwl(0 $enabling 1 $enabling)
xcell $ports $cell
cload_$output $output 0 $disable_load
rhold_$output $output hold_$output $open
vhold_$output hold_$output 0 $half_vdd
rpull_$output $output pull_rail $open
v_pull_rail pull_rail 0 $vdd

.control
* one point: the enabled stage drives 0 into the output, which a resistor pulls towards 1, and lets go
* after the input's $input_edge edge (0 to Z); the output then rises away from the level where it stood
alter @vin_$input[pwl] = [ 0 $enabling $edge_start $enabling $edge_end $disabling ]
$options
* the current that the stage draws out of the output held at VDD/2 sets the pull to 3 VDD over it
alter rpull_$output = $open
alter rhold_$output = $closed
op
let stage_current = -i(vhold_$output)
let pull = $pull_voltage / abs(stage_current)
print stage_current
alter rhold_$output = $open
alter rpull_$output = $$&pull
$transient
meas tran input_half when v($input)=$input_half $input_edge=1
meas tran level_start find v($output) at=$edge_start
meas tran level_end find v($output) at=$end
let departed_half = level_start + $departure
let departed_first = level_start + $departure_lower
let departed_last = level_start + $departure_upper
meas tran output_half when v($output)=$$&departed_half rise=1 from=$edge_start
meas tran output_first when v($output)=$$&departed_first rise=1 from=$edge_start
meas tran output_last when v($output)=$$&departed_last rise=1 from=$edge_start
let delay = output_half - input_half
let transition = (output_last - output_first) / $derate
let start_error = abs(level_start)
let end_departure = level_end - level_start
print delay transition start_error end_departure
destroy all
.endc
.end
