set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}

# Every file runs in its own tclsh, so an error while sourcing one stops
# that file only. Its tcltest summary line gives the counts, and a file
# that ends without one counts as one failure.
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
              $output -> total filePassed fileSkipped fileFailed]} {
        incr failed
        lappend broken $name
        continue
    }
    incr passed $filePassed
    incr skipped $fileSkipped
    incr failed $fileFailed
    if {$status && $fileFailed == 0} {
        incr failed
        lappend broken $name
    }
}

if {[llength $broken] > 0} {
    puts "no tcltest summary or abnormal exit: [join $broken {, }]"
}
# A skipped test did not run, so it fails the run as well.
if {$skipped > 0} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
