source [file join [file dirname [info script]] measure.tcl]

# wrdata gives frequency and value for each vector in turn
proc read_loop {path} {
    if {![file exists $path]} {
        error "no loop gain $path"
    }
    set channel [open $path r]
    set frequencies {}
    set magnitudes {}
    set phases {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 4} {
            error "unreadable loop gain line in $path: '$line'"
        }
        lappend frequencies [measure::number [lindex $line 0] "frequency in $path"]
        lappend magnitudes [measure::number [lindex $line 1] "magnitude in $path"]
        lappend phases [measure::number [lindex $line 3] "phase in $path"]
    }
    close $channel
    return [list $frequencies $magnitudes $phases]
}

set directory $env(SIGNOFF_DIR)
set names {az high low hold_high hold_low}
set lowest ""
foreach state {0 1 2 3 4} name $names {
    lassign [read_loop [file join $directory loop_$state.txt]] frequencies magnitudes phases
    lassign [measure::phase_margin $frequencies $magnitudes $phases] margin crossover
    measure::print pm_${name}_deg $margin
    measure::print crossover_${name}_mhz [expr {$crossover / 1e6}]
    if {$lowest eq "" || $margin < $lowest} {
        set lowest $margin
    }
}
measure::print pm_deg $lowest
