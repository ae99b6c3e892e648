package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches lib logic.tcl]
set cases [file join [file dirname [info script]] cases]

proc case {name} {
    global cases
    logic::read_text [file join $cases $name] "test case $name"
}

test reset-clean {a clean run gives its checks and no unknowns} -body {
    logic::unknowns [case reset_clean.log]
} -result {240 0}
test reset-unknown {an output left out of reset is counted at every check} -body {
    logic::unknowns [case reset_unknown.log]
} -result {240 19}
test reset-miscount {a summary that disagrees with the listed outputs fails} -body {
    logic::unknowns [case reset_miscount.log]
} -returnCodes error -match glob -result {*lists 18 unknown outputs but counts 19}
test reset-no-summary {a run that stops before its summary fails} -body {
    logic::unknowns [case reset_no_summary.log]
} -returnCodes error -match glob -result {*0 summaries*}
test reset-garbled {a summary that is not a count fails} -body {
    logic::unknowns [case reset_garbled.log]
} -returnCodes error -match glob -result {*not a count*}
test reset-twice {two summaries fail} -body {
    set text [case reset_clean.log]
    logic::unknowns $text$text
} -returnCodes error -match glob -result {*2 summaries*}
test reset-nothing {a run of no checks fails} -body {
    logic::unknowns "reset test: 0 checks, 0 unknown\n"
} -returnCodes error -match glob -result {*checked nothing}
test reset-missing {a missing log fails} -body {
    logic::read_text [file join $cases no_such_reset.log] "rtl simulation log"
} -returnCodes error -match glob -result {no rtl simulation log at *}

cleanupTests
