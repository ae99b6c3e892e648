source [file join [file dirname [info script]] measure.tcl]

namespace eval sequencer {
    # least gap after shifting between two phases that share a capacitor plate or the latch
    variable limit 80e-9
}

# wrdata with wr_singlescale and wr_vecnames: a header line of names, then the time and one
# column a trace; returns a dict from time and each name to its list of values
proc sequencer::read_traces {path names} {
    if {![file exists $path]} {
        error "no trace file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {[llength $lines] < 3} {
        error "trace file $path holds fewer than two samples"
    }
    set columns [list time {*}$names]
    set header [lindex $lines 0]
    if {[llength $header] != [llength $columns] || [join $header] ne [join $columns]} {
        error "trace file $path has columns '[string trim $header]', not '$columns'"
    }
    set traces [dict create]
    foreach column $columns {
        dict set traces $column {}
    }
    set previous ""
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $columns]} {
            error "unreadable trace line in $path: '$line'"
        }
        foreach column $columns field $line {
            dict lappend traces $column [measure::number $field "$column in $path"]
        }
        set time [lindex [dict get $traces time] end]
        if {$previous ne "" && $time < $previous} {
            error "trace file $path goes back in time at $time"
        }
        set previous $time
    }
    return $traces
}

# where a trace crosses level, linear between samples, each as {time rise} or {time fall}
proc sequencer::crossings {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings need two equal lists of at least two samples"
    }
    set found {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 < $level && $v1 >= $level} {
            set direction rise
        } elseif {$v0 >= $level && $v1 < $level} {
            set direction fall
        } else {
            continue
        }
        set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        lappend found [list $time $direction]
    }
    return $found
}

# spans where a trace lies at or above level, each as {on off}; a span still open at
# either end of the trace is closed there
proc sequencer::spans {times values level} {
    set spans {}
    set on ""
    if {[lindex $values 0] >= $level} {
        set on [lindex $times 0]
    }
    foreach crossing [crossings $times $values $level] {
        lassign $crossing time direction
        if {$direction eq "rise"} {
            set on $time
        } else {
            lappend spans [list $on $time]
            set on ""
        }
    }
    if {$on ne ""} {
        lappend spans [list $on [lindex $times end]]
    }
    return $spans
}

# each crossing of level as a span of no width, for a signal whose changes matter
proc sequencer::changes {times values level} {
    lmap crossing [crossings $times $values $level] {
        list [lindex $crossing 0] [lindex $crossing 0]
    }
}

# smallest separation between a span of one list and a span of the other, negative
# where two spans overlap
proc sequencer::least {first second} {
    if {[llength $first] == 0 || [llength $second] == 0} {
        error "a gap needs a span on each side"
    }
    set least ""
    foreach a $first {
        lassign $a a_on a_off
        foreach b $second {
            lassign $b b_on b_off
            set gap [expr {max($b_on - $a_off, $a_on - $b_off)}]
            if {$least eq "" || $gap < $least} {
                set least $gap
            }
        }
    }
    return $least
}

# sets: dict from a name to its spans; pairs: list of {name name}. Returns {gap name name}
# for every pair, smallest first.
proc sequencer::table {sets pairs} {
    if {[llength $pairs] == 0} {
        error "no pairs to measure"
    }
    set rows {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "a pair needs two names, not '$pair'"
        }
        lassign $pair first second
        foreach name $pair {
            if {![dict exists $sets $name]} {
                error "no spans for '$name'"
            }
        }
        lappend rows [list [least [dict get $sets $first] [dict get $sets $second]] $first $second]
    }
    return [lsort -real -index 0 $rows]
}

# a phase must swing to within 10 % of each rail
proc sequencer::check_swing {name values vdd} {
    if {[llength $values] == 0} {
        error "$name has no samples"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high < 0.9 * $vdd || $low > 0.1 * $vdd} {
        error [format "%s swings only from %.3f V to %.3f V on a %.3f V supply" $name $low $high $vdd]
    }
}

proc sequencer::check_count {name spans count} {
    if {[llength $spans] != $count} {
        error "$name has [llength $spans] spans or changes, not $count"
    }
}

# the Icarus shim reports a step that ngspice took back after the sequencer had passed it;
# an output event of that step can be lost, so such a run is not trusted
proc sequencer::check_cosim_log {path} {
    if {![file exists $path]} {
        error "no simulation log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set reversals [regexp -all -line {time reversal.*Icarus} $text]
    if {$reversals > 0} {
        error "the co-simulation went back in time $reversals times in $path"
    }
}
