package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches lib logic.tcl]
set cases [file join [file dirname [info script]] cases]

proc case {name} {
    global cases
    logic::read_text [file join $cases $name] "test case $name"
}

# detailed router's log
test route-clean {the last pass's count stands, not an earlier larger one} -body {
    logic::route_violations [case route_clean.log]
} -result 0
test route-dirty {a final count of four is read} -body {
    logic::route_violations [case route_dirty.log]
} -result 4
test route-garbled {a count that is not a number fails} -body {
    logic::route_violations [case route_garbled.log]
} -returnCodes error -match glob -result {*not a count*}
test route-uncounted {a log without a count fails} -body {
    logic::route_violations [case route_uncounted.log]
} -returnCodes error -match glob -result {*no violation count*}
test route-missing {a missing log fails} -body {
    logic::read_text [file join $cases no_such_route.log] "detailed routing log"
} -returnCodes error -match glob -result {no detailed routing log at *}

# antenna check after routing
test antenna-clean {a clean check reads zero} -body {
    logic::antenna_violations [case route_clean.log]
} -result 0
test antenna-last {the check after routing stands over the earlier one} -body {
    logic::antenna_violations [case route_dirty.log]
} -result 2
test antenna-uncounted {a log without an antenna count fails} -body {
    logic::antenna_violations [case route_uncounted.log]
} -returnCodes error -match glob -result {*no antenna count*}

# router's DRC report
test drc-three {three entries, one with a comment, count three} -body {
    logic::drc_report_violations [case route_drc_three.rpt]
} -result 3
test drc-empty {an empty report counts zero} -body {
    logic::drc_report_violations ""
} -result 0
test drc-garbled {a line outside the entry form fails} -body {
    logic::drc_report_violations [case route_drc_garbled.rpt]
} -returnCodes error -match glob -result {unreadable line 5 *}
test drc-headless {a bbox before any violation type fails} -body {
    logic::drc_report_violations [join [lrange [split [case route_drc_three.rpt] \n] 2 end] \n]
} -returnCodes error -match glob -result {unreadable line 1 *}

# worst slack
test slack-report {a timing report gives its setup and hold slack} -body {
    set report [case timing_slow.log]
    list [logic::worst_slack $report max] [logic::worst_slack $report min]
} -result {78.4041 0.4235}
test slack-worst-either-order {the lower of two slacks wins in both orders} -body {
    set forward "worst slack min 0.3120\nworst slack min -0.0450\n"
    set backward "worst slack min -0.0450\nworst slack min 0.3120\n"
    list [logic::worst_slack $forward min] [logic::worst_slack $backward min]
} -result {-0.045 -0.045}
test slack-check-apart {setup lines do not count as hold} -body {
    logic::worst_slack "worst slack max -1.5\nworst slack min 0.25\n" min
} -result 0.25
test slack-unconstrained {an INF slack from an unconstrained design fails} -body {
    logic::worst_slack "worst slack max INF\n" max
} -returnCodes error -match glob -result {*not a number*}
test slack-absent {a report without the check fails} -body {
    logic::worst_slack [case route_clean.log] max
} -returnCodes error -match glob -result {no worst max slack*}
test slack-garbled {a slack that is not a number fails} -body {
    logic::worst_slack "worst slack min 0.2ns\n" min
} -returnCodes error -match glob -result {*not a number*}

# timer warnings
test warnings-clean {a clean timing report has no warnings} -body {
    logic::timing_warnings [case timing_slow.log]
} -result {}
test warnings-unconstrained {unconstrained endpoints are a warning} -body {
    logic::timing_warnings [case timing_unconstrained.log]
} -result {{Warning: There are 9 unconstrained endpoints.}}
test warnings-tagged {a tagged warning of the timer is found} -body {
    llength [logic::timing_warnings "x\n\[WARNING STA-1551\] no parasitics\nworst slack max 1.0\n"]
} -result 1

cleanupTests
