* $title
$models
.temp $temp

$netlist

$supplies
$sides
vin_$input $input 0 pwl($stimulus)
xcell $ports $cell
vsense_$output $output sense_$output 0
cload_$output sense_$output 0 1e-15
