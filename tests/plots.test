package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]
source [file join $root tests cases rawgen.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nestic-plots-[pid]]
file delete -force $scratch
file mkdir $scratch

# Expected result is a list of numbers followed by the tolerance.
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

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc records {text} {
    model::records $text
}

# MODEL OUTPUT
set transfer_output {conversion 0 0 0.000000e+00 1.000000000e-01 2.000000000e-01 5000000 0 0 1
conversion 0 0 1.000000e-10 9.000000000e-05 1.800000000e-04 4500 0 0 1
conversion 0 0 1.000000e-09 1.100000000e-05 2.200000000e-05 550 0 0 1
conversion 0 0 1.000000e-08 1.000000000e-06 2.000000000e-06 50 0 0 1
end of runs
model_tb.sv:91: $finish called at 1 (1ps)}

test plots-1.1 {model output is read from its file} -body {
    llength [plot::model_records [write_text transfer.log $transfer_output]]
} -result 4

test plots-1.2 {a missing model output fails} -body {
    plot::model_records [file join $scratch absent.log]
} -returnCodes error -match glob -result {*not found}

test plots-1.3 {a model output cut before its last line fails} -body {
    plot::model_records [write_text cut.log [join [lrange [split $transfer_output \n] 0 2] \n]]
} -returnCodes error -match glob -result {*no "end of runs"*}

test plots-1.4 {a model output without records fails} -body {
    plot::model_records [write_text empty.log "end of runs"]
} -returnCodes error -match glob -result {*holds no conversion or failed records}

test plots-1.5 {a failed line with a garbled photocurrent fails} -body {
    plot::model_records [write_text garbled.log "failed 0 0 1e-9x trips=1\nend of runs"]
} -returnCodes error -match glob -result {not a finite number*}

# TRANSFER
test plots-2.1 {deviation from 10 nA in percent, longer interval positive} -body {
    lmap point [dict get [plot::transfer [records $transfer_output]] points] {lindex $point 2}
} -match near -result {-10.0 10.0 0.0 1e-9}

test plots-2.2 {dark interval is returned apart from the points} -body {
    set transfer [plot::transfer [records $transfer_output]]
    list [dict get $transfer dark] [lmap point [dict get $transfer points] {lindex $point 0}]
} -result {0.1 {1.000000e-10 1.000000e-09 1.000000e-08}}

test plots-2.3 {repeated runs at one current are averaged} -body {
    set text [string map {"end of runs" "conversion 0 1 1.000000e-09 1.300000000e-05 2.2e-05 650 0 0 1\nend of runs"} \
        $transfer_output]
    lrange [lindex [dict get [plot::transfer [records $text]] points] 1] 1 2
} -match near -result {1.2e-05 20.0 1e-9}

test plots-2.4 {an output without its dark record fails} -body {
    plot::transfer [records [join [lrange [split $transfer_output \n] 1 end] \n]]
} -returnCodes error -match glob -result {no dark record*}

test plots-2.5 {a failed dark conversion fails} -body {
    set text [lreplace [split $transfer_output \n] 0 0 "failed 0 0 0.000000e+00 trips=1 done=0 early=0 stuck=0"]
    plot::transfer [records [join $text \n]]
} -returnCodes error -match glob -result {no figure: the model did not convert at 0*}

test plots-2.6 {an output without the 10 nA reference fails} -body {
    plot::transfer [records [join [lreplace [split $transfer_output \n] 3 3] \n]]
} -returnCodes error -match glob -result {no record at the reference*}

# SPREAD
test plots-3.1 {values normalised to their mean in percent} -body {
    plot::normalised_pct {1.0 2.0 3.0}
} -match near -result {-50.0 0.0 50.0 1e-9}

test plots-3.2 {histogram bins centred on multiples of the width, empty bins kept} -body {
    plot::histogram {-0.26 -0.24 0.0 0.1 0.74 1.6} 0.5
} -result {{-0.5 1} {0.0 3} {0.5 1} {1.0 0} {1.5 1}}

test plots-3.3 {bin width is Scott's width taken down to 1-2-5} -body {
    list [plot::bin_width {-1.0 1.0}] [plot::bin_width {-10.0 10.0}] [plot::bin_width {-0.1 0.1}]
} -match near -result {2.0 20.0 0.2 1e-12}

test plots-3.4 {sigma over mean of both intervals} -body {
    set text "conversion 0 0 1e-8 0.9e-6 1.5e-6 45 0 0 1
conversion 1 0 1e-8 1.0e-6 1.0e-6 50 0 0 1
conversion 2 0 1e-8 1.1e-6 0.5e-6 55 0 0 1
end of runs"
    set spread [plot::spread [records $text]]
    list [dict get $spread interval sigma_pct] [dict get $spread first sigma_pct]
} -match near -result {10.0 50.0 1e-9}

