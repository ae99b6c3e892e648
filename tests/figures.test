package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. doc plot figures.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

# a two-pole loop written as both injections, Tv = Ti = 2 T + 1
proc write_loop {folder gain p1 p2} {
    foreach state {0 1 2 3 4} {
        set rows {}
        for {set k 0} {$k <= 60} {incr k} {
            set f [expr {1e3 * pow(10.0, $k / 10.0)}]
            set x1 [expr {$f / $p1}]
            set x2 [expr {$f / $p2}]
            # gain / ((1 + j x1)(1 + j x2))
            set re [expr {1.0 - $x1 * $x2}]
            set im [expr {$x1 + $x2}]
            set d [expr {$re * $re + $im * $im}]
            set t_re [expr {$gain * $re / $d}]
            set t_im [expr {-$gain * $im / $d}]
            lappend rows [format "%.10e %.10e %.10e %.10e" $f [expr {2 * $t_re + 1}] $f [expr {2 * $t_im}]]
        }
        write_file [file join $folder loop_v_$state.txt] [join $rows \n]
        write_file [file join $folder loop_i_$state.txt] [join $rows \n]
    }
}

# the two-pole loop of 1000 with poles at 1 kHz and 3 MHz has 72.4 degrees at 0.95 MHz; with
# its second pole at 20 MHz it has 87.2 degrees
# two settling runs, two loop runs and two knee samples a range
proc make_spec {root slow_first} {
    set times [expr {$slow_first ? {3.5 2.0} : {2.0 3.5}}]
    foreach name {tt_range_h_0 ss_cold_range_h_1} time $times {
        set folder [file join $root settle $name]
        write_file [file join $folder post.log] "full_us = $time\ntime_us = $time"
        foreach case {full below} {
            write_file [file join $folder trace_$case.txt] " 4.0e-06 1.0\n 5.0e-06 [expr {$time / 10.0}]"
        }
    }
    set poles [expr {$slow_first ? {3e6 20e6} : {20e6 3e6}}]
    foreach name {tt_knee_0_range_h_0 ff_hot_knee_1_range_h_1} p2 $poles {
        write_loop [file join $root loop $name] 1000.0 1e3 $p2
    }
    foreach range_h {0 1} {
        foreach sample {1 2} value [list [expr {1.0 + $range_h}] [expr {-2.5 - $range_h}]] {
            write_file [file join $root knee tt_range_h_${range_h}_sample_$sample post.log] "place_mv = $value"
        }
    }
}

test figures-slowest-first {the slowest settling run and the lowest margin are taken, listed first} -setup {
    set root [makeDirectory specruns]
    make_spec $root 1
} -body {
    exec tclsh $script $root [file join $root out]
    list [read_file [file join $root out settle.gpi]] [read_file [file join $root out loop.gpi]] \
        [lindex [split [read_file [file join $root out settle_full.dat]] \n] 1]
} -cleanup {
    removeDirectory specruns
} -result {{where = "tt, range L, 3.50 us"} {where = "tt, range L, AZ: 72.4 degrees at 0.95 MHz"} {5.000000 0.350000}}

test figures-slowest-second {the same runs listed the other way round} -setup {
    set root [makeDirectory specruns]
    make_spec $root 0
} -body {
    exec tclsh $script $root [file join $root out]
    list [read_file [file join $root out settle.gpi]] [read_file [file join $root out loop.gpi]]
} -cleanup {
    removeDirectory specruns
} -result {{where = "ss_cold, range H, 3.50 us"} {where = "ff_hot, knee engaged, range H, AZ: 72.4 degrees at 0.95 MHz"}}

test figures-knee-samples {every sample of each range is listed} -setup {
    set root [makeDirectory specruns]
    make_spec $root 1
} -body {
    exec tclsh $script $root [file join $root out]
    list [split [read_file [file join $root out knee_0.dat]] \n] [split [read_file [file join $root out knee_1.dat]] \n]
} -cleanup {
    removeDirectory specruns
} -result {{1.0 -2.5} {2.0 -3.5}}

test figures-missing-figure {a settling run without its figure fails} -setup {
    set root [makeDirectory specruns]
    make_spec $root 1
    write_file [file join $root settle tt_range_h_0 post.log] "full_us = 2.0"
} -body {
    exec tclsh $script $root [file join $root out]
} -cleanup {
    removeDirectory specruns
} -returnCodes error -match glob -result {*no figure time_us*}

test figures-garbled-figure {a figure that is not a number fails} -setup {
    set root [makeDirectory specruns]
    make_spec $root 1
    write_file [file join $root knee tt_range_h_1_sample_2 post.log] "place_mv = nan"
} -body {
    exec tclsh $script $root [file join $root out]
} -cleanup {
    removeDirectory specruns
} -returnCodes error -match glob -result {*no figure place_mv*}

test figures-missing-bench {a run without knee samples fails} -setup {
    set root [makeDirectory specruns]
    make_spec $root 1
    file delete -force [file join $root knee]
} -body {
    exec tclsh $script $root [file join $root out]
} -cleanup {
    removeDirectory specruns
} -returnCodes error -match glob -result {*no run folders*}

cleanupTests
