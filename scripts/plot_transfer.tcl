source [file join [file dirname [info script]] plots.tcl]

plot::main {scripts/plot_transfer.tcl MODEL_LOG PNG TITLE} 3 3 {
    lassign $argv model_path png_path title
    set transfer [plot::transfer [plot::model_records $model_path]]
    set points [dict get $transfer points]
    set table [plot::write_table [plot::data_path $png_path .dat] [list $points]]

    set low [expr {[lindex $points 0 0] / 2.0}]
    set high [expr {[lindex $points end 0] * 2.0}]
    set shortest [tcl::mathfunc::min {*}[lmap point $points {lindex $point 1}]]
    set bottom [expr {10.0 ** floor(log10($shortest / 2.0))}]
    set deviations [concat 0 [lmap point $points {lindex $point 2}]]
    set span [expr {[tcl::mathfunc::max {*}$deviations] - [tcl::mathfunc::min {*}$deviations]}]
    set step [plot::tick_step [expr {max(1.0, $span)}] 5]
    set dark [dict get $transfer dark]
    set dark_key [format "dark, %.4g ms" [expr {$dark * 1e3}]]
    set scale_key [format "counter full scale, %.1f ms" [expr {$plot::full_scale_s * 1e3}]]

    # PLOT
    plot::render $png_path [string map [list \
        TABLE [plot::quote $table] TITLE [plot::quote $title] \
        DARK_KEY [plot::quote $dark_key] SCALE_KEY [plot::quote $scale_key] \
        LOW $low HIGH $high BOTTOM $bottom STEP $step DARK $dark FULL $plot::full_scale_s] {
set terminal pngcairo size 700,450 font "sans,9"
set output OUTPUT
set multiplot title TITLE noenhanced
set lmargin at screen 0.11
set rmargin at screen 0.97
set grid
set logscale x
set xrange [LOW:HIGH]

set tmargin at screen 0.91
set bmargin at screen 0.40
set logscale y
set yrange [BOTTOM:1]
set format x ""
set format y "10^{%T}"
set ylabel "interval (s)"
set key bottom left
plot TABLE using 1:2 with linespoints pt 7 ps 0.6 title "two-reference interval", \
     DARK with lines dt 2 lw 1.5 title DARK_KEY, \
     FULL with lines dt 3 lw 1.5 lc rgb "red" title SCALE_KEY

set tmargin at screen 0.37
set bmargin at screen 0.11
unset logscale y
set yrange [*:*]
set ytics STEP
set format x "10^{%T}"
set format y "%g"
set xlabel "photocurrent (A)"
set ylabel "deviation (%)"
set key bottom right
plot TABLE using 1:3 with linespoints pt 7 ps 0.6 lc rgb "dark-green" title "interval x photocurrent against its value at 10 nA"
unset multiplot
}]
}
