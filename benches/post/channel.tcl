source [file join [file dirname [info script]] measure.tcl]

set values [measure::read_values [file join $env(SIGNOFF_DIR) measures.txt]]
set range_h $env(SIGNOFF_RANGE_H)

# rows: dark, below the knee, full scale
set swings [lmap signal [measure::series $values col_signal] reset [measure::series $values col_reset] {
    expr {$reset - $signal}
}]
if {[llength $swings] != 3} {
    error "expected three rows, found [llength $swings]"
}
set worst 0.0
foreach key {vout_early vout_late} {
    set points [lmap swing $swings output [measure::series $values $key] {list $swing $output}]
    set error [measure::transfer_error $points $range_h]
    if {$error > $worst} {
        set worst $error
    }
}
set zero [lindex [measure::series $values vout_early] 0]
set reference [lindex [measure::series $values vref_level] 0]
set full [lindex $swings 2]

measure::print err_pct $worst
# the dark row's output less VREF holds the dark row's own swing times G1 as well as Voff
measure::print dark_mv [expr {1000.0 * ($zero - $reference)}]
measure::print below_swing_v [lindex $swings 1]
measure::print fullscale_swing_v $full

# a full-scale point short of 1 V of column swing cannot show the transfer's end
if {$full < 1.0} {
    puts stderr "the full-scale row sampled only $full V of column swing, less than 1 V"
    exit 1
}
