source [file join [file dirname [info script]] measure.tcl]

namespace eval model {}

# MODEL OUTPUT
# Conversion records of the model testbench. A run that did not reach its
# last line was cut short, so it gives no records at all.
proc model::records {text} {
    set records {}
    set ended 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            conversion {
                if {[llength $fields] != 10} {
                    error "garbled conversion line: $line"
                }
                lassign $fields -> pixel index current interval first count early stuck done
                measure::Numbers [list $current $interval $first $count]
                if {$interval <= 0 || $first <= 0} {
                    error "conversion line with a time that is not positive: $line"
                }
                lappend records [dict create pixel $pixel index $index current $current \
                    interval $interval first $first count $count converted 1]
            }
            failed {
                if {[llength $fields] < 4} {
                    error "garbled failed line: $line"
                }
                lassign $fields -> pixel index current
                lappend records [dict create pixel $pixel index $index current $current \
                    converted 0 reason [join [lrange $fields 4 end]]]
            }
            end {
                if {$line eq "end of runs"} {
                    set ended 1
                }
            }
        }
    }
    if {!$ended} {
        error "model output has no \"end of runs\" line"
    }
    return $records
}

# Records at one photocurrent, matched to 1 part in 10^6
proc model::at_current {records current} {
    set found {}
    foreach record $records {
        if {abs([dict get $record current] - $current) <= 1e-6 * abs($current)} {
            lappend found $record
        }
    }
    return $found
}

# Mean of one field over converted records; a failed conversion among them
# gives no mean.
proc model::mean {records key} {
    if {[llength $records] == 0} {
        error "no records"
    }
    set values {}
    foreach record $records {
        if {![dict get $record converted]} {
            error "no figure: the model did not convert at [dict get $record current] A ([dict get $record reason])"
        }
        lappend values [dict get $record $key]
    }
    measure::Numbers $values
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Sigma over mean, sample sigma
proc model::spread {values} {
    set sigma [measure::sigma $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean <= 0} {
        error "a spread needs a positive mean, got $mean"
    }
    expr {$sigma / $mean}
}

# FIGURES
# Model against transistors, as a magnitude in percent
proc model::interval_error_pct {model transistor} {
    measure::deviation_pct $transistor $model
}

# The dark interval over the interval at the brightest current. The node
# discharges at a rate set by its current, so this is the brightest current
# over the dark floor (dark current and node leakage together).
proc model::dynamic_range_db {dark bright} {
    measure::Numbers [list $dark $bright]
    if {$bright <= 0 || $dark <= $bright} {
        error "the dark interval $dark must be longer than the bright one $bright"
    }
    expr {20.0 * log10($dark / $bright)}
}
