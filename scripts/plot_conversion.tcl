source [file join [file dirname [info script]] rawfile.tcl]

lassign $argv raw_path png_path
if {$png_path eq ""} {
    puts stderr "usage: tclsh scripts/plot_conversion.tcl RAW PNG"
    exit 1
}
set data [raw::read $raw_path]
set columns {time v(pd) v(xchannel.vsel) v(comp) v(sel) v(done) v(code)}
set vectors [lmap name $columns {raw::vector $data $name}]

# One point in ten keeps the file small. Every point near an edge is kept so
# that the trips stay sharp in the picture.
set table [file rootname $png_path].dat
set out [open $table w]
set count [llength [lindex $vectors 0]]
set previous_comp {}
for {set index 0} {$index < $count} {incr index} {
    set row [lmap vector $vectors {lindex $vector $index}]
    set comp [lindex $row 3]
    if {$index % 10 == 0 || ($previous_comp ne {} && abs($comp - $previous_comp) > 0.05)} {
        puts $out [join [lreplace $row 0 0 [expr {[lindex $row 0] * 1e6}]] " "]
    }
    set previous_comp $comp
}
close $out
set final_code [expr {round([lindex $vectors end end])}]

# PLOT
set script [string map [list TABLE $table PNG $png_path CODE $final_code] {
set terminal pngcairo size 900,700 font "sans,10"
set output "PNG"
set multiplot layout 4,1 title "NESTIC conversion at 10 nA, tt_27c_1v80, extracted channel" noenhanced
set lmargin 10
set grid
set xrange [0:*]
set autoscale xfixmax
set format x ""
set ylabel "V"
plot "TABLE" using 1:2 with lines title "pd", "TABLE" using 1:3 with lines title "vsel"
set ylabel "comp (V)"
plot "TABLE" using 1:4 with lines notitle
set ylabel "sel (V)"
plot "TABLE" using 1:5 with lines notitle
set format x "%g"
set xlabel "time (us)"
set ylabel "done"
plot "TABLE" using 1:6 with lines title "done (count CODE)"
unset multiplot
}]
set pipe [open |gnuplot w]
puts $pipe $script
close $pipe
file delete $table
