source [file join [file dirname [info script]] measure.tcl]

set directory $env(SIGNOFF_DIR)
set knee $env(SIGNOFF_KNEE)
set vdd $env(SIGNOFF_VDD)
set states [file join $directory states.txt]
if {![file exists $states]} {
    error "no operating points $states"
}
set channel [open $states r]
set lines [lsearch -all -inline -not [split [read $channel] \n] {}]
close $channel
if {[llength $lines] != 5} {
    error "expected five operating points in $states, found [llength $lines]"
}

set names {az high low hold_high hold_low}
set lowest ""
foreach state {0 1 2 3 4} name $names line $lines {
    set offset [measure::check_state $line $knee $vdd]
    measure::print vout_${name}_mv [expr {1000.0 * $offset}]
    lassign [measure::injection_response [file join $directory loop_v_$state.txt] \
        [file join $directory loop_i_$state.txt]] frequencies magnitudes phases
    lassign [measure::phase_margin $frequencies $magnitudes $phases] margin crossover
    measure::print pm_${name}_deg $margin
    measure::print crossover_${name}_mhz [expr {$crossover / 1e6}]
    if {$lowest eq "" || $margin < $lowest} {
        set lowest $margin
    }
}
measure::print pm_deg $lowest
