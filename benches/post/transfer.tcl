source [file join [file dirname [info script]] measure.tcl]

set values [measure::read_values [file join $env(SIGNOFF_DIR) measures.txt]]
set range_h $env(SIGNOFF_RANGE_H)

set samples [lmap signal [measure::series $values col_signal] reset [measure::series $values col_reset] \
        early [measure::series $values vout_early] late [measure::series $values vout_late] {
    list [expr {$reset - $signal}] $early $late
}]
set flags [measure::series $values flag]
if {[llength $samples] != 11 || [llength $flags] != 11} {
    error "the transfer deck wrote [llength $samples] rows, not 8 with the knee and 3 linear"
}
set worst [measure::sampled_transfer_error [lrange $samples 0 7] $range_h]
set linear [measure::linear_error [lrange $samples 8 10] [lrange $flags 8 10] $range_h $env(SIGNOFF_VDD)]

# zero-input output less the reference, the offset that shifts the first segment
set zero [lindex [measure::series $values vout_early] 0]
set reference [lindex [measure::series $values vref_level] 0]

measure::print err_pct $worst
measure::print linear_err_pct $linear
measure::print voff_mv [expr {1000.0 * ($zero - $reference)}]
