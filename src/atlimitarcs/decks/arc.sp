* $title
$models
.temp $temp

$netlist

.param ramp=1.6667e-11 load=1e-15 t1=5e-11 t2=1e-9
$supplies
$sides
vin_$input $input 0 pwl(0 $v0 't1' $v0 't1+ramp' $v1 't2' $v1 't2+ramp' $v0)
xcell $ports $cell
$loads
