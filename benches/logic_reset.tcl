source [file join [file dirname [file normalize [info script]]] icarus.tcl]

namespace eval logic_reset {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable finished "logic_reset finished"
}

# The testbench must have reached its last line and printed the count
# exactly once.
proc logic_reset::figure {text} {
    variable finished
    if {[lsearch -exact [split $text \n] $finished] < 0} {
        error "the testbench stopped before its end"
    }
    set matches [regexp -all -inline -line {^unknown_outputs = (\S*)$} $text]
    if {[llength $matches] == 0} {
        error "no unknown_outputs line"
    }
    if {[llength $matches] > 2} {
        error "unknown_outputs is printed more than once"
    }
    set value [lindex $matches 1]
    if {![string is entier -strict $value] || $value < 0} {
        error "unknown_outputs is not a count: $value"
    }
    return $value
}

proc logic_reset::main {} {
    variable here
    variable root

    set sources [list [file join $here logic_reset.sv]]
    foreach module {sequencer counter synchroniser} {
        lappend sources [file join $root rtl $module.sv]
    }
    set output [icarus::simulate [icarus::folder $root logic_reset] logic_reset $sources]
    puts "unknown_outputs = [figure $output]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic_reset::main} message]} {
        puts stderr "logic_reset: $message"
        exit 1
    }
}
