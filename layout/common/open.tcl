set common [file normalize [file dirname [info script]]]
set root [file normalize [file join $common .. ..]]
set out [file join $root build layout]
file mkdir $out

# Magic paints over a view it finds on disk, so the old one goes first.
file delete -force [file join $out $cell.mag] [file join $out $cell.gds]
cd $out