test plots-3.5 {a pixel that failed fails the spread} -body {
    plot::spread [records "conversion 0 0 1e-8 1e-6 1e-6 50 0 0 1
failed 1 0 1e-8 trips=1 done=0 early=0 stuck=0
conversion 2 0 1e-8 1.1e-6 1.2e-6 55 0 0 1
end of runs"]
} -returnCodes error -match glob -result {pixel 1 did not convert*}

test plots-3.6 {pixels at two photocurrents fail the spread} -body {
    plot::spread [records "conversion 0 0 1e-8 1e-6 1e-6 50 0 0 1
conversion 1 0 1e-9 1e-5 1e-5 500 0 0 1
end of runs"]
} -returnCodes error -match glob -result {a spread is taken at one photocurrent*}

# NOISE SPECTRUM
proc spectrum_file {name spectrum args} {
    rawgen::write [file join $::scratch $name] {frequency inoise_spectrum} [list {1e4 1e6 1e8} $spectrum] {*}$args
}

test plots-4.1 {density in nV/sqrt(Hz), reference from the file name} -body {
    set spectrum [plot::noise_spectrum [spectrum_file noise_vref_0.6.raw {5e-8 4e-8 6e-8}]]
    concat [dict get $spectrum vref] [dict get $spectrum density]
} -match near -result {0.6 50.0 40.0 60.0 1e-9}

test plots-4.2 {a file not named after its reference fails} -body {
    plot::noise_spectrum [spectrum_file noise.raw {5e-8 4e-8 6e-8}]
} -returnCodes error -match glob -result {*name does not give the reference*}

test plots-4.3 {a truncated file fails} -body {
    set path [spectrum_file noise_vref_0.2.raw {5e-8 4e-8 6e-8}]
    rawgen::truncate $path 8
    plot::noise_spectrum $path
} -returnCodes error -match glob -result {*data section holds*}

test plots-4.4 {a spectrum holding nan fails} -body {
    plot::noise_spectrum [spectrum_file noise_vref_0.2.raw {5e-8 NaN 6e-8}]
} -returnCodes error -match glob -result {not a finite number*}

test plots-4.5 {a spectrum short of 10 kHz to 100 MHz fails} -body {
    set path [file join $scratch noise_vref_0.2.raw]
    rawgen::write $path {frequency inoise_spectrum} {{1e5 1e6 1e8} {5e-8 4e-8 6e-8}}
    plot::noise_spectrum $path
} -returnCodes error -match glob -result {*spans 100000.0 to 100000000.0 Hz, not 1e4 to 1e8 Hz}

test plots-4.6 {a file without the input-referred spectrum fails} -body {
    set path [file join $scratch noise_vref_0.2.raw]
    rawgen::write $path {frequency onoise_spectrum} {{1e4 1e6 1e8} {5e-8 4e-8 6e-8}}
    plot::noise_spectrum $path
} -returnCodes error -match glob -result {no vector "inoise_spectrum"*}

test plots-4.7 {both trip points, the first trip first} -body {
    set low [spectrum_file noise_vref_0.2.raw {5e-8 4e-8 6e-8}]
    set high [spectrum_file noise_vref_0.6.raw {5e-8 4e-8 6e-8}]
    lmap spectrum [plot::noise_spectra [list $low $high]] {dict get $spectrum vref}
} -result {0.6 0.2}

test plots-4.8 {one trip point alone fails} -body {
    plot::noise_spectra [list [spectrum_file noise_vref_0.6.raw {5e-8 4e-8 6e-8}]]
} -returnCodes error -match glob -result {spectra at references 0.6 V, the figure needs exactly 0.6, 0.2 V}

# GNUPLOT
test plots-5.1 {a quote inside a title is doubled} -body {
    plot::quote "it's tt_27c_1v80"
} -result {'it''s tt_27c_1v80'}

test plots-5.2 {tick steps from 1-2-5} -body {
    list [plot::tick_step 50 5] [plot::tick_step 7 5] [plot::tick_step 0.3 5]
} -match near -result {10.0 2.0 0.1 1e-12}

test plots-5.3 {tables are never placed in doc} -body {
    plot::data_path [file join $root doc noise_density.png] .dat
} -returnCodes error -match glob -result {*write the PNG under*}

# SCRIPTS
# These fail before gnuplot is started.
test plots-6.1 {a truncated model output exits non-zero and writes no PNG} -body {
    set png [file join $scratch transfer.png]
    set status [catch {exec [info nameofexecutable] [file join $root scripts plot_transfer.tcl] \
        [write_text cut.log [join [lrange [split $transfer_output \n] 0 2] \n]] $png "tt_27c_1v80, model"} message]
    list $status [file exists $png] [string match {*no "end of runs"*} $message]
} -result {1 0 1}

test plots-6.2 {a missing raw file exits non-zero and writes no PNG} -body {
    set png [file join $scratch noise_density.png]
    set status [catch {exec [info nameofexecutable] [file join $root scripts plot_noise.tcl] \
        [file join $scratch absent noise_vref_0.6.raw] [spectrum_file noise_vref_0.2.raw {5e-8 4e-8 6e-8}] \
        $png "tt_27c_1v80, extracted"} message]
    list $status [file exists $png] [string match {*not found*} $message]
} -result {1 0 1}

test plots-6.3 {a missing title is a usage error} -body {
    catch {exec [info nameofexecutable] [file join $root scripts plot_spread.tcl] a.log b.png} message
    string match {usage:*} $message
} -result 1

file delete -force $scratch
cleanupTests
