* $title
$models
.temp $temp

$netlist

$supplies
$inputs
xcell $ports $cell
$loads
