package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches post sequencer.tcl]
set post [file join $here .. benches post lshift.tcl]
set cases [file join $here cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# runs the lshift post script on a folder; returns its exit code and output
proc run_post {folder} {
    global post
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh $post 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

# spans of the phases in us over rows starting at 0.6, 20.6 and 40.6 us, every gap 100 ns;
# rng lists its change instants
proc product_edges {} {
    dict create \
        az {{0.7 4.6} {20.7 24.6} {40.7 41.5}} \
        tr {{4.7 20.5} {24.7 40.5}} \
        kn {{7.6 20.5} {27.6 40.5}} \
        stb {{7.0 7.4} {27.0 27.4}} \
        rng {{20.6 40.6}}
}

# wrdata columns of the phases at 3.3 V: 2 ns edges centred on each instant, 0 to 41.5 us
proc write_phases {folder edges {high 3.3}} {
    file mkdir $folder
    set names {az tr kn stb rng}
    set times {0.0 41.5e-6}
    foreach name $names {
        foreach span [dict get $edges $name] {
            foreach instant $span {
                if {$instant < 41.5} {
                    lappend times [expr {$instant * 1e-6 - 1e-9}] [expr {$instant * 1e-6 + 1e-9}]
                }
            }
        }
    }
    set times [lsort -real -unique $times]
    set text "time v(vdd) [join [lmap name $names {string cat v( $name )}]]\n"
    foreach time $times {
        set line [list [format %.12e $time] 3.3]
        foreach name $names {
            set value 0.0
            foreach span [dict get $edges $name] {
                lassign $span on off
                set rise [expr {($time - ($on * 1e-6 - 1e-9)) / 2e-9}]
                set fall [expr {(($off * 1e-6 + 1e-9) - $time) / 2e-9}]
                if {$off >= 41.5} {
                    set fall 1.0
                }
                set share [expr {max(0.0, min(1.0, $rise, $fall))}]
                set value [expr {max($value, $share * $high)}]
            }
            lappend line [format %.9e $value]
        }
        append text "[join $line]\n"
    }
    set channel [open [file join $folder phases.txt] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel "No. of Data Rows : [llength $times]"
    close $channel
}

set folders {}
proc scratch {name} {
    global folders
    set folder [file join [configure -tmpdir] lshift_$name]
    file delete -force $folder
    lappend folders $folder
    return $folder
}

# crossings and spans
test gaps-crossing {a 0 to 2 V ramp over 1 ns crosses 1 V at its middle} -body {
    lassign [lindex [sequencer::crossings {0 1e-9 2e-9} {0.0 0.0 2.0} 1.0] 0] time direction
    list [near $time 1.5e-9 1e-15] $direction
} -result {1 rise}
test gaps-spans-open {a trace high at both ends gives spans closed at its ends} -body {
    sequencer::spans {0 1 2 3 4} {1 1 0 0 1} 0.5
} -result {{0 1.5} {3.5 4}}
test gaps-least-known {spans 100 ns apart give 100 ns} -body {
    near [sequencer::least {{0.1e-6 4.0e-6}} {{4.1e-6 19.9e-6}}] 100e-9 1e-15
} -result 1
test gaps-least-overlap {spans that overlap by 50 ns give -50 ns} -body {
    near [sequencer::least {{0.1e-6 4.0e-6}} {{3.95e-6 19.9e-6}}] -50e-9 1e-15
} -result 1
test gaps-least-both-orders {the nearer span wins in both orders of either list} -body {
    set first {{0.1e-6 4.0e-6} {20.1e-6 24.0e-6}}
    set second {{4.2e-6 19.95e-6}}
    list [near [sequencer::least $first $second] 150e-9 1e-15] \
        [near [sequencer::least [lreverse $first] $second] 150e-9 1e-15] \
        [near [sequencer::least $second $first] 150e-9 1e-15]
} -result {1 1 1}
test gaps-least-empty {a phase without spans fails} -body {
    sequencer::least {} {{0 1}}
} -returnCodes error -match glob -result {*span on each side*}
test gaps-table-order {the table puts the smaller gap first in both orders of the pairs} -body {
    set sets {a {{0 1e-6}} b {{1.2e-6 2e-6}} c {{1.09e-6 1.09e-6}}}
    list [lrange [lindex [sequencer::table $sets {{a b} {a c}}] 0] 1 2] \
        [lrange [lindex [sequencer::table $sets {{a c} {a b}}] 0] 1 2]
} -result {{a c} {a c}}
test gaps-table-unknown {a pair naming an unknown phase fails} -body {
    sequencer::table {a {{0 1}}} {{a b}}
} -returnCodes error -match glob -result {no spans for 'b'}

# post script
test lshift-known {phases 100 ns apart give gap_min_ns = 100} -body {
    set folder [scratch known]
    write_phases $folder [product_edges]
    lassign [run_post $folder] code output
    list $code [near [figure $output gap_min_ns] 100.0 0.01]
} -result {0 1}
test lshift-smallest-first-pair {90 ns from AZ to TR against 95 ns from RNG to AZ gives 90 ns, AZ and TR} -body {
    set folder [scratch first]
    set edges [product_edges]
    dict set edges az {{0.7 4.61} {20.7 24.6} {40.7 41.5}}
    dict set edges rng {{20.605 40.6}}
    write_phases $folder $edges
    lassign [run_post $folder] code output
    list $code [near [figure $output gap_min_ns] 90.0 0.01] [regexp {smallest gap: az and tr} $output]
} -result {0 1 1}
test lshift-smallest-second-pair {95 ns from AZ to TR against 90 ns from RNG to AZ gives 90 ns, RNG and AZ} -body {
    set folder [scratch second]
    set edges [product_edges]
    dict set edges az {{0.7 4.605} {20.7 24.6} {40.7 41.5}}
    dict set edges rng {{20.61 40.6}}
    write_phases $folder $edges
    lassign [run_post $folder] code output
    list $code [near [figure $output gap_min_ns] 90.0 0.01] [regexp {smallest gap: rng and az} $output]
} -result {0 1 1}
test lshift-below-limit {a 70 ns gap from AZ to TR fails} -body {
    set folder [scratch short]
    set edges [product_edges]
    dict set edges az {{0.7 4.63} {20.7 24.6} {40.7 41.5}}
    write_phases $folder $edges
    lassign [run_post $folder] code output
    list $code [near [figure $output gap_min_ns] 70.0 0.01] [regexp {below 80 ns} $output]
} -result {1 1 1}
test lshift-swapped-edge {TR closing before AZ opens fails} -body {
    set folder [scratch swapped]
    set edges [product_edges]
    dict set edges tr {{4.55 20.5} {24.7 40.5}}
    write_phases $folder $edges
    lassign [run_post $folder] code output
    list $code [near [figure $output gap_min_ns] -50.0 0.01]
} -result {1 1}
test lshift-missing-span {a shifter that never flips for one row fails} -body {
    set folder [scratch missing]
    set edges [product_edges]
    dict set edges stb {{7.0 7.4}}
    write_phases $folder $edges
    lassign [run_post $folder] code output
    list $code [regexp {stb has 1 spans or changes, not 2} $output]
} -result {1 1}
test lshift-weak-swing {a phase that reaches only 60 % of VDD fails} -body {
    set folder [scratch weak]
    write_phases $folder [product_edges] 1.98
    lassign [run_post $folder] code output
    list $code [regexp {az swings only} $output]
} -result {1 1}
test lshift-no-file {a run without its trace file fails} -body {
    set folder [scratch none]
    write_phases $folder [product_edges]
    file delete [file join $folder phases.txt]
    lassign [run_post $folder] code output
    list $code [regexp {no trace file} $output]
} -result {1 1}
test lshift-reversal {a run whose log shows a time reversal of the sequencer fails} -body {
    set folder [scratch reversal]
    write_phases $folder [product_edges]
    set channel [open [file join $folder run.log] a]
    puts $channel "Error: time reversal (5.05e-06->5.048372939e-06) in Icarus Shim VPI!"
    close $channel
    lassign [run_post $folder] code output
    list $code [regexp {went back in time 1 times} $output]
} -result {1 1}
test lshift-no-log {a run without its simulation log fails} -body {
    set folder [scratch nolog]
    write_phases $folder [product_edges]
    file delete [file join $folder run.log]
    lassign [run_post $folder] code output
    list $code [regexp {no simulation log} $output]
} -result {1 1}
test lshift-garbled {a garbled trace line fails} -body {
    lassign [run_post [file join $cases phases_garbled]] code output
    list $code [regexp {not a number} $output]
} -result {1 1}
test lshift-wrong-columns {a trace file without the RNG column fails} -body {
    lassign [run_post [file join $cases phases_columns]] code output
    list $code [regexp {has columns} $output]
} -result {1 1}

# shifter delay bench
set shifter_post [file join $here .. benches post shifter.tcl]

proc run_shifter {folder} {
    global shifter_post
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh $shifter_post 2>@1} output]
    return [list $code $output]
}

# piecewise-linear value at time t of a list of {time value} pairs in ns, held past its ends
proc pwl_at {points t} {
    set previous ""
    foreach {time value} $points {
        if {$t <= $time} {
            if {$previous eq ""} {
                return $value
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($value - $v0) * ($t - $t0) / double($time - $t0)}]
        }
        set previous [list $time $value]
    }
    return [lindex $points end]
}

