source [file join [file dirname [info script]] measure.tcl]

set directory $env(SIGNOFF_DIR)
set values [measure::read_values [file join $directory measures.txt]]
set range_h $env(SIGNOFF_RANGE_H)
set tolerance [expr {0.001 * [measure::range $range_h fullscale]}]

# the column steps when the pixel reset starts
set step 4.2e-6

set worst 0.0
foreach case {full below} {
    set rows [measure::read_rows [file join $directory trace_$case.txt] 2 trace]
    set times [lmap row $rows {lindex $row 0}]
    set trace [lmap row $rows {lindex $row 1}]
    set time [measure::settle_time $times $trace $step [measure::value $values final_$case] $tolerance]
    measure::print ${case}_us [expr {1e6 * $time}]
    if {$time > $worst} {
        set worst $time
    }
}
measure::print below_engaged [expr {[measure::value $values flag_below] > 1.5}]
measure::print time_us [expr {1e6 * $worst}]
