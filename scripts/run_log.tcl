proc rst_escape {text} {
    string map {* \\* ` \\` | \\|} $text
}

proc read_log {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set runs {}
    set rows {}
    set other {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^row (\S+), (.*)$} $line -> row rest]} {
            lappend rows $row $rest
        } elseif {[regexp {^(\S+) ([a-z]{2}_\d+c_\dv\d\d\S*)((?: \S+=\S+)*): (.*)$} $line -> bench corner at figures]} {
            lappend runs [list $corner [string trim $at] $figures]
        } else {
            lappend other $line
        }
    }
    if {[llength $runs] == 0} {
        error "$path: no run line"
    }
    list $runs $rows $other
}

# One section of a record: a table of every run's figures, then the rows
# and any other line of the log.
proc print_log {log} {
    set name [file rootname [file tail $log]]
    lassign [split [string map {-- \x1f} $name] \x1f] config bench
    if {[catch {read_log $log} parsed]} {
        puts stderr $parsed
        exit 1
    }
    lassign $parsed runs rows other
    set title "$bench ($config)"
    puts $title
    puts [string repeat - [string length $title]]
    puts ""
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts "   :widths: 25 75"
    puts ""
    puts "   * - Corner"
    puts "     - Figures"
    foreach run $runs {
        lassign $run corner at figures
        set where $corner
        if {$at ne ""} {
            append where " ($at)"
        }
        puts "   * - [rst_escape $where]"
        puts "     - [rst_escape $figures]"
    }
    puts ""
    if {[llength $rows] > 0} {
        puts "Rows:"
        puts ""
        foreach {row rest} $rows {
            puts "- ``$row``, [rst_escape $rest]"
        }
        puts ""
    }
    foreach line $other {
        puts "[rst_escape $line]"
        puts ""
    }
}
