source [file join [pwd] benches model_runs.tcl]

conversion::guard {
    set pipe [model_runs::transistor_start 1e-9]
    characterise::run $model_runs::directory

    # The agreement is taken with the model's comparator noise off, because
    # the transistor run has none and the mean of eight noisy conversions
    # moves by about 0.07% from seed to seed at tt_27c_1v80, more than the
    # agreement itself. That mean is still printed, and the dark and bright
    # runs keep their noise.
    set quiet [model_runs::model {{0 1 1e-9}} model_quiet.log +no_noise]
    set model [model::mean [model::at_current $quiet 1e-9] interval]
    set records [model_runs::model {{0 8 1e-9} {0 1 1e-8} {0 1 0}}]
    set noisy [model::mean [model::at_current $records 1e-9] interval]
    set transistor [model_runs::transistor_interval $pipe]
    measure::figure transistor_interval_us [expr {$transistor * 1e6}]
    measure::figure model_interval_us [expr {$model * 1e6}]
    measure::figure model_noisy_interval_us [expr {$noisy * 1e6}]
    measure::figure interval_error_pct [model::interval_error_pct $model $transistor]

    set bright [model::mean [model::at_current $records 1e-8] interval]
    set dark [model::mean [model::at_current $records 0] interval]
    measure::figure dark_interval_ms [expr {$dark * 1e3}]
    measure::figure dynamic_range_db [model::dynamic_range_db $dark $bright]
}
