namespace eval plot {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable full_scale_s [expr {2**24 * 20e-9}]   ;# 24-bit counter at 50 MHz
}
source [file join $plot::root scripts model.tcl]
source [file join $plot::root scripts rawfile.tcl]

# MODEL OUTPUT
proc plot::model_records {path} {
    if {![file isfile $path]} {
        error "model output $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set records [model::records $text]
    if {[llength $records] == 0} {
        error "$path holds no conversion or failed records"
    }
    foreach record $records {
        measure::Numbers [list [dict get $record current]]
        if {[dict get $record current] < 0} {
            error "$path: negative photocurrent [dict get $record current]"
        }
    }
    return $records
}

# Distinct photocurrents, ascending, merged within 1 part in 10^6
proc plot::currents {records} {
    set currents {}
    foreach current [lsort -real [lmap record $records {dict get $record current}]] {
        set last [lindex $currents end]
        if {$last eq "" || abs($current - $last) > 1e-6 * abs($current)} {
            lappend currents $current
        }
    }
    return $currents
}

# TRANSFER
# Interval against photocurrent, each current's mean. The deviation is of
# interval times photocurrent from its value at the reference current, in
# percent. The dark record is returned apart because a log axis has no zero.
proc plot::transfer {records {reference 10e-9}} {
    set currents [currents $records]
    if {[lindex $currents 0] != 0} {
        error "no dark record (photocurrent 0)"
    }
    set dark [model::mean [model::at_current $records 0] interval]

    set at_reference [model::at_current $records $reference]
    if {[llength $at_reference] == 0} {
        error "no record at the reference photocurrent $reference A"
    }
    set product [expr {[model::mean $at_reference interval] * [dict get [lindex $at_reference 0] current]}]

    set points {}
    foreach current [lrange $currents 1 end] {
        set interval [model::mean [model::at_current $records $current] interval]
        set deviation [expr {($interval * $current / $product - 1.0) * 100.0}]
        lappend points [list $current $interval $deviation]
    }
    if {[llength $points] < 2} {
        error "a transfer needs at least two photocurrents above zero"
    }
    dict create dark $dark points $points
}

# SPREAD
proc plot::normalised_pct {values} {
    measure::Numbers $values
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean <= 0} {
        error "values must have a positive mean, got $mean"
    }
    lmap value $values {expr {($value / $mean - 1.0) * 100.0}}
}

# Scott's width, 3.49 sigma N^(-1/3), taken down to the 1-2-5 series
proc plot::bin_width {values} {
    set sigma [measure::sigma $values]
    set count [llength $values]
    if {$sigma <= 0} {
        error "values have no spread"
    }
    set scott [expr {3.49 * $sigma * $count ** (-1.0 / 3.0)}]
    set decade [expr {10.0 ** floor(log10($scott))}]
    foreach step {5 2 1} {
        if {$step * $decade <= $scott * (1 + 1e-9)} {
            return [expr {$step * $decade}]
        }
    }
}

# Bins are centred on multiples of the width, so zero is a bin centre.
# Empty bins between the outermost values are kept.
proc plot::histogram {values width} {
    measure::Numbers [concat $values [list $width]]
    if {$width <= 0} {
        error "bin width must be positive, got $width"
    }
    set counts [dict create]
    foreach value $values {
        dict incr counts [expr {int(round($value / $width))}]
    }
    set indices [lsort -integer [dict keys $counts]]
    set bins {}
    for {set index [lindex $indices 0]} {$index <= [lindex $indices end]} {incr index} {
        set count [expr {[dict exists $counts $index] ? [dict get $counts $index] : 0}]
        lappend bins [list [expr {$index * $width}] $count]
    }
    return $bins
}

# Both intervals of every pixel at one photocurrent. Each key (interval,
# first) gives sigma/mean in percent, a bin width and the bins.
proc plot::spread {records} {
    if {[llength [currents $records]] != 1} {
        error "a spread is taken at one photocurrent, the output holds [llength [currents $records]]"
    }
    foreach record $records {
        if {![dict get $record converted]} {
            error "pixel [dict get $record pixel] did not convert ([dict get $record reason])"
        }
    }
    set result [dict create]
    foreach key {interval first} {
        set values [lmap record $records {dict get $record $key}]
        set sigma [expr {[model::spread $values] * 100.0}]
        set normalised [normalised_pct $values]
        set width [bin_width $normalised]
        dict set result $key [dict create sigma_pct $sigma width $width bins [histogram $normalised $width]]
    }
    return $result
}

