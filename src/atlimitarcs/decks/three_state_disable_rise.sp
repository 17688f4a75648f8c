* $label: disable edge of $input, $output from 0 to Z
$models
.temp $temp

$netlist

$supplies
$sides
vin_$input $input 0 pwl(0 $enabling 1 $enabling)
xcell $ports $cell
vhold_$output $output 0 $half_vdd

.control
* one point: the enabled stage drives 0 into the output, which a source holds at VDD/2, and lets go
* after the input's $input_edge edge (0 to Z); the stage draws current out of the held output
alter @vin_$input[pwl] = [ 0 $enabling $edge_start $enabling $edge_end $disabling ]
$tran
meas tran current_start find i(vhold_$output) at=$edge_start
meas tran current_end find i(vhold_$output) at=$end
meas tran input_half when v($input)=$input_half $input_edge=1
* the stage's charge, counted from the input's 50% crossing to the end of the window
let charge = integ(i(vhold_$output))
meas tran charge_at_input find charge when v($input)=$input_half $input_edge=1
let delivered = charge - charge_at_input
let total = delivered[length(delivered) - 1]
let share = delivered / total
meas tran share_half when share=$delay_share cross=last from=$edge_start
meas tran share_first when share=$slew_lower_share cross=last from=$edge_start
meas tran share_last when share=$slew_upper_share cross=last from=$edge_start
let delay = share_half - input_half
let transition = (share_last - share_first) / $derate
let stage_current = -current_start
let stage_charge = -total
let current_left = abs(current_end)
print delay transition stage_current stage_charge current_left
destroy all
.endc
.end
