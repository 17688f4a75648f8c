* $label: enable edge of $input, $output from Z to 1
$models
.temp $temp

$netlist

$supplies
$sides
vin_$input $input 0 pwl(0 $enabling 1 $enabling)
xcell $ports $cell
cload_$output $output 0 1e-15
s_hold_$output $output hold_rail hold_control 0 hold_switch
v_hold_rail hold_rail 0 0
v_hold_control hold_control 0 0
.model hold_switch sw vt=0.5 vh=0 ron=$hold_resistance roff=1e12

.control
* one point: the enabled stage drives the output to 1, the input disables it, a switch holds the output
* at 0 and is released before the input's $input_edge edge, after which the output rises from 0 to 1
alter cload_$output = $load
alter @vin_$input[pwl] = [ 0 $enabling $disable_start $enabling $disable_end $disabling $edge_start $disabling $edge_end $enabling ]
alter @v_hold_control[pwl] = [ 0 0 $hold_start 0 $hold_on 1 $release_start 1 $release_end 0 ]
$tran
meas tran level_driven find v($output) at=$disable_start
meas tran level_start find v($output) at=$edge_start
meas tran level_end find v($output) at=$end
meas tran input_half when v($input)=$input_half $input_edge=1 from=$edge_start
meas tran output_half when v($output)=$output_half rise=last from=$edge_start to=$stop
meas tran output_first when v($output)=$slew_lower rise=last from=$edge_start to=$stop
meas tran output_last when v($output)=$slew_upper rise=last from=$edge_start to=$stop
let delay = output_half - input_half
let transition = (output_last - output_first) / $derate
let driven_error = abs(level_driven - $vdd)
let start_error = abs(level_start)
let end_error = abs(level_end - $vdd)
print delay transition driven_error start_error end_error
destroy all
.endc
.end
