namespace eval decks {}

# A project deck read for a command bench's run, as {title body}: its includes from the
# project's root, range_h set where range is given (the deck must set it once, or not at
# all where range is empty), and no .end.
proc decks::lines {root source range} {
    set channel [open [file join $root $source] r]
    set lines [split [read $channel] \n]
    close $channel
    set body {}
    set replaced 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> included]} {
            set line ".include [file join $root $included]"
        } elseif {[regexp -nocase {^\.param\s+range_h\s*=} $line]} {
            set line ".param range_h=$range"
            incr replaced
        } elseif {[regexp -nocase {^\.end\s*$} $line]} {
            continue
        }
        lappend body $line
    }
    if {$range ne "" && $replaced != 1} {
        error "$source sets range_h $replaced times, not once"
    }
    if {$range eq "" && $replaced != 0} {
        error "$source sets range_h, but the run gives it none"
    }
    return [list [lindex $lines 0] $body]
}

# an ngspice log that names no error, time step failure or abort
proc decks::check_log {log} {
    if {![file exists $log]} {
        error "no ngspice log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|Timestep too small|aborted|failed!).*$} $text line]} {
        error "ngspice reported a failure in $log: [string trim $line]"
    }
}

# Runs each {folder deck log} of runs at once, ngspice in its folder, then waits for every
# run before judging any, so that no run is left behind; check judges each log
proc decks::run_at_once {runs {check decks::check_log}} {
    set root [pwd]
    set pipes {}
    try {
        foreach run $runs {
            lassign $run folder deck log
            cd $folder
            lappend pipes [open |[list ngspice -b $deck >& $log] w]
        }
    } finally {
        cd $root
    }
    set failures {}
    foreach run $runs pipe $pipes {
        lassign $run folder deck log
        if {[catch {close $pipe} message]} {
            lappend failures "ngspice failed on $deck: $message"
            continue
        }
        if {[catch {{*}$check $log} message]} {
            lappend failures $message
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}
