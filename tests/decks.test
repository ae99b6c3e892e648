package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches post decks.tcl]

# decks read for a command bench's run
test deck-lines-range {a deck's range, includes and end are set for the run} -body {
    lassign [decks::lines [file join $here ..] benches/noise/core.sp 1] title body
    list [string range $title 0 30] [lsearch -inline $body {.param range_h=*}] \
        [lsearch -inline $body ".include [file join $here .. cells atalum.spice]"] \
        [lsearch -inline -regexp $body {^\.end\s*$}]
} -result [list {core on a noiseless column: the} .param\ range_h=1 ".include [file join $here .. cells atalum.spice]" {}]

test deck-lines-no-range {a deck with no range_h of its own takes none} -body {
    lassign [decks::lines [file join $here ..] benches/noise/column.sp ""] title body
    list [string range $title 0 20] [lsearch -inline $body {.param range_h=*}]
} -result {{pixel, row select and} {}}

test deck-lines-range-missing {a range given to a deck that sets none fails} -body {
    decks::lines [file join $here ..] benches/noise/column.sp 0
} -returnCodes error -result {benches/noise/column.sp sets range_h 0 times, not once}

test deck-lines-range-unwanted {a deck that sets a range where the run gives none fails} -body {
    decks::lines [file join $here ..] benches/noise/core.sp ""
} -returnCodes error -result {benches/noise/core.sp sets range_h, but the run gives it none}

test deck-lines-missing {a missing deck fails} -body {
    decks::lines [file join $here ..] benches/noise/none.sp 0
} -returnCodes error -match glob -result {couldn't open*}

# runs at once
proc write_deck {folder name body} {
    file mkdir $folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel "$name\n$body\n.end"
    close $channel
    return [list $folder $path [file join $folder $name.log]]
}

set divider {v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc}

test run-at-once {two decks run, each writes its log in its own folder} -setup {
    set root [makeDirectory runs_good]
    set runs [list [write_deck [file join $root one] one $divider] [write_deck [file join $root two] two $divider]]
} -body {
    decks::run_at_once $runs
    lmap run $runs {
        set channel [open [lindex $run 2] r]
        set text [read $channel]
        close $channel
        regexp {v\(b\) = 7\.50*e-01} $text
    }
} -cleanup {
    removeDirectory runs_good
} -result {1 1}

test run-at-once-failure {a deck with an error fails the runs, and the other still runs to its end} -setup {
    set root [makeDirectory runs_bad]
    set runs [list [write_deck [file join $root bad] bad "v1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\n.endc"] \
        [write_deck [file join $root good] good $divider]]
} -body {
    set failed [catch {decks::run_at_once $runs} message]
    set channel [open [lindex $runs 1 2] r]
    set text [read $channel]
    close $channel
    list $failed [string match "*bad/bad.*" $message] [string match "*good/good.*" $message] \
        [regexp {v\(b\) = 7\.50*e-01} $text]
} -cleanup {
    removeDirectory runs_bad
} -result {1 1 0 1}

test run-at-once-check {the check given judges each log} -setup {
    set root [makeDirectory runs_check]
    set runs [list [write_deck [file join $root one] one $divider] [write_deck [file join $root two] two $divider]]
    proc refuse_two {log} {
        if {[string match *two.log $log]} {
            error "refused $log"
        }
    }
} -body {
    decks::run_at_once $runs refuse_two
} -cleanup {
    removeDirectory runs_check
} -returnCodes error -match glob -result {refused *two.log}

test check-log-missing {a missing log fails} -body {
    decks::check_log [file join [temporaryDirectory] no_such.log]
} -returnCodes error -match glob -result {no ngspice log*}

test check-log-timestep {a log with a time step failure fails} -setup {
    set timestep_log [makeFile "doAnalyses: TRAN:  Timestep too small; time = 1e-06" timestep.log]
} -body {
    decks::check_log $timestep_log
} -cleanup {
    removeFile timestep.log
} -returnCodes error -match glob -result {ngspice reported a failure in *Timestep too small*}

cleanupTests
