package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post measure.tcl]
set cases [file join [file dirname [info script]] cases]

# a comparator whose knee lies at one code after a row without the knee and at another after
# a knee row; the first row starts from a cleared latch
proc search {trials direction rising falling} {
    set state [measure::search_start $trials $direction]
    set previous 0
    while {[set next [measure::search_next $state]] ne ""} {
        if {[dict get $state rows] > 100} {
            error "the knee search has not ended after 100 rows"
        }
        set knee [expr {$previous ? $falling : $rising}]
        set previous [expr {[lindex $next 1] > $knee}]
        set state [measure::search_record $state $previous]
    }
    return $state
}

proc read_search {name} {
    global cases
    return [measure::read_rows [file join $cases $name] 4 "search row"]
}

# bisection from below and from above
test search-rising {the search from below finds the rising knee to half a code} -body {
    measure::search_knee [search 7 rising 70.4 60.2]
} -result 70.5
test search-falling {the search from above finds the falling knee to half a code} -body {
    measure::search_knee [search 7 falling 70.4 60.2]
} -result 60.5
test search-rising-reversed {the search from below ignores a falling knee above the rising one} -body {
    measure::search_knee [search 7 rising 20.7 100.2]
} -result 20.5
test search-falling-reversed {the search from above ignores a rising knee below the falling one} -body {
    measure::search_knee [search 7 falling 20.7 100.2]
} -result 100.5
test search-first-rows-rising {a cleared row at the lower end, then a trial at the middle} -body {
    set state [measure::search_start 7 rising]
    set first [measure::search_next $state]
    set state [measure::search_record $state 0]
    list $first [measure::search_next $state]
} -result {{prepare 0} {rising 64}}
test search-first-rows-falling {a knee row at the upper end, then a trial at the middle} -body {
    set state [measure::search_start 7 falling]
    set first [measure::search_next $state]
    set state [measure::search_record $state 1]
    list $first [measure::search_next $state]
} -result {{prepare 128} {falling 64}}
test search-condition-rising {a rising trial that engaged is followed by a row at the lower end} -body {
    set state [measure::search_start 7 rising]
    foreach flag {0 1} {
        set state [measure::search_record $state $flag]
    }
    set after [measure::search_next $state]
    set state [measure::search_record $state 0]
    list $after [measure::search_next $state]
} -result {{prepare 0} {rising 32}}
test search-condition-falling {a falling trial that did not engage is followed by a row at the upper end} -body {
    set state [measure::search_start 7 falling]
    foreach flag {1 0} {
        set state [measure::search_record $state $flag]
    }
    set after [measure::search_next $state]
    set state [measure::search_record $state 1]
    list $after [measure::search_next $state]
} -result {{prepare 128} {falling 96}}
test search-no-condition-after-last {the last trial ends the search whatever it left} -body {
    set state [measure::search_start 1 rising]
    foreach flag {0 1} {
        set state [measure::search_record $state $flag]
    }
    list [measure::search_next $state] [dict get $state rows]
} -result {{} 2}
test search-rows-bound {every knee completes each search within the bound, which is met} -body {
    set result {}
    foreach direction {rising falling} {
        set most 0
        set wrong 0
        for {set rising 0} {$rising < 16} {incr rising} {
            for {set falling 0} {$falling < 16} {incr falling} {
                set state [search 4 $direction [expr {$rising + 0.3}] [expr {$falling + 0.6}]]
                set most [expr {max($most, [dict get $state rows])}]
                set expected [expr {$direction eq "rising" ? $rising : $falling}]
                if {![catch {measure::search_knee $state} knee] && $knee != $expected + 0.5} {
                    incr wrong
                }
            }
        }
        lappend result $direction $most $wrong
    }
    lappend result [measure::search_rows_most 4]
} -result {rising 8 0 falling 8 0 8}
test search-worst-rising {a rising knee at the foot of the bracket takes a conditioning row after every trial but the last} -body {
    dict get [search 7 rising 1.5 1.5] rows
} -result 14
test search-worst-falling {a falling knee at the top of the bracket takes a conditioning row after every trial but the last} -body {
    dict get [search 7 falling 126.5 126.5] rows
} -result 14
test search-rising-below {a rising knee below the bracket fails on the first row} -body {
    search 7 rising -3.0 -3.0
} -returnCodes error -match glob -result {*not within the search bracket: a row at its lower end engaged*}
test search-rising-above {a rising knee above the bracket fails at the end} -body {
    measure::search_knee [search 7 rising 200.0 200.0]
} -returnCodes error -result {the rising knee is not within the search bracket}
test search-falling-above {a falling knee above the bracket fails on the first row} -body {
    search 7 falling 200.0 200.0
} -returnCodes error -match glob -result {*not within the search bracket: a row at its upper end did not engage*}
test search-falling-below {a falling knee below the bracket fails at the end} -body {
    measure::search_knee [search 7 falling -3.0 -3.0]
} -returnCodes error -result {the falling knee is not within the search bracket}
test search-edge-of-bracket {a rising knee inside the lowest code cannot be told from one below it} -body {
    measure::search_knee [search 7 rising 0.5 60.2]
} -returnCodes error -result {the rising knee is not within the search bracket}
test search-incomplete {the knee of an unfinished search fails} -body {
    set state [measure::search_start 7 falling]
    foreach flag {1 1 0 1} {
        set state [measure::search_record $state $flag]
    }
    measure::search_knee $state
} -returnCodes error -result {the falling knee search is incomplete after 4 rows}
test search-after-end {a decision after the end fails} -body {
    measure::search_record [search 3 rising 2.4 5.6] 0
} -returnCodes error -match glob -result {*after the end*}
test search-bad-flag {a flag other than 0 or 1 fails} -body {
    measure::search_record [measure::search_start 7 rising] 0.5
} -returnCodes error -match glob -result {decision flag must be*}
test search-bad-trials {a search without trials fails} -body {
    measure::search_start 0 rising
} -returnCodes error -match glob -result {*1 to 20 trials*}
test search-bad-direction {a search other than rising or falling fails} -body {
    measure::search_start 7 both
} -returnCodes error -match glob -result {*rising or falling, not 'both'}

