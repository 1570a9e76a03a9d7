namespace eval rawgen {}

# The -points, -variables and -omit options change the header only, to make
# broken files.
proc rawgen::write {path names columns args} {
    set options [dict merge {-format binary -flags real -points {} -variables {} -omit {}} $args]
    set points [llength [lindex $columns 0]]
    set promised [expr {[dict get $options -points] eq "" ? $points : [dict get $options -points]}]
    set variables [expr {[dict get $options -variables] eq "" ? [llength $names] : [dict get $options -variables]}]
    set omit [dict get $options -omit]

    # HEADER
    set header "Title: rawgen [file tail $path]\n"
    append header "Date: Thu Jan  1 00:00:00  1970\n"
    append header "Plotname: Transient Analysis\n"
    append header "Flags: [dict get $options -flags]\n"
    if {"No. Variables" ni $omit} {
        append header "No. Variables: $variables\n"
    }
    if {"No. Points" ni $omit} {
        append header "No. Points: $promised\n"
    }
    if {"Variables" ni $omit} {
        append header "Variables:\n"
        set index 0
        foreach name $names {
            set kind [expr {$index == 0 ? "time" : "voltage"}]
            append header "\t$index\t$name\t$kind\n"
            incr index
        }
    }

    # DATA
    set channel [open $path wb]
    try {
        if {[dict get $options -format] eq "binary"} {
            puts -nonewline $channel "${header}Binary:\n"
            set row {}
            for {set point 0} {$point < $points} {incr point} {
                foreach column $columns {
                    lappend row [lindex $column $point]
                }
            }
            puts -nonewline $channel [binary format q* $row]
        } else {
            puts -nonewline $channel "${header}Values:\n"
            for {set point 0} {$point < $points} {incr point} {
                set separator " $point"
                foreach column $columns {
                    puts $channel [format "%s\t%.15e" $separator [lindex $column $point]]
                    set separator ""
                }
                puts $channel ""
            }
        }
    } finally {
        close $channel
    }
    return $path
}

proc rawgen::truncate {path bytes} {
    set channel [open $path r+b]
    try {
        chan truncate $channel [expr {[file size $path] - $bytes}]
    } finally {
        close $channel
    }
}

proc rawgen::sample {start stop step expression} {
    set times {}
    set values {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$start + $index * $step}]
        lappend times $t
        lappend values [apply [list t [list expr $expression]] $t]
    }
    list $times $values
}
