source [file join [file dirname [info script]] plots.tcl]

plot::main {scripts/plot_spread.tcl MODEL_LOG PNG TITLE} 3 3 {
    lassign $argv model_path png_path title
    set records [plot::model_records $model_path]
    set spread [plot::spread $records]

    # Third column is the bin width, because the two histograms have their own.
    set blocks {}
    set keys {}
    foreach key {interval first} name {"two references" "single reference (first trip)"} {
        set width [dict get $spread $key width]
        lappend blocks [lmap bin [dict get $spread $key bins] {linsert $bin end $width}]
        lappend keys [plot::quote [format "%s, sigma/mean %.3g %%, bins of %g %%" \
            $name [dict get $spread $key sigma_pct] $width]]
    }
    set table [plot::write_table [plot::data_path $png_path .dat] $blocks]
    set pixels [format "%d pixels at %g nA" [llength $records] [expr {[dict get [lindex $records 0] current] * 1e9}]]

    # PLOT
    plot::render $png_path [string map [list \
        TABLE [plot::quote $table] TITLE [plot::quote $title] PIXELS [plot::quote $pixels] \
        KEY_TWO [lindex $keys 0] KEY_ONE [lindex $keys 1]] {
set terminal pngcairo size 700,450 font "sans,9"
set output OUTPUT
set title TITLE noenhanced
set grid
set xlabel "interval / mean - 1 (%)"
set ylabel "pixels per bin"
set yrange [0:*]
set style fill transparent solid 0.5 noborder
set key top left title PIXELS
plot TABLE index 1 using 1:2:3 with boxes lc rgb "orange" title KEY_ONE, \
     TABLE index 0 using 1:2:3 with boxes lc rgb "blue" title KEY_TWO
}]
}
