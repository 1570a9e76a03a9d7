foreach name {RESULTS_DIR SEQUENCER_SDC SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set results $::env(RESULTS_DIR)

# LIBRARIES AND LAYOUT
define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db [file join $results 6_final.odb]
read_spef [file join $results 6_final.spef]

# CONSTRAINTS
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# SLACK
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [sta::worst_slack -max -corner $corner]"
    puts "hold_slack_${corner}_ns = [sta::worst_slack -min -corner $corner]"
}
