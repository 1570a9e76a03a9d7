package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rawfile.tcl]
source [file join $root scripts measure.tcl]
source [file join $root tests cases rawgen.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nestic-rawfile-[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {expected actual} {
    set tolerance [lindex $expected end]
    set wanted [lrange $expected 0 end-1]
    if {[llength $wanted] != [llength $actual]} {
        return 0
    }
    foreach want $wanted got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near

# SYNTHETIC PLOT
set names {time v(pd) code}
set columns {
    {0.0 1e-9 2e-9 3e-9 4e-9}
    {1.8 1.75 1.7 1.65 1.6}
    {0.0 1.0 2.0 3.0 4.0}
}
set binary [rawgen::write [file join $scratch plain.raw] $names $columns]
set ascii [rawgen::write [file join $scratch plain_ascii.raw] $names $columns -format ascii]

test binary-1 {names and values} -body {
    set data [raw::read $binary]
    list [dict get $data names] [dict get $data points] \
         [raw::vector $data time] [raw::vector $data v(pd)] [raw::vector $data code]
} -result [list $names 5 {*}$columns]

test ascii-1 {names and values} -body {
    set data [raw::read $ascii]
    list [dict get $data names] \
         {*}[lmap name $names {lmap value [raw::vector $data $name] {expr {double($value)}}}]
} -result [list $names {*}$columns]

test names-1 {names come back in lower case} -body {
    set path [rawgen::write [file join $scratch upper.raw] {time V(PD)} [lrange $columns 0 1]]
    dict get [raw::read $path] names
} -result {time v(pd)}

test vector-1 {missing vector} -body {
    raw::vector [raw::read $binary] v(col)
} -returnCodes error -match glob -result {*no vector "v(col)"*time, v(pd), code*}

# BROKEN FILES
test broken-1 {missing file} -body {
    raw::read [file join $scratch absent.raw]
} -returnCodes error -match glob -result {*not found*}

test broken-2 {binary data cut short by one value} -body {
    set path [rawgen::write [file join $scratch cut.raw] $names $columns]
    rawgen::truncate $path 8
    raw::read $path
} -returnCodes error -match glob -result {*holds 14 of 15 values*}

test broken-3 {ascii data cut short} -body {
    set path [rawgen::write [file join $scratch cut_ascii.raw] $names $columns -format ascii]
    rawgen::truncate $path 30
    raw::read $path
} -returnCodes error -match glob -result {*holds 12 of 15 values*}

test broken-4 {header promises more points than written} -body {
    set path [rawgen::write [file join $scratch short.raw] $names $columns -points 6]
    raw::read $path
} -returnCodes error -match glob -result {*holds 15 of 18 values*}

test broken-5 {header without No. Variables} -body {
    set path [rawgen::write [file join $scratch novars.raw] $names $columns -omit {{No. Variables}}]
    raw::read $path
} -returnCodes error -match glob -result {*no 'No. Variables:'*}

test broken-6 {header without No. Points} -body {
    set path [rawgen::write [file join $scratch nopoints.raw] $names $columns -omit {{No. Points}}]
    raw::read $path
} -returnCodes error -match glob -result {*no 'No. Points:'*}

test broken-7 {header without the variable list} -body {
    set path [rawgen::write [file join $scratch nolist.raw] $names $columns -omit Variables]
    raw::read $path
} -returnCodes error -match glob -result {*no 'Variables:'*}

test broken-8 {garbled header line} -body {
    set path [file join $scratch garbled.raw]
    set channel [open $path wb]
    puts $channel "Title: garbled\nNo. Variables: 2\n#### \x01\x02\nNo. Points: 1"
    close $channel
    raw::read $path
} -returnCodes error -match glob -result {*unreadable header line*}

test broken-9 {complex plot} -body {
    set path [rawgen::write [file join $scratch complex.raw] $names $columns -flags complex]
    raw::read $path
} -returnCodes error -match glob -result {*complex plot*}

test broken-10 {header with no data section} -body {
    set path [rawgen::write [file join $scratch nodata.raw] $names $columns]
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $text 0 [string first Binary: $text]-1]
    close $channel
    raw::read $path
} -returnCodes error -match glob -result {*no Binary: or Values: section*}

test broken-11 {non-numeric point count} -body {
    set path [rawgen::write [file join $scratch badpoints.raw] $names $columns -points many]
    raw::read $path
} -returnCodes error -match glob -result {*bad point count*}

test broken-12 {header promises one variable more than it lists} -body {
    set path [rawgen::write [file join $scratch morevars.raw] $names $columns -variables 4]
    raw::read $path
} -returnCodes error -match glob -result {*promises 4 variables and lists 3*}

test broken-13 {header promises one variable fewer than it lists} -body {
    set path [rawgen::write [file join $scratch fewervars.raw] $names $columns -variables 2]
    raw::read $path
} -returnCodes error -match glob -result {*promises 2 variables and lists 3*}

# SECOND PLOT
# ngspice appends each further plot with its own header, and only the first
# is read.
proc twoPlots {name first second args} {
    global scratch names columns
    set path [rawgen::write [file join $scratch $name.raw] $names $columns -format ascii {*}$first]
    set other [rawgen::write [file join $scratch ${name}_second.raw] $names \
        [lmap column $columns {lmap value $column {expr {$value + 100.0}}}] -format ascii {*}$second]
    set channel [open $other rb]
    set text [read $channel]
    close $channel
    set channel [open $path ab]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test second-plot-1 {ascii file with a second plot reads the first} -body {
    set data [raw::read [twoPlots two {} {}]]
    list [dict get $data points] \
         {*}[lmap name $names {lmap value [raw::vector $data $name] {expr {double($value)}}}]
} -result [list 5 {*}$columns]

test second-plot-2 {a first plot cut short takes no values from the second} -body {
    raw::read [twoPlots short_first {-points 6} {}]
} -returnCodes error -match glob -result {*holds 15 of 18 values*}

# NGSPICE OUTPUT
# ngspice writes into the folder it runs in, so it is started in the scratch
# folder. A missing ngspice is an error here, not a skipped test.
proc runRamp {} {
    global root scratch
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    file delete [file join $scratch ramp.raw] [file join $scratch ramp_ascii.raw]
    set home [pwd]
    cd $scratch
    try {
        exec ngspice -b [file join $root tests cases ramp.sp] 2>@1
    } finally {
        cd $home
    }
    raw::read [file join $scratch ramp.raw]
}

test ngspice-1 {binary raw file of ramp.sp} -body {
    set data [runRamp]
    set points [dict get $data points]
    list [dict get $data names] [expr {$points > 100}] \
         [expr {[llength [raw::vector $data v(out)]] == $points}]
} -result {{time v(in) v(out)} 1 1}

test ngspice-2 {PWL ramp crossings} -body {
    set data [runRamp]
    measure::crossings [raw::vector $data time] [raw::vector $data v(in)] 0.45 either
} -match near -result {25e-9 175e-9 1e-12}

test ngspice-3 {RC step crosses half at tau ln 2} -body {
    set data [runRamp]
    measure::crossing [raw::vector $data time] [raw::vector $data v(out)] 0.9 rise 1
} -match near -result [list [expr {20.0005e-9 + 10e-9 * log(2.0)}] 2e-12]

test ngspice-4 {ascii copy agrees with the binary file} -body {
    set binaryData [runRamp]
    set asciiData [raw::read [file join $scratch ramp_ascii.raw]]
    set worst 0.0
    foreach name {time v(in) v(out)} {
        foreach a [raw::vector $binaryData $name] b [raw::vector $asciiData $name] {
            set worst [expr {max($worst, abs($a - $b) / max(abs($a), 1e-15))}]
        }
    }
    list [dict get $asciiData names] [expr {$worst < 1e-13}]
} -result {{time v(in) v(out)} 1}

# LARGE FILE
test large-1 {500000 points of 8 vectors read whole} -body {
    set points 500000
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        set t [expr {$point * 1e-12}]
        lappend rows $t 1.8 [expr {1.8 - $t * 1e6}] 0.9 0.0 1.0 2.0 [expr {$point % 16}]
    }
    set path [file join $scratch large.raw]
    set channel [open $path wb]
    puts -nonewline $channel "Title: large\nPlotname: Transient Analysis\nFlags: real\n"
    puts -nonewline $channel "No. Variables: 8\nNo. Points: $points\nVariables:\n"
    foreach index {0 1 2 3 4 5 6 7} name {time v(vdd) v(pd) v(ref) v(a) v(b) v(c) code} {
        puts -nonewline $channel "\t$index\t$name\tvoltage\n"
    }
    puts -nonewline $channel "Binary:\n[binary format q* $rows]"
    close $channel
    unset rows

    set start [clock milliseconds]
    set data [raw::read $path]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "large.raw read in $seconds s"
    list [llength [raw::vector $data code]] \
         [lindex [raw::vector $data code] end] [lindex [raw::vector $data v(pd)] end]
} -match glob -result {500000 15.0 1.30000*}

file delete -force $scratch
cleanupTests