# NOISE SPECTRUM
# The bench names each file after its reference (noise_vref_0.6.raw). The
# density is returned in nV/sqrt(Hz).
proc plot::noise_spectrum {path {low 1e4} {high 1e8}} {
    if {![regexp {noise_vref_([^/]+)\.raw$} $path -> vref] || ![measure::Finite $vref]} {
        error "$path: name does not give the reference (noise_vref_VALUE.raw)"
    }
    set data [raw::read $path]
    set frequency [raw::vector $data frequency]
    set spectrum [raw::vector $data inoise_spectrum]
    if {[llength $frequency] < 2} {
        error "$path: spectrum has fewer than two points"
    }
    measure::Numbers $frequency
    measure::Numbers $spectrum
    set previous 0
    foreach value $frequency {
        if {$value <= $previous} {
            error "$path: frequency does not rise ($value after $previous)"
        }
        set previous $value
    }
    if {[lindex $frequency 0] > $low * 1.001 || [lindex $frequency end] < $high * 0.999} {
        error "$path: spectrum spans [lindex $frequency 0] to [lindex $frequency end] Hz, not $low to $high Hz"
    }
    set density {}
    foreach value $spectrum {
        if {$value <= 0} {
            error "$path: input-referred density $value is not positive"
        }
        lappend density [expr {$value * 1e9}]
    }
    dict create vref $vref frequency $frequency density $density
}

# One spectrum at each trip point, the first trip (higher reference) first
proc plot::noise_spectra {paths {trips {0.6 0.2}}} {
    set spectra [lmap path $paths {noise_spectrum $path}]
    set found [lsort -real -decreasing [lmap spectrum $spectra {dict get $spectrum vref}]]
    set wanted [lsort -real -decreasing $trips]
    if {[llength $found] != [llength $wanted]
        || [lmap value $found {expr {double($value)}}] ne [lmap value $wanted {expr {double($value)}}]} {
        error "spectra at references [join $found {, }] V, the figure needs exactly [join $wanted {, }] V"
    }
    set pairs [lmap spectrum $spectra {list [dict get $spectrum vref] $spectrum}]
    lmap pair [lsort -real -decreasing -index 0 $pairs] {lindex $pair 1}
}

# GNUPLOT
# A step from the 1-2-5 series that puts about count ticks on span
proc plot::tick_step {span count} {
    set raw [expr {double($span) / $count}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach step {1 2 5 10} {
        if {$step * $decade >= $raw * (1 - 1e-9)} {
            return [expr {$step * $decade}]
        }
    }
}

proc plot::quote {text} {
    return "'[string map {' ''} $text]'"
}

proc plot::write_table {path blocks} {
    set channel [open $path w]
    foreach block $blocks {
        foreach row $block {
            puts $channel [join $row " "]
        }
        puts $channel "\n"
    }
    close $channel
    return $path
}

# Tables and the gnuplot script go next to the PNG, so the PNG must be
# written under build/. The picture is drawn under a temporary name and
# renamed only when gnuplot ran cleanly, to avoid leaving a broken PNG.
proc plot::data_path {png suffix} {
    variable root
    set folder [file dirname [file normalize $png]]
    if {[string first [file join $root build]/ $folder/] != 0} {
        error "$png: write the PNG under [file join $root build] and copy it from there, so that its tables stay out of the sources"
    }
    file mkdir $folder
    return [file join $folder [file rootname [file tail $png]]$suffix]
}

proc plot::render {png script} {
    set partial [data_path $png .partial.png]
    set commands [data_path $png .gp]
    set channel [open $commands w]
    puts $channel [string map [list OUTPUT [quote $partial]] $script]
    close $channel
    file delete $partial
    if {[catch {exec gnuplot $commands 2>@1} output] || $output ne ""
        || ![file isfile $partial] || [file size $partial] == 0} {
        file delete $partial
        error "gnuplot failed on $commands: $output"
    }
    file rename -force $partial $png
}

# Common tail of the plot scripts
proc plot::main {usage least most body} {
    set count [llength $::argv]
    if {$count < $least || ($most ne "" && $count > $most) || [lindex $::argv end] eq ""} {
        puts stderr "usage: tclsh $usage"
        exit 1
    }
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}
