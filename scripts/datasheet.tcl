namespace eval datasheet {
    # Benches that simulate no SPICE cell, and those that run the model
    variable without_cells {
        logic_bench "RTL in Icarus"
        logic_reset "RTL in Icarus"
        flow "stock OpenROAD flow"
    }
    variable models {model}
}

# The cells of one run's cells.spice as pairs of name and kind (extracted or
# spice). signoff heads each cell with "* NAME", followed by ", extracted by
# Magic" where it comes from the layout.
proc datasheet::cells {path bench} {
    if {![file isfile $path]} {
        error "no $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines 0] ne "* The cells of bench $bench"} {
        error "$path: not the cells of bench $bench: [lindex $lines 0]"
    }

    set cells {}
    foreach line [lrange $lines 1 end-1] next [lrange $lines 2 end] {
        if {![regexp {^\.subckt\s+(\S+)} $next -> name]
                || ![regexp {^\*\s+(\S+?)(?:,\s+(.*))?$} $line -> label kind]} {
            continue
        }
        if {$label ne $name} {
            error "$path: the cell $name is headed $line"
        }
        switch -- $kind {
            "" {lappend cells [list $name spice]}
            "extracted by Magic" {lappend cells [list $name extracted]}
            default {error "$path: unknown netlist of $name: $kind"}
        }
    }
    return $cells
}

proc datasheet::words {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# What the runs of one bench simulated, in the words of the datasheet's
# "From" column. The kit's standard cells at the logic crossings are its own
# SPICE in every bench, so they are left out of the words.
proc datasheet::source {folder bench} {
    variable without_cells
    variable models

    set runs [glob -nocomplain -types d -directory [file join $folder $bench] *]
    if {[llength $runs] == 0} {
        error "no run of bench $bench in $folder"
    }
    set every {}
    foreach run [lsort $runs] {
        set own {}
        foreach cell [cells [file join $run cells.spice] $bench] {
            if {![string match sky130_fd_sc_* [lindex $cell 0]]} {
                lappend own $cell
            }
        }
        lappend every $own
    }
    set found [lindex $every 0]
    if {[llength [lsort -unique $every]] > 1} {
        error "the runs of bench $bench simulated different cells"
    }

    if {[llength $found] == 0} {
        if {![dict exists $without_cells $bench]} {
            error "bench $bench simulated no cell, and its source is not known"
        }
        return [dict get $without_cells $bench]
    }
    set extracted {}
    set schematic {}
    foreach cell $found {
        lassign $cell name kind
        if {$kind eq "extracted"} {
            lappend extracted $name
        } else {
            lappend schematic $name
        }
    }
    set parts {}
    if {[llength $extracted] > 0} {
        lappend parts "extracted [words $extracted]"
    }
    if {[llength $schematic] > 0} {
        lappend parts "schematic of [words $schematic]"
    }
    set text [join $parts ", "]
    if {$bench in $models} {
        return "model, from the $text"
    }
    return $text
}
