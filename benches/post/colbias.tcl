source [file join [file dirname [info script]] measure.tcl]

namespace eval sink {
    # a hold counts as settled when its current moved less than this fraction in its last 1 us
    variable settled 1e-4

    # widest pair of neighbouring steps that the compliance level is read between
    variable widest 0.1
}

# steps as {column early late}: the column's level and the sink's current 1 us before the
# end of its hold and at the end
proc sink::check_steps {steps} {
    variable settled
    if {[llength $steps] < 2} {
        error "the sweep needs at least two steps, not [llength $steps]"
    }
    foreach step $steps {
        lassign $step column early late
        if {$late <= 0} {
            error "the sink draws no current at $column V: $late A"
        }
        if {abs($late - $early) > $settled * $late} {
            error "the sink's current at $column V had not settled: $early A, then $late A"
        }
    }
}

# the sink's current at one column level, linear between the two steps around it
proc sink::current_at {steps level} {
    set points [lsort -real -index 0 [lmap step $steps {list [lindex $step 0] [lindex $step 2]}]]
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] low low_current
        lassign [lindex $points $index] high high_current
        if {$high == $low} {
            error "two steps sit at the same column level $low V"
        }
        if {$low <= $level && $level <= $high} {
            return [expr {$low_current + ($high_current - $low_current) * ($level - $low) / ($high - $low)}]
        }
    }
    error "no two steps lie either side of $level V"
}

# fall of the sink's current at the foot against the reset level, in %
proc sink::drop_pct {steps reset foot} {
    check_steps $steps
    if {$foot >= $reset} {
        error "the foot level $foot V is not below the reset level $reset V"
    }
    set top [current_at $steps $reset]
    return [expr {100.0 * ($top - [current_at $steps $foot]) / $top}]
}

# highest column level below the reset level at which the current has fallen by drop %
proc sink::compliance {steps reset drop} {
    variable widest
    check_steps $steps
    set target [expr {(1.0 - $drop / 100.0) * [current_at $steps $reset]}]
    set points [lsort -real -decreasing -index 0 [lmap step $steps {
        list [lindex $step 0] [lindex $step 2]
    }]]
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] high high_current
        lassign [lindex $points $index] low low_current
        if {$low >= $reset || $high_current < $target || $low_current >= $target} {
            continue
        }
        if {$high - $low > $widest} {
            error "the current falls by $drop % between steps at $high and $low V, too far apart"
        }
        return [expr {$high - ($high - $low) * ($high_current - $target) / ($high_current - $low_current)}]
    }
    error "the current does not fall by $drop % within the sweep"
}

if {[info script] eq $::argv0} {
    set directory $env(SIGNOFF_DIR)
    set values [measure::read_values [file join $directory measures.txt]]
    set steps [measure::read_rows [file join $directory steps.txt] 3 "sink step"]
    set reset [measure::value $values reset_level]
    set foot [measure::value $values foot_level]
    measure::print reset_ua [expr {1e6 * [sink::current_at $steps $reset]}]
    measure::print foot_ua [expr {1e6 * [sink::current_at $steps $foot]}]
    measure::print drop_pct [sink::drop_pct $steps $reset $foot]
    measure::print compliance_v [sink::compliance $steps $reset 1.0]
}
