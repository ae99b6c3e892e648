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

file delete -force {*}$folders
cleanupTests
