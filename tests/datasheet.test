package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]

set cases [file join $root tests cases datasheet]
set scratch [makeDirectory datasheet_cases]

# A spec folder in the scratch folder with one run of each bench given, as
# pairs of bench and cells.spice text. An empty text leaves the file out.
proc spec_folder {name runs} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    set index 0
    foreach {bench text} $runs {
        set run [file join $folder $bench tt_27c_1v80_run_[incr index]]
        file mkdir $run
        if {$text ne ""} {
            set handle [open [file join $run cells.spice] w]
            puts -nonewline $handle $text
            close $handle
        }
    }
    return $folder
}

proc case_text {bench run} {
    set handle [open [file join $::cases $bench $run cells.spice]]
    set text [read $handle]
    close $handle
    return $text
}

# KNOWN ANSWERS
test source-1 {two runs of the extracted channel, the kit buffer left out} -body {
    datasheet::source $cases noise
} -result {extracted channel}

test source-2 {extracted leaves, named in the order of the netlist} -body {
    datasheet::source $cases bias_step
} -result {extracted bias, pd_cap, preamp and gain_stage}

test source-3 {one leaf extracted and two from their schematics} -body {
    datasheet::source $cases preamp_dc
} -result {extracted bias, schematic of preamp and gain_stage}

test source-4 {the model bench names what it characterised} -body {
    datasheet::source $cases model
} -result {model, from the extracted channel}

test source-5 {a bench with no SPICE cell takes its known source} -body {
    datasheet::source $cases logic_reset
} -result {RTL in Icarus}

test cells-1 {each cell with its kind} -body {
    datasheet::cells [file join $cases preamp_dc ss_0c_1v62 cells.spice] preamp_dc
} -result {{bias extracted} {preamp spice} {gain_stage spice} {sky130_fd_sc_hd__buf_1 spice}}

# MISSING OR GARBLED RUNS
test source-6 {a run folder without cells.spice fails} -body {
    datasheet::source [spec_folder missing [list noise [case_text noise tt_27c_1v80_vref_0.6] noise ""]] noise
} -returnCodes error -match glob -result {no */cells.spice}

test source-7 {a bench with no run fails} -body {
    datasheet::source $cases startup
} -returnCodes error -match glob -result {no run of bench startup in *}

test source-8 {runs that simulated different netlists fail, in both orders} -body {
    set channel [case_text noise tt_27c_1v80_vref_0.6]
    set leaves [string map {"bench bias_step" "bench noise"} [case_text bias_step tt_27c_1v80]]
    list [catch {datasheet::source [spec_folder mixed_1 [list noise $channel noise $leaves]] noise} first] \
        [catch {datasheet::source [spec_folder mixed_2 [list noise $leaves noise $channel]] noise} second] \
        [string match "*simulated different cells*" $first] [string match "*simulated different cells*" $second]
} -result {1 1 1 1}

test source-9 {a run with no own cell beside one with the channel fails, in both orders} -body {
    set channel [case_text noise tt_27c_1v80_vref_0.6]
    set none "* The cells of bench noise"
    list [catch {datasheet::source [spec_folder none_1 [list noise $none noise $channel]] noise} first] \
        [catch {datasheet::source [spec_folder none_2 [list noise $channel noise $none]] noise} second] \
        [string match "*simulated different cells*" $first] [string match "*simulated different cells*" $second]
} -result {1 1 1 1}

test source-10 {the cells of another bench fail} -body {
    datasheet::source [spec_folder other [list noise [case_text bias_step tt_27c_1v80]]] noise
} -returnCodes error -match glob -result {*not the cells of bench noise*}

test source-11 {a netlist kind that is not known fails} -body {
    set text [string map {"extracted by Magic" "extracted with RC"} [case_text noise tt_27c_1v80_vref_0.6]]
    datasheet::source [spec_folder kind [list noise $text]] noise
} -returnCodes error -match glob -result {*unknown netlist of channel: extracted with RC}

test source-12 {a label that names another cell than its subcircuit fails} -body {
    set text [string map {"* channel, extracted" "* preamp, extracted"} [case_text noise tt_27c_1v80_vref_0.6]]
    datasheet::source [spec_folder label [list noise $text]] noise
} -returnCodes error -match glob -result {*the cell channel is headed * preamp, extracted by Magic}

test source-13 {a bench with no cell and no known source fails} -body {
    datasheet::source [spec_folder empty [list startup "* The cells of bench startup"]] startup
} -returnCodes error -result {bench startup simulated no cell, and its source is not known}

test source-14 {an empty cells.spice fails} -body {
    datasheet::source [spec_folder blank [list noise "\n"]] noise
} -returnCodes error -match glob -result {*not the cells of bench noise*}

# THE GENERATOR
# The "From" cell of each row of the table, the second to last line of
# the row
proc from_lines {folder} {
    set output [exec [info nameofexecutable] [file join $::root scripts datasheet_table.tcl] case \
                    $folder [file join $::cases rows.toml] 2>@1]
    set found {}
    foreach row [lrange [split [string map [list "\n   * - " \x1f] $output] \x1f] 2 end] {
        lappend found [string range [lindex [split $row \n] end-1] 7 end]
    }
    return $found
}

test table-1 {the table names each row's netlists from its bench's runs} -body {
    from_lines $cases
} -result {{extracted channel} {extracted bias, pd_cap, preamp and gain_stage}}

test table-2 {the table fails when a run of one of its benches has no cells.spice} -body {
    set folder [file join $scratch table]
    file delete -force $folder
    file copy $cases $folder
    file delete [file join $folder bias_step tt_27c_1v80 cells.spice]
    from_lines $folder
} -returnCodes error -match glob -result {no */bias_step/tt_27c_1v80/cells.spice*}

cleanupTests
