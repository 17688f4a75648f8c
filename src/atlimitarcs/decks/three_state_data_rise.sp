* $label: data edge of $input, $output from 0 to 1
$models
.temp $temp

$netlist

$supplies
$sides
vin_$input $input 0 pwl(0 $input_from 1 $input_from)
xcell $ports $cell
cload_$output $output 0 1e-15

.control
* one point: the output starts at 0, the input makes one $input_edge edge and the output rises to 1
alter cload_$output = $load
alter @vin_$input[pwl] = [ 0 $input_from $edge_start $input_from $edge_end $input_to ]
$tran
meas tran level_start find v($output) at=$edge_start
meas tran level_end find v($output) at=$end
meas tran input_half when v($input)=$input_half $input_edge=1 from=$edge_start
meas tran output_half when v($output)=$output_half rise=last from=$edge_start to=$stop
meas tran output_first when v($output)=$slew_lower rise=last from=$edge_start to=$stop
meas tran output_last when v($output)=$slew_upper rise=last from=$edge_start to=$stop
let delay = output_half - input_half
let transition = (output_last - output_first) / $derate
let start_error = abs(level_start)
let end_error = abs(level_end - $vdd)
print delay transition start_error end_error
destroy all
.endc
.end