# KFLAG levels
test flag-high {a level near VDD engaged the knee} -body {
    measure::flag_level 3.29 3.3
} -result 1
test flag-low {a level near VSS did not} -body {
    measure::flag_level 4.5e-10 3.3
} -result 0
test flag-between {a level between the rails fails} -body {
    measure::flag_level 1.65 3.3
} -returnCodes error -match glob -result {*no decision*}

# rows written by the decks
test replay-rising {rows of a run from below give the rising knee} -body {
    measure::search_knee [measure::search_replay [read_search search_rising.rows] 7 rising 3.3]
} -result 65.5
test replay-falling {rows of a run from above give the falling knee} -body {
    measure::search_knee [measure::search_replay [read_search search_falling.rows] 7 falling 3.3]
} -result 65.5
test replay-other-search {rows of the run from below replayed as the search from above fail} -body {
    measure::search_replay [read_search search_rising.rows] 7 falling 3.3
} -returnCodes error -result {row 0 ran as role 0 and code 0, where the falling search asks for 'prepare 128'}
test replay-short {a run that stops early fails} -body {
    measure::search_knee [measure::search_replay [lrange [read_search search_falling.rows] 0 end-1] 7 falling 3.3]
} -returnCodes error -match glob -result {*incomplete*}
test replay-extra {a row after the end fails} -body {
    set records [read_search search_rising.rows]
    lappend records [list [llength $records] 0 0 0.0]
    measure::search_replay $records 7 rising 3.3
} -returnCodes error -match glob -result {*after the end*}
test replay-wrong-code {a row at another code than the search asks for fails} -body {
    measure::search_replay [read_search search_wrong_code.rows] 7 rising 3.3
} -returnCodes error -result {row 4 ran as role 1 and code 81, where the rising search asks for 'rising 80'}
test replay-wrong-role {a trial where a conditioning row is due fails} -body {
    measure::search_replay [read_search search_wrong_role.rows] 7 falling 3.3
} -returnCodes error -result {row 2 ran as role 2 and code 96, where the falling search asks for 'prepare 128'}
test replay-outside {a run whose first row engaged fails as a knee below the bracket} -body {
    measure::search_replay [read_search search_below.rows] 7 rising 3.3
} -returnCodes error -match glob -result {*a row at its lower end engaged the knee}
test replay-failed-measure {a level left between the rails by a failed measure fails} -body {
    measure::search_replay [read_search search_failed_measure.rows] 7 rising 3.3
} -returnCodes error -match glob -result {*no decision*}
test replay-garbled {a garbled row fails} -body {
    read_search search_garbled.rows
} -returnCodes error -match glob -result {*not a number*}
test replay-missing {a missing rows file fails} -body {
    read_search search_missing.rows
} -returnCodes error -match glob -result {no search row *}

cleanupTests
