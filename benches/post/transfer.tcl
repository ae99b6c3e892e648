source [file join [file dirname [info script]] measure.tcl]

set values [measure::read_values [file join $env(SIGNOFF_DIR) measures.txt]]
set range_h $env(SIGNOFF_RANGE_H)

set swings [lmap signal [measure::series $values col_signal] reset [measure::series $values col_reset] {
    expr {$reset - $signal}
}]
set worst 0.0
foreach key {vout_early vout_late} {
    set points [lmap swing $swings output [measure::series $values $key] {list $swing $output}]
    set error [measure::transfer_error $points $range_h]
    if {$error > $worst} {
        set worst $error
    }
}

# zero-input output less the reference, the offset that shifts the first segment
set zero [lindex [measure::series $values vout_early] 0]
set reference [lindex [measure::series $values vref_level] 0]

measure::print err_pct $worst
measure::print voff_mv [expr {1000.0 * ($zero - $reference)}]
