package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval pixel {
    # the follower is linear while its gain stays within 5 % of its gain at the reset level
    variable gain_fall 0.05

    # The reference gain is taken over 50 mV of the photodiode node, starting 30 mV below
    # the top of the discharge, because the column lags the ramp's start by a few time
    # constants. Every later gain is a chord of 20 mV.
    variable onset 0.03
    variable reference 0.05
    variable chord 0.02
    variable step 0.005
}

# the column at photodiode level pd, by linear interpolation; points sorted by pd, falling
proc pixel::column_at {points pd} {
    set low 0
    set high [expr {[llength $points] - 1}]
    if {$pd > [lindex $points $low 0] || $pd < [lindex $points $high 0]} {
        error "photodiode level $pd V lies outside the discharge"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle 0] >= $pd} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $points $low] pd_low col_low
    lassign [lindex $points $high] pd_high col_high
    if {$pd_low == $pd_high} {
        return $col_low
    }
    return [expr {$col_low + ($col_high - $col_low) * ($pd - $pd_low) / ($pd_high - $pd_low)}]
}

proc pixel::chord_gain {points pd span} {
    set upper [column_at $points $pd]
    set lower [column_at $points [expr {$pd - $span}]]
    return [expr {($upper - $lower) / $span}]
}

# points: {pd col} pairs of the discharge in any order. Returns the reference gain and the
# column swing below col_reset at which the chord gain first falls gain_fall below it.
proc pixel::linear_swing {points col_reset} {
    variable gain_fall
    variable onset
    variable reference
    variable chord
    variable step

    if {[llength $points] < 10} {
        error "a discharge needs at least 10 points, not [llength $points]"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "a discharge point is a photodiode level and a column level, not '$point'"
        }
    }
    set points [lsort -real -decreasing -index 0 $points]
    set top [lindex $points 0 0]
    set bottom [lindex $points end 0]

    set start [expr {$top - $onset}]
    set gain_reset [chord_gain $points $start $reference]
    if {$gain_reset <= 0} {
        error "the column does not follow the photodiode node (gain $gain_reset)"
    }
    set bound [expr {(1.0 - $gain_fall) * $gain_reset}]

    # scan down the discharge until the chord gain drops below the bound
    set previous ""
    for {set index 0} {1} {incr index} {
        set pd [expr {$start - $index * $step}]
        if {$pd - $chord < $bottom} {
            set swing [expr {$col_reset - [column_at $points $bottom]}]
            error [format "the follower's gain never fell %g %% below %.4g; the discharge ended at %.3f V of swing" \
                [expr {100 * $gain_fall}] $gain_reset $swing]
        }
        set gain [chord_gain $points $pd $chord]
        if {$gain < $bound} {
            break
        }
        set previous [list $pd $gain]
    }

    # the chord's middle, between the last point above the bound and the first below it
    set middle [expr {$pd - $chord / 2}]
    if {$previous ne ""} {
        lassign $previous pd_above gain_above
        set fraction [expr {($gain_above - $bound) / ($gain_above - $gain)}]
        set middle [expr {$pd_above - $chord / 2 - $fraction * ($pd_above - $pd)}]
    }
    return [list $gain_reset [expr {$col_reset - [column_at $points $middle]}]]
}

# rows of time, photodiode node and column from wrdata with wr_singlescale, from start on
proc pixel::discharge {rows start} {
    set points {}
    foreach row $rows {
        lassign $row time pd col
        if {$time >= $start} {
            lappend points [list $pd $col]
        }
    }
    return $points
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set directory $env(SIGNOFF_DIR)
    set values [measure::read_values [file join $directory measures.txt]]
    set rows [measure::read_rows [file join $directory trace.txt] 3 "discharge trace"]
    set points [pixel::discharge $rows [measure::value $values ramp_start]]
    set col_reset [measure::value $values col_reset]
    lassign [pixel::linear_swing $points $col_reset] gain_reset swing
    measure::print col_reset_v $col_reset
    measure::print pd_reset_v [measure::value $values pd_reset]
    measure::print gain_reset $gain_reset
    measure::print swing_v $swing
}
