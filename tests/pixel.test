package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches post pixel.tcl]
set cases [file join $here cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# a discharge from 3.3 V in 5 mV steps; gain_of gives the follower's gain at a level
proc discharge {gain_of {top 3.3} {bottom 0.3}} {
    set points {}
    set col 2.0
    set pd $top
    while {$pd >= $bottom} {
        lappend points [list $pd $col]
        set next [expr {$pd - 0.005}]
        set col [expr {$col - 0.005 * [{*}$gain_of [expr {$pd - 0.0025}]]}]
        set pd $next
    }
    return $points
}

proc kink {knee low pd} {
    expr {$pd >= $knee ? 0.8 : $low}
}

proc slope {pd} {
    expr {0.8 - 0.04 * (3.3 - $pd)}
}

proc dips {pd} {
    if {$pd < 2.55 && $pd > 2.45} {
        return 0.7
    }
    if {$pd < 1.85 && $pd > 1.75} {
        return 0.6
    }
    return 0.8
}

# known answers
test kink {a gain falling from 0.8 to 0.4 at 1.2 V of swing ends the swing just above it} -body {
    lassign [pixel::linear_swing [discharge {kink 1.8 0.4}] 2.0] gain swing
    list [near $gain 0.8 1e-9] [near $swing 1.1936 0.002]
} -result {1 1}
test kink-mild {a fall of 4 % at the kink is still linear, and the discharge's end fails} -body {
    pixel::linear_swing [discharge {kink 1.8 0.768}] 2.0
} -returnCodes error -match glob -result {the follower's gain never fell 5 %*}
test slope {a gain that falls 0.04 per volt of the photodiode crosses 5 % at 0.8197 V} -body {
    lassign [pixel::linear_swing [discharge slope] 2.0] gain swing
    list [near $gain 0.7978 1e-4] [near $swing 0.8197 0.002]
} -result {1 1}
test reset-level {the swing counts from the reset level given} -body {
    lassign [pixel::linear_swing [discharge {kink 1.8 0.4}] 2.1] gain swing
    near $swing 1.2936 0.002
} -result 1

# the first fall from the top wins, in either order of the points
test first-dip {of two dips the upper one ends the swing} -body {
    set points [discharge dips]
    set forward [lindex [pixel::linear_swing $points 2.0] 1]
    set backward [lindex [pixel::linear_swing [lreverse $points] 2.0] 1]
    list [near $forward 0.6 0.01] [near $backward 0.6 0.01]
} -result {1 1}

# sign
test rising-column {a column that rises as the photodiode node falls fails} -body {
    set points [lmap point [discharge {kink 1.8 0.4}] {
        list [lindex $point 0] [expr {4.0 - [lindex $point 1]}]
    }]
    pixel::linear_swing $points 2.0
} -returnCodes error -match glob -result {the column does not follow*}

# inputs
test too-few {a discharge of a few points fails} -body {
    pixel::linear_swing {{3.3 2.0} {3.2 1.92}} 2.0
} -returnCodes error -match glob -result {a discharge needs*}
test short-point {a point without its column level fails} -body {
    set points [discharge {kink 1.8 0.4}]
    lset points 40 {2.9}
    pixel::linear_swing $points 2.0
} -returnCodes error -match glob -result {a discharge point is*}
test outside {a level outside the discharge fails} -body {
    pixel::column_at {{3.3 2.0} {3.0 1.76}} 3.4
} -returnCodes error -match glob -result {photodiode level 3.4 V lies outside*}

# the whole post on a run folder
proc run_post {trace measures} {
    global here
    set folder [makeDirectory pixel_run]
    file copy -force $trace [file join $folder trace.txt]
    if {$measures ne ""} {
        file copy -force $measures [file join $folder measures.txt]
    } else {
        file delete [file join $folder measures.txt]
    }
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $here .. benches post pixel.tcl] 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
test post-run {the post leaves out the reset before the ramp and prints the swing} -body {
    set figures [run_post [file join $cases pixel_trace.txt] [file join $cases pixel_measures.txt]]
    list [near [dict get $figures swing_v] 1.1936 0.002] [near [dict get $figures gain_reset] 0.8 1e-6] \
        [dict get $figures col_reset_v]
} -result {1 1 2}
test post-garbled {a trace line with two fields fails the post} -setup {
    set channel [open [file join $cases pixel_trace.txt] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 700 [join [lrange [lindex $lines 700] 0 1]]
    set garbled [makeFile [join $lines \n] pixel_trace_garbled.txt]
} -body {
    run_post $garbled [file join $cases pixel_measures.txt]
} -cleanup {
    removeFile pixel_trace_garbled.txt
} -returnCodes error -match glob -result {*unreadable discharge trace line*}
test post-no-measures {a run without its measures fails the post} -body {
    run_post [file join $cases pixel_trace.txt] ""
} -returnCodes error -match glob -result {*no measurement file*}
test post-no-trace {a run without its trace fails the post} -body {
    set folder [makeDirectory pixel_run]
    file delete [file join $folder trace.txt]
    file copy -force [file join $cases pixel_measures.txt] [file join $folder measures.txt]
    exec env SIGNOFF_DIR=$folder tclsh [file join $here .. benches post pixel.tcl] 2>@1
} -returnCodes error -match glob -result {*no discharge trace*}

cleanupTests
