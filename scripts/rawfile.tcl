namespace eval raw {}

proc raw::read {path} {
    if {![file isfile $path]} {
        error "raw file $path not found"
    }
    set channel [open $path rb]
    try {
        # HEADER
        set header [dict create]
        set names {}
        set inVariables 0
        set format ""
        while {[gets $channel line] >= 0} {
            set line [string trimright $line \r]
            if {$line in {Binary: Values:}} {
                set format [string trimright $line :]
                break
            }
            if {$inVariables && [regexp {^\s+\d+\s+(\S+)} $line -> name]} {
                lappend names [string tolower $name]
                continue
            }
            set inVariables 0
            if {[string trim $line] eq ""} {
                continue
            }
            if {![regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
                error "$path: unreadable header line \"$line\""
            }
            if {$key eq "Variables"} {
                set inVariables 1
                dict set header Variables 1
                continue
            }
            dict set header $key [string trim $value]
        }
        set content [::read $channel]
    } finally {
        close $channel
    }

    # HEADER CHECKS
    foreach key {{No. Variables} {No. Points} Variables} {
        if {![dict exists $header $key]} {
            error "$path: header has no '$key:' entry"
        }
    }
    set count [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is integer -strict $count] || $count < 1} {
        error "$path: bad variable count \"$count\""
    }
    if {![string is integer -strict $points] || $points < 0} {
        error "$path: bad point count \"$points\""
    }
    if {[llength $names] != $count} {
        error "$path: header promises $count variables and lists [llength $names]"
    }
    if {[dict exists $header Flags] && "complex" in [string tolower [dict get $header Flags]]} {
        error "$path: complex plot, only real plots are read"
    }
    if {$format eq ""} {
        error "$path: no Binary: or Values: section"
    }

    # DATA
    set total [expr {$count * $points}]
    if {$format eq "Binary"} {
        set available [expr {[string length $content] / 8}]
        if {$available < $total} {
            error "$path: data section holds $available of $total values"
        }
        binary scan $content q$total values
    } else {
        # Only the first plot is read, so the text stops at a following header.
        set text $content
        if {[regexp -indices {\n[A-Z][A-Za-z. ]*:} $text next]} {
            set text [string range $text 0 [lindex $next 0]]
        }
        set tokens [regexp -all -inline {\S+} $text]
        set stride [expr {$count + 1}]
        if {[llength $tokens] < $points * $stride} {
            set available [expr {[llength $tokens] / $stride * $count}]
            error "$path: data section holds $available of $total values"
        }
        set values {}
        for {set index 0} {$index < $points * $stride} {incr index} {
            set token [lindex $tokens $index]
            if {$index % $stride == 0} {
                continue
            }
            if {![string is double -strict $token]} {
                error "$path: bad value \"$token\" in data section"
            }
            lappend values $token
        }
    }
    unset content

    # SPLIT INTO VECTORS
    set vectors [dict create]
    foreach name $names column [Split $count $values] {
        dict set vectors $name $column
    }

    dict create \
        title [expr {[dict exists $header Title] ? [dict get $header Title] : ""}] \
        plotname [expr {[dict exists $header Plotname] ? [dict get $header Plotname] : ""}] \
        points $points names $names vectors $vectors
}

# Builds and runs a lambda with one loop variable per column, because a
# compiled foreach is several times faster than indexing the flat list.
proc raw::Split {count values} {
    set loopVariables {}
    set setup {}
    set body {}
    set result list
    for {set column 0} {$column < $count} {incr column} {
        lappend loopVariables value$column
        append setup "set column$column {}\n"
        append body "lappend column$column \$value$column\n"
        append result " \$column$column"
    }
    apply [list values "${setup}foreach {$loopVariables} \$values {\n$body}\n$result"] $values
}

proc raw::vector {data name} {
    set key [string tolower $name]
    if {![dict exists $data vectors $key]} {
        error "no vector \"$name\" in raw data, it holds: [join [dict get $data names] {, }]"
    }
    dict get $data vectors $key
}
