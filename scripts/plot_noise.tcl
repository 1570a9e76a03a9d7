source [file join [file dirname [info script]] plots.tcl]

plot::main {scripts/plot_noise.tcl RAW_0.6 RAW_0.2 PNG TITLE} 4 {} {
    set raw_paths [lrange $argv 0 end-2]
    lassign [lrange $argv end-1 end] png_path title
    set spectra [plot::noise_spectra $raw_paths]

    set blocks [lmap spectrum $spectra {
        lmap frequency [dict get $spectrum frequency] density [dict get $spectrum density] {
            list $frequency $density
        }
    }]
    set table [plot::quote [plot::write_table [plot::data_path $png_path .dat] $blocks]]

    set curves {}
    set index 0
    foreach spectrum $spectra {
        set key [plot::quote [format "trip at %g V" [dict get $spectrum vref]]]
        lappend curves "$table index $index using 1:2 with lines lw 1.5 title $key"
        incr index
    }

    # PLOT
    plot::render $png_path [string map [list \
        CURVES [join $curves ", "] TITLE [plot::quote $title]] {
set terminal pngcairo size 700,450 font "sans,9"
set output OUTPUT
set title TITLE noenhanced
set grid xtics ytics mxtics
set rmargin 5
set logscale xy
set xrange [1e4:1e8]
set format x "%.0s %cHz"
set xlabel "frequency"
set ylabel "input-referred noise density (nV/sqrt(Hz))"
set key top left
plot CURVES
}]
}
