package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join $here .. benches post]

# runs a post script on the files of a run folder and returns its figures as a dict
proc run_post {script folder range_h {knee 0}} {
    global post
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_RANGE_H=$range_h SIGNOFF_TEMP=27 \
        SIGNOFF_CAP=typ SIGNOFF_KNEE=$knee SIGNOFF_VDD=3.3 tclsh [file join $post $script] 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a step at 4.2 us that settles exponentially to its final value
proc write_trace {path tau final} {
    set text ""
    for {set i 0} {$i <= 3000} {incr i} {
        set time [expr {$i * 10e-9}]
        if {$time < 4.2e-6} {
            set value 2.35
        } else {
            set value [expr {$final + (2.35 - $final) * exp(-($time - 4.2e-6) / $tau)}]
        }
        append text [format "%.9e %.9e\n" $time $value]
    }
    write_file $path $text
}

# a two-pole loop gain T seen through an output whose impedance is r times the load's:
# Tv = T (1 + r) + r and Ti = (T (1 + r) + 1) / r, as wrdata writes real and imaginary parts
proc write_loop {folder state gain pole second {r 0.5}} {
    set voltage ""
    set current ""
    for {set i 0} {$i <= 120} {incr i} {
        set frequency [expr {1e3 * pow(10.0, $i / 20.0)}]
        set x1 [expr {$frequency / $pole}]
        set x2 [expr {$frequency / $second}]
        # T = gain / ((1 + j x1) (1 + j x2))
        set den_re [expr {1.0 - $x1 * $x2}]
        set den_im [expr {$x1 + $x2}]
        set norm [expr {$den_re * $den_re + $den_im * $den_im}]
        set t_re [expr {$gain * $den_re / $norm}]
        set t_im [expr {-$gain * $den_im / $norm}]
        set a_re [expr {$t_re * (1 + $r)}]
        set a_im [expr {$t_im * (1 + $r)}]
        append voltage [format "%.6e %.12e %.6e %.12e\n" $frequency [expr {$a_re + $r}] $frequency $a_im]
        append current [format "%.6e %.12e %.6e %.12e\n" $frequency \
            [expr {($a_re + 1) / $r}] $frequency [expr {$a_im / $r}]]
    }
    write_file [file join $folder loop_v_$state.txt] $voltage
    write_file [file join $folder loop_i_$state.txt] $current
}

proc write_states {folder {offset 0.0} {flags {0 0 0 0 0}}} {
    set text ""
    foreach state {0 1 2 3 4} target {1.0 2.35 1.45 2.35 1.45} flag $flags {
        append text "state $state target $target vout [expr {$target + $offset}] inn 1.0 kflag $flag\n"
    }
    write_file [file join $folder states.txt] $text
}

test post-settle-known {an exponential with 0.5 us settles to 0.1 % of 1.75 V in 3.45 us} -setup {
    set folder [makeDirectory settlerun]
    write_file [file join $folder measures.txt] "final_full 0.6\nfinal_below 1.37\nflag_below 0\n"
    write_trace [file join $folder trace_full.txt] 0.5e-6 0.6
    write_trace [file join $folder trace_below.txt] 0.2e-6 1.37
} -body {
    set figures [run_post settle.tcl $folder 0]
    list [format %.2f [dict get $figures full_us]] [format %.2f [dict get $figures time_us]]
} -cleanup {
    removeDirectory settlerun
} -result {3.45 3.45}

test post-settle-worst-second {the slower step is the figure when it comes second, 0.98 V settling in 3.16 us} -setup {
    set folder [makeDirectory settlerun]
    write_file [file join $folder measures.txt] "final_full 0.6\nfinal_below 1.37\nflag_below 0\n"
    write_trace [file join $folder trace_full.txt] 0.2e-6 0.6
    write_trace [file join $folder trace_below.txt] 0.5e-6 1.37
} -body {
    set figures [run_post settle.tcl $folder 0]
    format %.2f [dict get $figures time_us]
} -cleanup {
    removeDirectory settlerun
} -result 3.16

test post-settle-garbled {a garbled trace line fails} -setup {
    set folder [makeDirectory settlerun]
    write_file [file join $folder measures.txt] "final_full 0.6\nfinal_below 1.37\nflag_below 0\n"
    write_trace [file join $folder trace_full.txt] 0.5e-6 0.6
    write_file [file join $folder trace_below.txt] "1e-9 1.37\n2e-9 nan\n"
} -body {
    run_post settle.tcl $folder 0
} -cleanup {
    removeDirectory settlerun
} -returnCodes error -match glob -result {*not a number*}

test post-loop-lowest {the lowest margin of the five states, wherever it lies} -setup {
    set folder [makeDirectory looprun]
    write_states $folder
    foreach state {0 1 2 3 4} second {10e6 10e6 2e6 10e6 10e6} {
        write_loop $folder $state 1e4 100 $second
    }
} -body {
    set figures [run_post loop.tcl $folder 0]
    # a unit-gain crossover near 1 MHz with a second pole at 2 MHz leaves about 65 degrees
    list [expr {[dict get $figures pm_deg] == [dict get $figures pm_low_deg]}] \
        [expr {[dict get $figures pm_deg] > 60 && [dict get $figures pm_deg] < 70}] \
        [expr {[dict get $figures pm_az_deg] > 80}]
} -cleanup {
    removeDirectory looprun
} -result {1 1 1}

test post-loop-lowest-first {the lowest margin wins when it is the first state too} -setup {
    set folder [makeDirectory looprun]
    write_states $folder
    foreach state {0 1 2 3 4} second {2e6 10e6 10e6 10e6 10e6} {
        write_loop $folder $state 1e4 100 $second
    }
} -body {
    set figures [run_post loop.tcl $folder 0]
    expr {[dict get $figures pm_deg] == [dict get $figures pm_az_deg]
        && [dict get $figures pm_deg] < [dict get $figures pm_low_deg] - 10}
} -cleanup {
    removeDirectory looprun
} -result 1

test post-loop-missing {a missing state fails} -setup {
    set folder [makeDirectory looprun]
    write_states $folder
    foreach state {0 1 2 3} {
        write_loop $folder $state 1e4 100 10e6
    }
} -body {
    run_post loop.tcl $folder 0
} -cleanup {
    removeDirectory looprun
} -returnCodes error -match glob -result {*no loop gain*loop_v_4.txt*}

test post-loop-operating-point {an output 25 mV from its level fails} -setup {
    set folder [makeDirectory looprun]
    write_states $folder 0.025
    foreach state {0 1 2 3 4} {
        write_loop $folder $state 1e4 100 10e6
    }
} -body {
    run_post loop.tcl $folder 0
} -cleanup {
    removeDirectory looprun
} -returnCodes error -match glob -result {*state 0 puts VOUT at 1.0250 V*}

test post-loop-knee-set {a knee run whose states hold the latch set reports its margin} -setup {
    set folder [makeDirectory looprun]
    write_states $folder 0.0 {0 3.3 3.3 3.3 3.3}
    foreach state {0 1 2 3 4} {
        write_loop $folder $state 1e4 100 10e6
    }
} -body {
    expr {[dict get [run_post loop.tcl $folder 1 1] pm_deg] > 80}
} -cleanup {
    removeDirectory looprun
} -result 1

test post-loop-knee-cleared {a knee state whose latch came up cleared fails} -setup {
    set folder [makeDirectory looprun]
    write_states $folder 0.0 {0 3.3 3.3 0 3.3}
    foreach state {0 1 2 3 4} {
        write_loop $folder $state 1e4 100 10e6
    }
} -body {
    run_post loop.tcl $folder 1 1
} -cleanup {
    removeDirectory looprun
} -returnCodes error -match glob -result {*state 3 has KFLAG at 0.000 V, where the latch must be set*}

test post-loop-plain-set {a state without the knee whose latch came up set fails} -setup {
    set folder [makeDirectory looprun]
    write_states $folder 0.0 {0 0 3.3 0 0}
    foreach state {0 1 2 3 4} {
        write_loop $folder $state 1e4 100 10e6
    }
} -body {
    run_post loop.tcl $folder 0 0
} -cleanup {
    removeDirectory looprun
} -returnCodes error -match glob -result {*state 2 has KFLAG at 3.300 V, where the latch must be cleared*}

test post-loop-wrong-sign {a loop of the wrong sign fails} -setup {
    set folder [makeDirectory looprun]
    write_states $folder
    foreach state {0 1 2 3 4} {
        write_loop $folder $state -1e4 100 10e6
    }
} -body {
    run_post loop.tcl $folder 0
} -cleanup {
    removeDirectory looprun
} -returnCodes error -match glob -result {*wrong sign*}

test post-knee-ranges {the trip less the breakpoint, against the reference of the range} -setup {
    set folder [makeDirectory kneerun]
    write_file [file join $folder measures.txt] \
        "col_signal 1.70\ncol_trip 1.953\nvout_trip 1.34\nvknl_level 1.35\nvknh_level 1.55\n"
} -body {
    set low [run_post knee.tcl $folder 0]
    set high [run_post knee.tcl $folder 1]
    list [format %.1f [dict get $low place_mv]] [format %.1f [dict get $low comparator_offset_mv]] \
        [format %.1f [dict get $high place_mv]] [format %.1f [dict get $high comparator_offset_mv]]
} -cleanup {
    removeDirectory kneerun
} -result {3.0 -10.0 -147.0 -210.0}

# channel rows, with the simulator's log
proc write_channel {folder signals outputs log} {
    set text ""
    foreach signal $signals output $outputs {
        append text "col_signal $signal\ncol_reset 2.0\nvout_early $output\nvout_late $output\nvref_level 2.35\nflag 0\n"
    }
    write_file [file join $folder measures.txt] $text
    write_file [file join $folder run.log] $log
}

test post-channel-exact {rows on the transfer give no error and their swings} -setup {
    set folder [makeDirectory channelrun]
    write_channel $folder {1.0 2.0 1.875} {0.60 2.35 1.85} "No. of Data Rows : 16384\n"
} -body {
    set figures [run_post channel.tcl $folder 0]
    list [format %.3f [dict get $figures err_pct]] [format %.3f [dict get $figures below_swing_v]] \
        [format %.3f [dict get $figures fullscale_swing_v]] [format %.3f [dict get $figures wake_err_pct]]
} -cleanup {
    removeDirectory channelrun
} -result {0.000 0.125 1.000 0.000}

test post-channel-wake-row {the first row after the wake 17.5 mV high is 1 % off, and the below-knee row 35 mV high counts only in the whole error} -setup {
    set folder [makeDirectory channelrun]
    write_channel $folder {1.0 2.0 1.875} {0.6175 2.35 1.885} "\n"
} -body {
    set figures [run_post channel.tcl $folder 0]
    list [format %.3f [dict get $figures wake_err_pct]] [format %.3f [dict get $figures err_pct]]
} -cleanup {
    removeDirectory channelrun
} -result {1.000 2.000}

test post-channel-wake-short {a first row short of 1 V of swing fails} -setup {
    set folder [makeDirectory channelrun]
    write_channel $folder {1.4 2.0 1.875} {1.0 2.35 1.85} "\n"
} -body {
    run_post channel.tcl $folder 0
} -cleanup {
    removeDirectory channelrun
} -returnCodes error -match glob -result {*the first after the wake, sampled only 0.6*}

test post-channel-two-rows {a run with a row missing fails} -setup {
    set folder [makeDirectory channelrun]
    write_channel $folder {2.0 1.875} {2.35 1.85} "\n"
} -body {
    run_post channel.tcl $folder 0
} -cleanup {
    removeDirectory channelrun
} -returnCodes error -match glob -result {*expected three rows, found 2*}

# the channel bench's two runs
source [file join $post channelruns.tcl]

test post-channel-reversal {a run whose log shows a time reversal of the sequencer fails} -setup {
    set folder [makeDirectory channelrun]
    write_file [file join $folder run.log] "Error: time reversal (5.05e-06->5.048372939e-06) in Icarus Shim VPI!\n"
} -body {
    channelruns::check [file join $folder run.log]
} -cleanup {
    removeDirectory channelrun
} -returnCodes error -match glob -result {*reported a failure*time reversal*}

test post-channel-reversal-alone {a time reversal that ngspice does not call an error fails too} -setup {
    set folder [makeDirectory channelrun]
    write_file [file join $folder run.log] "Note: time reversal (5.05e-06->5.048372939e-06) in Icarus Shim VPI!\n"
} -body {
    channelruns::check [file join $folder run.log]
} -cleanup {
    removeDirectory channelrun
} -returnCodes error -match glob -result {*went back in time 1 times*}

test post-channel-no-log {a run without its log fails} -setup {
    set folder [makeDirectory channelrun]
} -body {
    channelruns::check [file join $folder run.log]
} -cleanup {
    removeDirectory channelrun
} -returnCodes error -match glob -result {no ngspice log*}

test post-channel-join {two runs' rows are joined in the order of the runs} -setup {
    set folder [makeDirectory channelrun]
    file mkdir [file join $folder wake] [file join $folder knee]
    write_channel [file join $folder wake] {1.0 2.0} {0.60 2.35} "\n"
    write_channel [file join $folder knee] {1.875} {1.85} "\n"
} -body {
    channelruns::gather [list [file join $folder knee] 1 [file join $folder wake] 2] [file join $folder measures.txt]
    set first [measure::series [measure::read_values [file join $folder measures.txt]] col_signal]
    channelruns::gather [list [file join $folder wake] 2 [file join $folder knee] 1] [file join $folder measures.txt]
    set figures [run_post channel.tcl $folder 0]
    list $first [format %.3f [dict get $figures fullscale_swing_v]] [format %.3f [dict get $figures below_swing_v]]
} -cleanup {
    removeDirectory channelrun
} -result {{1.875 1.0 2.0} 1.000 0.125}

test post-channel-join-count {a run that gives fewer rows than it should fails} -setup {
    set folder [makeDirectory channelrun]
    file mkdir [file join $folder wake] [file join $folder knee]
    write_channel [file join $folder wake] {1.0} {0.60} "\n"
    write_channel [file join $folder knee] {1.875} {1.85} "\n"
} -body {
    channelruns::gather [list [file join $folder wake] 2 [file join $folder knee] 1] [file join $folder measures.txt]
} -cleanup {
    removeDirectory channelrun
} -returnCodes error -match glob -result {*holds 1 values of col_signal, not 2}

test post-channel-join-missing {a run that wrote no measures fails} -setup {
    set folder [makeDirectory channelrun]
    file mkdir [file join $folder wake] [file join $folder knee]
    write_channel [file join $folder wake] {1.0 2.0} {0.60 2.35} "\n"
} -body {
    channelruns::gather [list [file join $folder wake] 2 [file join $folder knee] 1] [file join $folder measures.txt]
} -cleanup {
    removeDirectory channelrun
} -returnCodes error -match glob -result {no measurement file*}

test post-channel-short-swing {a full-scale row short of 1 V of swing fails} -setup {
    set folder [makeDirectory channelrun]
    write_channel $folder {1.1 2.0 1.87} {0.95 2.35 1.85} "\n"
} -body {
    run_post channel.tcl $folder 0
} -cleanup {
    removeDirectory channelrun
} -returnCodes error -match glob -result {*less than 1 V*}

cleanupTests
