package require Tcl 8.6

namespace eval logic {}

proc logic::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc logic::count {text what} {
    if {![string is digit -strict $text]} {
        error "$what is not a count: '$text'"
    }
    return [scan $text %d]
}

# the detailed router prints a count after every pass; the last one stands
proc logic::route_violations {text} {
    set matches [regexp -all -inline -line \
        {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $text]
    if {[llength $matches] == 0} {
        error "the routing log has no violation count (DRT-0199)"
    }
    return [count [lindex $matches end] "the router's violation count"]
}

# the router's final report: an entry of srcs, an optional comment and a bbox for each violation
proc logic::drc_report_violations {text} {
    set violations 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr violations
        } elseif {$violations == 0
                || ![regexp {^\s+(srcs:|comment:|bbox = \()} $line]} {
            error "unreadable line $number of the routing DRC report: '$line'"
        }
    }
    return $violations
}

# check_antennas runs after routing, so the last net count is the one of the routed design
proc logic::antenna_violations {text} {
    set matches [regexp -all -inline -line \
        {^\[INFO ANT-0002\] Found (\S+) net violations\.$} $text]
    if {[llength $matches] == 0} {
        error "the routing log has no antenna count (ANT-0002)"
    }
    return [count [lindex $matches end] "the antenna violation count"]
}

# check_setup and the timer warn of unconstrained endpoints, loops and unread parasitics
proc logic::timing_warnings {text} {
    regexp -all -inline -line {^(?:Warning: |\[WARNING ).*$} $text
}

# worst of every "worst slack max|min X" line, in ns
proc logic::worst_slack {text check} {
    if {$check ni {max min}} {
        error "the check must be max or min, not '$check'"
    }
    set worst ""
    foreach {line value} [regexp -all -inline -line "^worst slack $check (.*)\$" $text] {
        set value [string trim $value]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value] || abs($value) > 1e6} {
            error "worst $check slack is not a number: '$value'"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no worst $check slack in the timing report"
    }
    return [expr {double($worst)}]
}

# the reset testbench: one line for each unknown output and each PWDN found low in reset or
# asleep, then its summary
proc logic::reset_result {text} {
    set summaries [regexp -all -inline -line \
        {^reset test: (\S+) checks, (\S+) unknown, (\S+) with PWDN low, (\S+) rows$} $text]
    if {[llength $summaries] != 5} {
        error "the reset test gave [expr {[llength $summaries] / 5}] summaries, not one"
    }
    lassign $summaries -> checks unknowns awake rows
    set checks [count $checks "the reset test's check count"]
    set unknowns [count $unknowns "the reset test's unknown count"]
    set awake [count $awake "the reset test's count of PWDN low"]
    set rows [count $rows "the reset test's row count"]
    if {$checks == 0} {
        error "the reset test checked nothing"
    }
    set listed [llength [regexp -all -inline -line {^unknown \S+ at } $text]]
    if {$listed != $unknowns} {
        error "the reset test lists $listed unknown outputs but counts $unknowns"
    }
    set listed [llength [regexp -all -inline -line {^PWDN low at } $text]]
    if {$listed != $awake} {
        error "the reset test lists PWDN low $listed times but counts $awake"
    }
    return [list $checks $unknowns $awake $rows]
}
