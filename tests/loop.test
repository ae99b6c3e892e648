package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches post measure.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# margin of gain / ((1 + j f / p1) (1 + j f / p2)) in closed form
proc two_pole_margin {gain p1 p2} {
    # |T| = 1: (1 + x1^2)(1 + x2^2) = gain^2, a quadratic in f^2
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1.0 - $gain * $gain}]
    set f2 [expr {(-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a)}]
    set f [expr {sqrt($f2)}]
    return [expr {180.0 - 180.0 / acos(-1.0) * (atan($f / $p1) + atan($f / $p2))}]
}

test injection-exact {the injection formula returns T for any output impedance} -body {
    # T = 3 - 4j behind an output of 0.7 times the load
    set r 0.7
    set a_re [expr {3.0 * (1 + $r)}]
    set a_im [expr {-4.0 * (1 + $r)}]
    lassign [measure::injection_loop [list [expr {$a_re + $r}] $a_im] \
        [list [expr {($a_re + 1) / $r}] [expr {$a_im / $r}]]] re im
    list [near $re 3.0 1e-12] [near $im -4.0 1e-12]
} -result {1 1}

test injection-not-either-alone {Tv alone and Ti alone both read the loop wrong} -body {
    # T = 7 behind an output of half the load's impedance gives Tv = 11 and Ti = 23
    lassign [measure::injection_loop {11.0 0.0} {23.0 0.0}] re im
    list [near $re 7.0 1e-12] [near $im 0.0 1e-12]
} -result {1 1}

test injection-singular {Tv + Ti = -2 fails} -body {
    measure::injection_loop {-1.0 0.0} {-1.0 0.0}
} -returnCodes error -match glob -result {*singular*}

test injection-two-pole-deck {a two-pole loop of bench elements in ngspice gives its closed-form margin} -setup {
    set folder [makeDirectory twopole]
    file copy -force [file join $here cases two_pole_loop.sp] $folder
} -body {
    exec sh -c "cd '$folder' && ngspice -b two_pole_loop.sp > run.log 2>&1"
    lassign [measure::injection_response [file join $folder loop_v_0.txt] \
        [file join $folder loop_i_0.txt]] frequencies magnitudes phases
    lassign [measure::phase_margin $frequencies $magnitudes $phases] margin crossover
    # gm1 r1 = 10, gm2 (r2 || rload) = 5, poles at 1 / (2 pi 1 Mohm 100 pF) and
    # 1 / (2 pi 0.5 Mohm 1 pF)
    set pi [expr {acos(-1.0)}]
    set expected [two_pole_margin 50.0 [expr {1.0 / (2 * $pi * 1e-4)}] [expr {1.0 / (2 * $pi * 0.5e-6)}]]
    list [near $margin $expected 0.3] [near [lindex $magnitudes 0] 50.0 0.5] [format %.1f $expected]
} -cleanup {
    removeDirectory twopole
} -result {1 1 77.5}

test injection-two-pole-wrong-sign {the same loop with positive feedback fails} -setup {
    set folder [makeDirectory twopole]
    set channel [open [file join $here cases two_pole_loop.sp] r]
    set deck [string map {{.param sign=1} {.param sign=-1}} [read $channel]]
    close $channel
    set channel [open [file join $folder two_pole_loop.sp] w]
    puts -nonewline $channel $deck
    close $channel
} -body {
    exec sh -c "cd '$folder' && ngspice -b two_pole_loop.sp > run.log 2>&1"
    lassign [measure::injection_response [file join $folder loop_v_0.txt] \
        [file join $folder loop_i_0.txt]] frequencies magnitudes phases
    measure::phase_margin $frequencies $magnitudes $phases
} -cleanup {
    removeDirectory twopole
} -returnCodes error -match glob -result {*wrong sign*}

test injection-garbled {a garbled injection file fails} -setup {
    set folder [makeDirectory twopole]
    set channel [open [file join $folder loop_v_0.txt] w]
    puts $channel "1e3 2.0 1e3"
    close $channel
    set channel [open [file join $folder loop_i_0.txt] w]
    puts $channel "1e3 2.0 1e3 0.0"
    close $channel
} -body {
    measure::injection_response [file join $folder loop_v_0.txt] [file join $folder loop_i_0.txt]
} -cleanup {
    removeDirectory twopole
} -returnCodes error -match glob -result {*unreadable*}

# operating point of each loop state
test state-good {a state at its level with the latch as the state wants passes} -body {
    list [format %.4f [measure::check_state "state 0 target 1.0 vout 1.0031 inn 1.0 kflag 1e-9" 1 3.3]] \
        [format %.4f [measure::check_state "state 3 target 1.65 vout 1.6420 inn 1.0 kflag 3.3" 1 3.3]] \
        [format %.4f [measure::check_state "state 1 target 2.35 vout 2.3500 inn 1.0 kflag 0.001" 0.0 3.3]]
} -result {0.0031 -0.0080 0.0000}
test state-knee-cleared {a knee state whose latch came up cleared fails} -body {
    measure::check_state "state 2 target 1.25 vout 1.2510 inn 1.0 kflag 0.0002" 1 3.6
} -returnCodes error -match glob -result {state 2 has KFLAG at 0.000 V, where the latch must be set}
test state-plain-set {a state without the knee whose latch came up set fails} -body {
    measure::check_state "state 4 target 1.65 vout 1.6490 inn 1.0 kflag 3.59" 0 3.6
} -returnCodes error -match glob -result {state 4 has KFLAG at 3.590 V, where the latch must be cleared}
test state-auto-zero-set {auto-zero with the latch set fails in a knee run too} -body {
    measure::check_state "state 0 target 1.0 vout 1.0 inn 1.0 kflag 3.0" 1 3.0
} -returnCodes error -match glob -result {*where the latch must be cleared}
test state-flag-between {KFLAG between the rails is no state} -body {
    measure::check_state "state 1 target 1.5 vout 1.5 inn 1.0 kflag 1.6" 1 3.3
} -returnCodes error -match glob -result {KFLAG at 1.6 V is no decision*}
test state-off-level {an output 25 mV from its level fails} -body {
    measure::check_state "state 1 target 2.35 vout 2.325 inn 1.0 kflag 0.0" 0 3.3
} -returnCodes error -match glob -result {state 1 puts VOUT at 2.3250 V, -25.0 mV from its level*}
test state-garbled {a garbled state line or knee fails} -body {
    list [catch {measure::check_state "state 1 target 2.35 vout 2.35 inn 1.0" 0 3.3}] \
        [catch {measure::check_state "state 1 target 2.35 vout 2.35 inn 1.0 kflag x" 0 3.3}] \
        [catch {measure::check_state "state 1 target 2.35 vout 2.35 inn 1.0 kflag 0" 0.5 3.3}]
} -result {1 1 1}

cleanupTests
