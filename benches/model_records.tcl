source [file join [pwd] benches model_runs.tcl]

set record [lindex $argv 0]
if {$record ni {transfer spread}} {
    puts stderr "usage: tclsh benches/model_records.tcl transfer|spread"
    exit 1
}

# Photocurrents of the transfer: dark, then four a decade from 100 fA to 10 nA
proc transfer_currents {} {
    set currents {0}
    for {set step 0} {$step <= 20} {incr step} {
        lappend currents [format %.4e [expr {1e-13 * 10 ** ($step / 4.0)}]]
    }
    return $currents
}

conversion::guard {
    switch -- $record {
        transfer {
            characterise::run $model_runs::directory
            set records [model_runs::model [lmap current [transfer_currents] {list 0 1 $current}]]
            set bright [model::mean [model::at_current $records 1e-8] interval]
            set dark [model::mean [model::at_current $records 0] interval]
            set products {}
            foreach current {1e-9 1.7783e-9 3.1623e-9 5.6234e-9 1e-8} {
                lappend products [expr {[model::mean [model::at_current $records $current] interval] * $current}]
            }
            measure::figure dark_interval_ms [expr {$dark * 1e3}]
            measure::figure dynamic_range_db [model::dynamic_range_db $dark $bright]
            measure::figure linearity_pct [measure::spread_pct $products]
        }
        spread {
            # Ten mismatch draws of the block runs give the sigmas, and a
            # thousand pixels are drawn from them in the model.
            # The fixed pattern is taken with the comparator noise off, and
            # one frame of the same pixels with it on.
            characterise::run $model_runs::directory -samples 10
            foreach {name log options} {{} model.log {+no_noise} _with_noise model_with_noise.log {}} {
                set intervals {}
                set singles {}
                foreach record [model_runs::model {{1000 1 1e-8}} $log {*}$options] {
                    if {![dict get $record converted]} {
                        error "no figure: pixel [dict get $record pixel] did not convert"
                    }
                    lappend intervals [dict get $record interval]
                    lappend singles [dict get $record first]
                }
                measure::figure pixels$name [llength $intervals]
                measure::figure spread${name}_pct [expr {[model::spread $intervals] * 100}]
                measure::figure single_spread${name}_pct [expr {[model::spread $singles] * 100}]
            }
        }
    }
}
