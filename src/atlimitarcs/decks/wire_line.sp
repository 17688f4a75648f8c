* $title: $sections pi sections between $output and $far
.subckt wire_line near far
rcontact_near near node0 1
$sections_lines
rcontact_far node$sections far 1
.ends
xline $output $far wire_line
