package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join $here .. benches post colbias.tcl]
source $post
set cases [file join $here cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# 5 uA at the reset level, falling linearly by 1 % to 0.4 V and steeply below it
proc sweep {} {
    set steps {}
    foreach {column current} {
        1.95 5.0010e-6  1.85 4.9990e-6
        0.45 4.9550e-6  0.425 4.9525e-6  0.40 4.9500e-6  0.375 4.90e-6  0.35 4.80e-6
    } {
        lappend steps [list $column $current $current]
    }
    return $steps
}

# runs the post on a folder made from two case files; returns its exit code and output
proc run_post {steps values} {
    global post cases
    set folder [makeDirectory colbias_run]
    file copy -force [file join $cases $steps] [file join $folder steps.txt]
    file copy -force [file join $cases $values] [file join $folder measures.txt]
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh $post 2>@1} output]
    removeDirectory colbias_run
    return [list $code $output]
}

test current-between-steps {a level between two steps reads the line between them} -body {
    near [sink::current_at [sweep] 1.9] 5.0e-6 1e-15
} -result 1
test current-at-step {a level on a step reads that step's current} -body {
    near [sink::current_at [sweep] 0.375] 4.90e-6 1e-15
} -result 1
test drop-one-percent {5 uA at 1.9 V and 4.95 uA at 0.4 V is a drop of 1 %} -body {
    near [sink::drop_pct [sweep] 1.9 0.4] 1.0 1e-9
} -result 1
test drop-deeper-foot {at 0.375 V the same sink has fallen by 2 %} -body {
    near [sink::drop_pct [sweep] 1.9 0.375] 2.0 1e-9
} -result 1
test drop-either-order {steps in falling or rising order give the same drop} -body {
    list [near [sink::drop_pct [sweep] 1.9 0.4] 1.0 1e-9] \
        [near [sink::drop_pct [lreverse [sweep]] 1.9 0.4] 1.0 1e-9]
} -result {1 1}
test drop-rising-current {a current that rises towards the foot gives a negative drop} -body {
    set steps [lmap step [sweep] {
        lassign $step column current
        set mirrored [expr {1.0e-5 - $current}]
        list $column $mirrored $mirrored
    }]
    near [sink::drop_pct $steps 1.9 0.4] [expr {-100.0 * 0.05 / 5.0}] 1e-9
} -result 1
test drop-swapped-levels {a foot above the reset level fails} -body {
    sink::drop_pct [sweep] 0.4 1.9
} -returnCodes error -match glob -result {the foot level*}
test level-outside {a level outside the sweep fails} -body {
    sink::current_at [sweep] 0.3
} -returnCodes error -match glob -result {no two steps lie either side*}
test not-settled {a hold whose current still moves fails} -body {
    set steps [sweep]
    lset steps 4 1 4.9450e-6
    sink::drop_pct $steps 1.9 0.4
} -returnCodes error -match glob -result {*had not settled*}
test no-current {a sink that draws nothing fails} -body {
    set steps [sweep]
    lset steps 0 {1.95 0 0}
    sink::drop_pct $steps 1.9 0.4
} -returnCodes error -match glob -result {the sink draws no current*}
test one-step {one step is no sweep} -body {
    sink::drop_pct [lrange [sweep] 0 0] 1.9 0.4
} -returnCodes error -match glob -result {the sweep needs at least two steps*}
test compliance-on-step {the same sink has fallen by 1 % at 0.4 V and by 2 % at 0.375 V} -body {
    list [near [sink::compliance [sweep] 1.9 1.0] 0.4 1e-9] \
        [near [sink::compliance [lreverse [sweep]] 1.9 2.0] 0.375 1e-9]
} -result {1 1}
test compliance-between-steps {a fall of 1.5 % lies halfway between 0.4 and 0.375 V} -body {
    near [sink::compliance [sweep] 1.9 1.5] 0.3875 1e-9
} -result 1
test compliance-beyond-sweep {a fall that the sweep never reaches fails} -body {
    sink::compliance [sweep] 1.9 5.0
} -returnCodes error -match glob -result {the current does not fall by 5.0 %*}
test compliance-wide-gap {a fall read across the gap from the reset level to the foot fails} -body {
    sink::compliance [sweep] 1.9 0.5
} -returnCodes error -match glob -result {*too far apart}

test post-good {the post prints the drop of a written sweep} -body {
    lassign [run_post colbias_steps_good.txt colbias_levels.txt] code output
    list $code [regexp -line {^drop_pct = 1$} $output] [regexp -line {^reset_ua = 5$} $output] \
        [regexp -line {^compliance_v = 0.4$} $output]
} -result {0 1 1 1}
test post-garbled {a garbled line in the sweep fails the post} -body {
    lindex [run_post colbias_steps_garbled.txt colbias_levels.txt] 0
} -result 1
test post-short-row {a row without its late current fails the post} -body {
    lindex [run_post colbias_steps_short.txt colbias_levels.txt] 0
} -result 1
test post-no-foot {a measures file without the foot level fails the post} -body {
    lassign [run_post colbias_steps_good.txt colbias_levels_no_foot.txt] code output
    list $code [string match "*missing measurement 'foot_level'*" $output]
} -result {1 1}
test post-no-sweep {a folder without the sweep fails the post} -body {
    set folder [makeDirectory colbias_empty]
    file copy -force [file join $cases colbias_levels.txt] [file join $folder measures.txt]
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh $post 2>@1} output]
    removeDirectory colbias_empty
    list $code [string match "*no sink step*" $output]
} -result {1 1}

cleanupTests
