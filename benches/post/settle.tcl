source [file join [file dirname [info script]] measure.tcl]

proc read_trace {path} {
    if {![file exists $path]} {
        error "no trace $path"
    }
    set channel [open $path r]
    set times {}
    set values {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "unreadable trace line in $path: '$line'"
        }
        lappend times [measure::number [lindex $line 0] "time in $path"]
        lappend values [measure::number [lindex $line 1] "value in $path"]
    }
    close $channel
    return [list $times $values]
}

set directory $env(SIGNOFF_DIR)
set values [measure::read_values [file join $directory measures.txt]]
set range_h $env(SIGNOFF_RANGE_H)
set tolerance [expr {0.001 * [measure::range $range_h fullscale]}]

# the column steps when the pixel reset starts
set step 4.2e-6

set worst 0.0
foreach case {full below} {
    lassign [read_trace [file join $directory trace_$case.txt]] times trace
    set time [measure::settle_time $times $trace $step [measure::value $values final_$case] $tolerance]
    measure::print ${case}_us [expr {1e6 * $time}]
    if {$time > $worst} {
        set worst $time
    }
}
measure::print below_engaged [expr {[measure::value $values flag_below] > 1.5}]
measure::print time_us [expr {1e6 * $worst}]
