* $title
.param ramp=1.6667e-11 load=1e-15 t1=5e-11 t2=1e-9
vin_$input $input 0 pwl(0 $v0 't1' $v0 't1+ramp' $v1 't2' $v1 't2+ramp' $v0)
vdrive drive 0 pwl(0 $d0 't1' $d0 't1+ramp' $d1 't2' $d1 't2+ramp' $d0)
rout drive $output $rout
cout $output 0 $cout
cload_$output $output 0 'load'
