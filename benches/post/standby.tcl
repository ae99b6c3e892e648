source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] sequencer.tcl]

sequencer::check_cosim_log [file join $env(SIGNOFF_DIR) run.log]
set values [measure::read_values [file join $env(SIGNOFF_DIR) measures.txt]]

measure::print current_ua [expr {1e6 * [measure::standby_current $values]}]
measure::print vdd_ua [expr {-1e6 * [measure::value $values vdd_current]}]
measure::print vddl_ua [expr {-1e6 * [measure::value $values vddl_current]}]