# wrdata columns of the bench, sampled at every breakpoint of the traces, times in ns
proc write_edges {folder traces {vddl 1.2} {vdd 3.3}} {
    file mkdir $folder
    set times {0 120}
    foreach name {in out outb} {
        foreach {time value} [dict get $traces $name] {
            lappend times $time
        }
    }
    set text "time v(vddl) v(vdd) v(in) v(out) v(outb)\n"
    foreach time [lsort -real -unique $times] {
        set line [list [format %.12e [expr {$time * 1e-9}]] $vddl $vdd]
        foreach name {in out outb} {
            lappend line [format %.9e [pwl_at [dict get $traces $name] $time]]
        }
        append text "[join $line]\n"
    }
    set channel [open [file join $folder edges.txt] w]
    puts -nonewline $channel $text
    close $channel
}

# IN crosses 0.6 V at 20 and 70 ns; OUT crosses 1.65 V 2 ns after the rise and 5 ns after
# the fall, OUTB 1 ns and 3 ns after them
proc shifter_edges {} {
    dict create \
        in {19 0 21 1.2 69 1.2 71 0} \
        out {21 0 23 3.3 74 3.3 76 0} \
        outb {20.5 3.3 21.5 0 72.5 0 73.5 3.3}
}

test shifter-known {delays of 2, 5, 3 and 1 ns at VDDL/2 and VDD/2 give a worst of 5 ns on OUT's fall} -body {
    set folder [scratch shifter_known]
    write_edges $folder [shifter_edges]
    lassign [run_shifter $folder] code output
    list $code [near [figure $output delay_out_rise_ns] 2.0 0.001] \
        [near [figure $output delay_out_fall_ns] 5.0 0.001] \
        [near [figure $output delay_outb_rise_ns] 3.0 0.001] \
        [near [figure $output delay_outb_fall_ns] 1.0 0.001] \
        [near [figure $output delay_max_ns] 5.0 0.001] [regexp {slowest edge: out_fall} $output]
} -result {0 1 1 1 1 1 1}
test shifter-worst-first {a 9 ns rise of OUT is the worst, ahead of the other three} -body {
    set folder [scratch shifter_first]
    set edges [shifter_edges]
    dict set edges out {28 0 30 3.3 74 3.3 76 0}
    write_edges $folder $edges
    lassign [run_shifter $folder] code output
    list $code [near [figure $output delay_max_ns] 9.0 0.001] [regexp {slowest edge: out_rise} $output]
} -result {0 1 1}
test shifter-worst-third {a 7 ns rise of OUTB is the worst, ahead of OUT's 5 ns fall} -body {
    set folder [scratch shifter_third]
    set edges [shifter_edges]
    dict set edges outb {20.5 3.3 21.5 0 76.5 0 77.5 3.3}
    write_edges $folder $edges
    lassign [run_shifter $folder] code output
    list $code [near [figure $output delay_max_ns] 7.0 0.001] [regexp {slowest edge: outb_rise} $output]
} -result {0 1 1}
test shifter-worst-last {a 6 ns fall of OUTB is the worst, behind OUT's 5 ns fall in the list} -body {
    set folder [scratch shifter_last]
    set edges [shifter_edges]
    dict set edges outb {25.5 3.3 26.5 0 72.5 0 73.5 3.3}
    write_edges $folder $edges
    lassign [run_shifter $folder] code output
    list $code [near [figure $output delay_max_ns] 6.0 0.001] [regexp {slowest edge: outb_fall} $output]
} -result {0 1 1}
test shifter-swapped-outputs {OUT falling on the input's rise fails} -body {
    set folder [scratch shifter_swapped]
    set edges [shifter_edges]
    set out [dict get $edges out]
    dict set edges out [dict get $edges outb]
    dict set edges outb $out
    write_edges $folder $edges
    lassign [run_shifter $folder] code output
    list $code [regexp {output's falls where the input's rise asks it to rise} $output]
} -result {1 1}
test shifter-early-output {an output that changes before the input fails} -body {
    set folder [scratch shifter_early]
    set edges [shifter_edges]
    dict set edges out {17 0 19 3.3 74 3.3 76 0}
    write_edges $folder $edges
    lassign [run_shifter $folder] code output
    list $code [regexp {comes before the input's rise} $output]
} -result {1 1}
test shifter-late-output {an output that rises only after the input has fallen fails} -body {
    set folder [scratch shifter_late]
    set edges [shifter_edges]
    dict set edges out {70.5 0 72.5 3.3 79 3.3 81 0}
    write_edges $folder $edges
    lassign [run_shifter $folder] code output
    list $code [regexp {had not answered the input's rise} $output]
} -result {1 1}
test shifter-glitch {an output that crosses four times fails} -body {
    set folder [scratch shifter_glitch]
    set edges [shifter_edges]
    dict set edges out {21 0 23 3.3 40 3.3 41 0 42 3.3 74 3.3 76 0}
    write_edges $folder $edges
    lassign [run_shifter $folder] code output
    list $code [regexp {crosses 4 times} $output]
} -result {1 1}
test shifter-stuck {an output that never leaves VSS fails} -body {
    set folder [scratch shifter_stuck]
    set edges [shifter_edges]
    dict set edges out {0 0}
    write_edges $folder $edges
    lassign [run_shifter $folder] code output
    list $code [regexp {out swings only} $output]
} -result {1 1}
test shifter-input-order {an input that falls before it rises fails} -body {
    set folder [scratch shifter_order]
    set edges [shifter_edges]
    dict set edges in {0 1.2 19 1.2 21 0 69 0 71 1.2}
    write_edges $folder $edges
    lassign [run_shifter $folder] code output
    list $code [regexp {crosses as 'fall rise'} $output]
} -result {1 1}
test shifter-supplies {VDD below VDDL fails} -body {
    set folder [scratch shifter_supplies]
    write_edges $folder [shifter_edges] 1.2 1.0
    lassign [run_shifter $folder] code output
    list $code [regexp {not a level shifter's} $output]
} -result {1 1}
test shifter-no-file {a run without its trace file fails} -body {
    set folder [scratch shifter_none]
    file mkdir $folder
    lassign [run_shifter $folder] code output
    list $code [regexp {no trace file} $output]
} -result {1 1}
test shifter-garbled {a garbled trace line fails} -body {
    lassign [run_shifter [file join $cases lshift_edges_garbled]] code output
    list $code [regexp {not a number} $output]
} -result {1 1}
test shifter-wrong-columns {a trace file without OUTB fails} -body {
    lassign [run_shifter [file join $cases lshift_edges_columns]] code output
    list $code [regexp {has columns} $output]
} -result {1 1}

file delete -force {*}$folders
cleanupTests
