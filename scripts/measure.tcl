namespace eval measure {}

# CHECKS
proc measure::Finite {value} {
    expr {[string is double -strict $value]
          && ![catch {expr {abs($value) < Inf}} finite] && $finite}
}

proc measure::Numbers {list} {
    if {[llength $list] == 0} {
        error "empty list"
    }
    foreach value $list {
        if {![Finite $value]} {
            error "not a finite number: \"$value\""
        }
    }
}

proc measure::Record {time values} {
    if {[llength $time] != [llength $values]} {
        error "time has [llength $time] points and values [llength $values]"
    }
    if {[llength $time] < 2} {
        error "record of [llength $time] points is too short"
    }
}

# Index of the last sample at or before t, found by bisection.
proc measure::Locate {time t} {
    set low 0
    set high [expr {[llength $time] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {[lindex $time $high] <= $t ? $high : $low}
}

# CROSSINGS
# A sample at or above the level counts as high, so a trace that touches the
# level and turns back gives one rise and one fall at the same time.
proc measure::crossings {time values level edge} {
    Record $time $values
    Numbers [list $level]
    if {$edge ni {rise fall either}} {
        error "edge must be rise, fall or either, not \"$edge\""
    }
    set found {}
    set previousTime [lindex $time 0]
    set previousValue [lindex $values 0]
    foreach t [lrange $time 1 end] value [lrange $values 1 end] {
        set wasHigh [expr {$previousValue >= $level}]
        set isHigh [expr {$value >= $level}]
        if {$wasHigh != $isHigh && ($edge eq "either"
                || ($edge eq "rise" && $isHigh) || ($edge eq "fall" && !$isHigh))} {
            lappend found [expr {$previousTime + ($level - $previousValue)
                                 * ($t - $previousTime) / ($value - $previousValue)}]
        }
        set previousTime $t
        set previousValue $value
    }
    return $found
}

proc measure::crossing {time values level edge n} {
    set found [crossings $time $values $level $edge]
    if {![string is integer -strict $n] || $n < 1} {
        error "crossing number must be a positive integer, not \"$n\""
    }
    if {[llength $found] < $n} {
        error "crossing $n of level $level ($edge) wanted, found [llength $found]"
    }
    lindex $found [expr {$n - 1}]
}

# SAMPLING
proc measure::at {time values t} {
    Record $time $values
    Numbers [list $t]
    set first [lindex $time 0]
    set last [lindex $time end]
    if {$t < $first || $t > $last} {
        error "time $t is outside the record \[$first, $last\]"
    }
    set index [Locate $time $t]
    if {$index == [llength $time] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $time $index]
    set t1 [lindex $time $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v0
    }
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# Least-squares line over [start, stop], as its value at t and its slope.
# Times are taken relative to t to keep the sums well conditioned.
proc measure::fit {time values start stop t} {
    Record $time $values
    Numbers [list $start $stop $t]
    set first [lindex $time 0]
    set last [lindex $time end]
    if {$start < $first || $stop > $last} {
        error "window \[$start, $stop\] lies outside the record \[$first, $last\]"
    }
    set index [Locate $time $start]
    if {[lindex $time $index] < $start} {
        incr index
    }
    set xs {}
    set ys {}
    for {} {$index < [llength $time] && [lindex $time $index] <= $stop} {incr index} {
        lappend xs [expr {[lindex $time $index] - $t}]
        lappend ys [lindex $values $index]
    }
    set count [llength $xs]
    if {$count < 3} {
        error "window \[$start, $stop\] holds $count points, at least 3 are needed"
    }
    Numbers $ys
    set meanX [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set meanY [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx == 0} {
        error "window \[$start, $stop\] has no spread in time"
    }
    set slope [expr {$sxy / $sxx}]
    list [expr {$meanY - $slope * $meanX}] $slope
}

proc measure::Line {time values start stop t} {
    lindex [fit $time $values $start $stop $t] 0
}

# Jump between a line fitted before an event and one fitted after it has
# settled, both taken at the event.
proc measure::step {time values t_event guard before settle after} {
    Record $time $values
    Numbers [list $t_event $guard $before $settle $after]
    set early [Line $time $values [expr {$t_event - $guard - $before}] \
                   [expr {$t_event - $guard}] $t_event]
    set late [Line $time $values [expr {$t_event + $settle}] \
                  [expr {$t_event + $settle + $after}] $t_event]
    expr {$late - $early}
}

# Slopes of the line fitted before an event and of the one fitted after it
# has settled.
proc measure::slopes {time values t_event guard before settle after} {
    Numbers [list $t_event $guard $before $settle $after]
    set early [lindex [fit $time $values [expr {$t_event - $guard - $before}] \
                           [expr {$t_event - $guard}] $t_event] 1]
    set late [lindex [fit $time $values [expr {$t_event + $settle}] \
                          [expr {$t_event + $settle + $after}] $t_event] 1]
    list $early $late
}

# Largest departure, with its sign, of the samples in (t_event, t_event +
# window] from the line fitted before the event. Of two equal departures of
# opposite sign the first is kept.
proc measure::excursion {time values t_event guard before window} {
    Numbers [list $t_event $guard $before $window]
    if {$window <= 0} {
        error "excursion window must be positive, not $window"
    }
    lassign [fit $time $values [expr {$t_event - $guard - $before}] \
                 [expr {$t_event - $guard}] $t_event] level slope
    set stop [expr {$t_event + $window}]
    if {$stop > [lindex $time end]} {
        error "excursion window ends at $stop, after the record ends at [lindex $time end]"
    }
    set peak {}
    foreach t $time value $values {
        if {$t <= $t_event} {
            continue
        }
        if {$t > $stop} {
            break
        }
        set departure [expr {$value - $level - $slope * ($t - $t_event)}]
        if {$peak eq {} || abs($departure) > abs($peak)} {
            set peak $departure
        }
    }
    if {$peak eq {}} {
        error "no sample in the excursion window ($t_event, $stop\]"
    }
    return $peak
}

# Trapezoidal average over [start, stop], with both ends interpolated.
proc measure::average {time values start stop} {
    Record $time $values
    Numbers [list $start $stop]
    if {$stop <= $start} {
        error "average window \[$start, $stop\] is empty or reversed"
    }
    if {$start < [lindex $time 0] || $stop > [lindex $time end]} {
        error "average window \[$start, $stop\] lies outside the record \[[lindex $time 0], [lindex $time end]\]"
    }
    set area 0.0
    set previousTime $start
    set previousValue [at $time $values $start]
    foreach t $time value $values {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            set t $stop
            set value [at $time $values $stop]
        }
        Numbers [list $value]
        set area [expr {$area + 0.5 * ($value + $previousValue) * ($t - $previousTime)}]
        set previousTime $t
        set previousValue $value
        if {$t >= $stop} {
            break
        }
    }
    expr {$area / ($stop - $start)}
}

# LEVELS
proc measure::drop {nominal lowered least} {
    Numbers [list $nominal $lowered $least]
    set difference [expr {$nominal - $lowered}]
    if {$difference < $least} {
        error "level $lowered is [format %.6g $difference] below $nominal, at least $least is needed"
    }
    return $difference
}

proc measure::largest {list} {
    Numbers $list
    tcl::mathfunc::max {*}$list
}

proc measure::smallest {list} {
    Numbers $list
    tcl::mathfunc::min {*}$list
}

proc measure::spread_pct {list} {
    set low [smallest $list]
    if {$low <= 0} {
        error "spread needs positive values, smallest is $low"
    }
    expr {([largest $list] / double($low) - 1.0) * 100.0}
}

# Sample sigma, from at least two values
proc measure::sigma {list} {
    Numbers $list
    set count [llength $list]
    if {$count < 2} {
        error "a sigma needs at least 2 values, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$list] / double($count)}]
    set sum 0.0
    foreach value $list {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# Magnitude of value against a reference, in percent, both positive
proc measure::deviation_pct {reference value} {
    Numbers [list $reference $value]
    if {$reference <= 0 || $value <= 0} {
        error "intervals must be positive: $reference and $value"
    }
    expr {abs($value / $reference - 1) * 100}
}

# OUTPUT
proc measure::figure {name value} {
    if {![Finite $value]} {
        error "figure $name is not a finite number: \"$value\""
    }
    puts [format "%s = %.6g" $name $value]
}
