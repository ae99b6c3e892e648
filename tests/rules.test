package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set rules [file join $here .. layout rules.py]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set folder [makeDirectory rulecases]
exec $python [file join $here cases rule_layouts.py] $folder

# exit code and the count of one rule's line
proc check {case rule} {
    global python rules folder
    set code [catch {exec $python $rules [file join $folder $case.gds] 2>@1} output]
    if {![regexp -line "^[string map {. \\.} $rule]: (\\d+) " $output -> count]} {
        return [list $code "no $rule line"]
    }
    return [list $code $count]
}

test rules-lub-holds {N+ whose far end is 19.5 um from a tie holds} -body {
    check lub_holds LU.b
} -result {0 0}
test rules-lub-breaks {N+ whose far end is 20.5 um from a tie breaks, though its near end is close} -body {
    check lub_breaks LU.b
} -result {1 1}
test rules-lub-well {active inside a well needs no substrate tie} -body {
    check lub_well LU.b
} -result {0 0}
test rules-m1e-holds {0.22 um beside a 0.4 um Metal1 line holds} -body {
    check m1e_holds M1.e
} -result {0 0}
test rules-m1e-breaks {0.20 um beside a 0.4 um Metal1 line breaks} -body {
    check m1e_breaks M1.e
} -result {1 1}
test rules-m1e-narrow {0.18 um beside a 0.3 um Metal1 line holds, since the line is not wider than 0.3 um} -body {
    check m1e_narrow M1.e
} -result {0 0}
test rules-m1e-short {0.20 um over a run of 0.9 um holds} -body {
    check m1e_short M1.e
} -result {0 0}
test rules-m2e-holds {0.24 um beside a 0.4 um Metal2 line holds} -body {
    check m2e_holds M2.e
} -result {0 0}
test rules-m2e-breaks {0.23 um beside a 0.4 um Metal2 line breaks} -body {
    check m2e_breaks M2.e
} -result {1 1}
test rules-m3f-holds {0.6 um beside an 11 um Metal3 line over 12 um holds} -body {
    check m3f_holds M3.f
} -result {0 0}
test rules-m3f-breaks {0.5 um beside an 11 um Metal3 line over 12 um breaks} -body {
    check m3f_breaks M3.f
} -result {1 1}
test rules-tm2-holds {5 um beside a 6 um TopMetal2 line over 60 um holds} -body {
    check tm2_holds TM2.bR
} -result {0 0}
test rules-tm2-breaks {4.9 um beside a 6 um TopMetal2 line over 60 um breaks} -body {
    check tm2_breaks TM2.bR
} -result {1 1}
test rules-missing {a missing layout fails} -body {
    catch {exec $python $rules [file join $folder no_such.gds] 2>@1} output
} -result 1
test rules-unreadable {an unreadable layout fails} -setup {
    set channel [open [file join $folder garbled.gds] w]
    puts $channel "not a layout"
    close $channel
} -body {
    list [catch {exec $python $rules [file join $folder garbled.gds] 2>@1} output] \
        [string match "*not a readable layout*" $output]
} -result {1 1}

removeDirectory rulecases
cleanupTests
