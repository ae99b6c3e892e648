source [file join [file dirname [info script]] measure.tcl]

set values [measure::read_values [file join $env(SIGNOFF_DIR) measures.txt]]
set range_h $env(SIGNOFF_RANGE_H)

# rows: full scale just after the wake, dark, below the knee
set samples [lmap signal [measure::series $values col_signal] reset [measure::series $values col_reset] \
        early [measure::series $values vout_early] late [measure::series $values vout_late] {
    list [expr {$reset - $signal}] $early $late
}]
if {[llength $samples] != 3} {
    error "expected three rows, found [llength $samples]"
}
set swings [lmap sample $samples {lindex $sample 0}]
set worst [measure::sampled_transfer_error $samples $range_h]

# the first row after the wake alone, against the dark row
set wake [measure::sampled_transfer_error [lrange $samples 0 1] $range_h]
set zero [lindex [measure::series $values vout_early] 1]
set reference [lindex [measure::series $values vref_level] 1]
set full [lindex $swings 0]

measure::print err_pct $worst
measure::print wake_err_pct $wake
# the dark row's output less VREF holds the dark row's own swing times G1 as well as Voff
measure::print dark_mv [expr {1000.0 * ($zero - $reference)}]
measure::print below_swing_v [lindex $swings 2]
measure::print fullscale_swing_v $full

# a full-scale point short of 1 V of column swing cannot show the transfer's end
if {$full < 1.0} {
    puts stderr "the full-scale row, the first after the wake, sampled only $full V of column swing, less than 1 V"
    exit 1
}
