package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches lib logic.tcl]
set cases [file join [file dirname [info script]] cases]

proc case {name} {
    global cases
    logic::read_text [file join $cases $name] "test case $name"
}

test reset-clean {a clean run gives its checks, no unknowns, PWDN high and its row} -body {
    logic::reset_result [case reset_clean.log]
} -result {540 0 0 1}
test reset-unknown {an output left out of reset is counted at every check} -body {
    logic::reset_result [case reset_unknown.log]
} -result {540 319 0 1}
test reset-awake {PWDN reset low is counted in reset and until SLEEP is taken} -body {
    logic::reset_result [case reset_awake.log]
} -result {540 0 11 1}
test reset-no-row {a run whose row never came reads zero rows} -body {
    logic::reset_result [string map {"1 rows" "0 rows"} [case reset_clean.log]]
} -result {540 0 0 0}
test reset-miscount {a summary that disagrees with the listed outputs fails} -body {
    logic::reset_result [case reset_miscount.log]
} -returnCodes error -match glob -result {*lists 318 unknown outputs but counts 319}
test reset-awake-miscount {a PWDN count that disagrees with its listed lines fails} -body {
    set text [case reset_awake.log]
    logic::reset_result [regsub {PWDN low at 121 ns in reset\n} $text ""]
} -returnCodes error -match glob -result {*lists PWDN low 10 times but counts 11}
test reset-no-summary {a run that stops before its summary fails} -body {
    logic::reset_result [case reset_no_summary.log]
} -returnCodes error -match glob -result {*0 summaries*}
test reset-old-summary {a summary without the PWDN and row counts fails} -body {
    logic::reset_result "reset test: 240 checks, 0 unknown\n"
} -returnCodes error -match glob -result {*0 summaries*}
test reset-garbled {a summary that is not a count fails} -body {
    logic::reset_result [case reset_garbled.log]
} -returnCodes error -match glob -result {*not a count*}
test reset-twice {two summaries fail} -body {
    set text [case reset_clean.log]
    logic::reset_result $text$text
} -returnCodes error -match glob -result {*2 summaries*}
test reset-nothing {a run of no checks fails} -body {
    logic::reset_result "reset test: 0 checks, 0 unknown, 0 with PWDN low, 1 rows\n"
} -returnCodes error -match glob -result {*checked nothing}
test reset-missing {a missing log fails} -body {
    logic::read_text [file join $cases no_such_reset.log] "rtl simulation log"
} -returnCodes error -match glob -result {no rtl simulation log at *}

cleanupTests
