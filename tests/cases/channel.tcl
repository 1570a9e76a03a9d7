source [file join [file dirname [info script]] rawgen.tcl]

namespace eval channel {
    # pd slope of 10 nA on 60 fF, in V/s
    variable slope [expr {-10e-9 / 60e-15}]
}

# One synthetic channel run on a 1 ns grid up to -stop. rst falls at
# 2.0005 us, comp falls at the listed times and rises 60 ns later (the last
# fall stays low), glitches are 5 ns low pulses, and done, early and stuck
# are 0 V or 1 V. sel rises 46 ns after the first fall unless -switch says
# otherwise. -pd and -supply are expressions in $t for v(pd) and i(vdd);
# -omit leaves vectors out.
proc channel::write {path falls args} {
    variable slope
    set options [dict merge [dict create -code 120 -done 1 -early 0 -stuck 0 -glitch {} \
        -reset 1.0 -pd {} -switch {} -supply -5e-6 -stop 6e-6 -omit {}] $args]
    set glitches [dict get $options -glitch]
    set last [lindex $falls end]
    set switch [dict get $options -switch]
    if {$switch eq {} && [llength $falls] > 0} {
        set switch [expr {[lindex $falls 0] + 46e-9}]
    }
    set pdExpression [dict get $options -pd]
    if {$pdExpression eq {}} {
        set pdExpression [string map [list RESET [dict get $options -reset] SLOPE $slope] \
            {$t < 2e-6 ? RESET : RESET + SLOPE * ($t - 2e-6)}]
    }
    set pdLevel [list t [list expr $pdExpression]]
    set supplyLevel [list t [list expr [dict get $options -supply]]]

    set names {time v(rst) v(comp) v(pd) v(done) v(early) v(stuck) v(code) v(xchannel.vsel) v(sel) i(vdd)}
    foreach name $names {
        set column($name) {}
    }
    set steps [expr {int(round([dict get $options -stop] / 1e-9))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set t [expr {$step * 1e-9}]
        set finished [expr {$t > $last + 50e-9}]
        set level 1.8
        foreach fall $falls {
            set width [expr {$fall eq $last ? 1 : 60e-9}]
            if {$t >= $fall && $t < $fall + $width} {
                set level 0.0
            }
        }
        foreach fall $glitches {
            if {$t >= $fall && $t < $fall + 5e-9} {
                set level 0.0
            }
        }
        lappend column(time) $t
        lappend column(v(rst)) [expr {$t < 2e-6 ? 1.8 : ($t >= 2.001e-6 ? 0.0 : 1.8 * (2.001e-6 - $t) / 1e-9)}]
        lappend column(v(comp)) $level
        lappend column(v(pd)) [apply $pdLevel $t]
        lappend column(v(done)) [expr {$finished ? [dict get $options -done] : 0}]
        lappend column(v(early)) [dict get $options -early]
        lappend column(v(stuck)) [expr {$switch ne {} && $t > $switch + 300e-9 ? [dict get $options -stuck] : 0}]
        lappend column(v(code)) [expr {$finished ? [dict get $options -code] : 0}]
        lappend column(v(xchannel.vsel)) [expr {$switch ne {} && $t >= $switch ? 0.2 : 0.6}]
        lappend column(v(sel)) [expr {$switch ne {} && $t >= $switch ? 1.8 : 0.0}]
        lappend column(i(vdd)) [apply $supplyLevel $t]
    }

    set kept {}
    set columns {}
    foreach name $names {
        if {$name ni [dict get $options -omit]} {
            lappend kept $name
            lappend columns $column($name)
        }
    }
    rawgen::write $path $kept $columns
}
