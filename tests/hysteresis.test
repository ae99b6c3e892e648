package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post measure.tcl]
set cases [file join [file dirname [info script]] cases]

# a comparator whose knee lies at one code after a row without the knee and at another after
# a knee row; the first row starts from a cleared latch and sees the rising knee
proc search {trials rising falling} {
    set state [measure::search_start $trials]
    while {[set next [measure::search_next $state]] ne ""} {
        set knee [expr {[dict get $state previous] eq "1" ? $falling : $rising}]
        set state [measure::search_record $state [expr {[lindex $next 1] > $knee}]]
    }
    return $state
}

proc read_search {name} {
    global cases
    return [measure::read_rows [file join $cases $name] 4 "search row"]
}

# interleaved bisection
test search-knees {each search finds its own knee to half a code} -body {
    measure::search_knees [search 9 300.4 297.7]
} -result {300.5 297.5}
test search-knees-far-apart {a falling knee far above the rising one keeps its role} -body {
    measure::search_knees [search 9 100.2 400.7]
} -result {100.5 400.5}
test search-knees-reversed {a falling knee far below the rising one keeps its role} -body {
    measure::search_knees [search 9 400.7 100.2]
} -result {400.5 100.5}
test search-first-rows {a cleared row at the lower end, then a trial from below at the middle} -body {
    set state [measure::search_start 9]
    set first [measure::search_next $state]
    set state [measure::search_record $state 0]
    list $first [measure::search_next $state]
} -result {{prepare 0} {rising 256}}
test search-prepare-upper {a row owed to a complete rising search goes to the upper end} -body {
    set state [measure::search_start 2]
    foreach flag {0 0 0} {
        set state [measure::search_record $state $flag]
    }
    measure::search_next $state
} -result {prepare 4}
test search-rows-bound {every pair of knees completes within the bound, which one pair meets} -body {
    set most 0
    set wrong 0
    for {set rising 0} {$rising < 16} {incr rising} {
        for {set falling 0} {$falling < 16} {incr falling} {
            set state [search 4 [expr {$rising + 0.3}] [expr {$falling + 0.6}]]
            if {[dict get $state rows] > $most} {
                set most [dict get $state rows]
            }
            if {![catch {measure::search_knees $state} knees]
                    && $knees ne [list [expr {$rising + 0.5}] [expr {$falling + 0.5}]]} {
                incr wrong
            }
        }
    }
    list $most [measure::search_rows_most 4] $wrong
} -result {13 13 0}
test search-worst-case {equal knees at the top of the bracket take the most rows} -body {
    dict get [search 9 511.5 511.5] rows
} -result 28
test search-below-bracket {a knee below the bracket fails on the first row} -body {
    search 9 -3.0 -3.0
} -returnCodes error -match glob -result {*not within the search bracket: a row at its lower end engaged*}
test search-above-bracket {a knee above the bracket fails on a row at the upper end} -body {
    search 9 600.0 600.0
} -returnCodes error -match glob -result {*not within the search bracket: a row at its upper end did not engage*}
test search-edge-of-bracket {a rising knee inside the lowest code cannot be told from one below it} -body {
    measure::search_knees [search 9 0.5 200.2]
} -returnCodes error -match glob -result {the rising knee is not within*}
test search-incomplete {knees of an unfinished search fail} -body {
    set state [measure::search_start 9]
    foreach flag {0 1 0 1} {
        set state [measure::search_record $state $flag]
    }
    measure::search_knees $state
} -returnCodes error -match glob -result {*incomplete after 4 rows}
test search-after-end {a decision after the end fails} -body {
    measure::search_record [search 3 2.4 5.6] 0
} -returnCodes error -match glob -result {*after the end*}
test search-bad-flag {a flag other than 0 or 1 fails} -body {
    measure::search_record [measure::search_start 9] 0.5
} -returnCodes error -match glob -result {decision flag must be*}
test search-bad-trials {a search without trials fails} -body {
    measure::search_start 0
} -returnCodes error -match glob -result {*1 to 20 trials*}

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

# rows written by the deck
test replay-good {rows of a whole run give both knees} -body {
    measure::search_knees [measure::search_replay [read_search search_good.rows] 9 3.3]
} -result {257.5 257.5}
test replay-apart {rows with the falling knee below the rising one keep the roles} -body {
    measure::search_knees [measure::search_replay [read_search search_apart.rows] 9 3.3]
} -result {300.5 297.5}
test replay-short {a run that stops early fails} -body {
    measure::search_knees [measure::search_replay [lrange [read_search search_good.rows] 0 end-1] 9 3.3]
} -returnCodes error -match glob -result {*incomplete*}
test replay-extra {a row after the end fails} -body {
    set records [read_search search_good.rows]
    lappend records [list [llength $records] 1 300 3.3]
    measure::search_replay $records 9 3.3
} -returnCodes error -match glob -result {*after the end*}
test replay-wrong-code {a row at another code than the search asks for fails} -body {
    measure::search_replay [read_search search_wrong_code.rows] 9 3.3
} -returnCodes error -match glob -result {row 4 ran as role 1 and code 321, where the search asks for 'rising 320'}
test replay-failed-measure {a level left between the rails by a failed measure fails} -body {
    measure::search_replay [read_search search_failed_measure.rows] 9 3.3
} -returnCodes error -match glob -result {*no decision*}
test replay-garbled {a garbled row fails} -body {
    read_search search_garbled.rows
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
