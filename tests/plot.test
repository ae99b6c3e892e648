package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. doc plot transfer.tcl]

# a channel and a transfer run at tt in both ranges, from the case files
proc make_runs {root {ranges {0 1}}} {
    global cases
    foreach bench {channel transfer} {
        foreach range_h $ranges {
            set folder [file join $root $bench tt_range_h_$range_h]
            file mkdir $folder
            set source [expr {$range_h ? "plot_range_h.txt" : "plot_range_l.txt"}]
            file copy -force [file join $cases $source] [file join $folder measures.txt]
        }
    }
}

proc read_rows {path} {
    set channel [open $path r]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    return $rows
}

test plot-swing-and-error {output swing from the zero-input run, error against the transfer} -setup {
    set root [makeDirectory plotruns]
    make_runs $root
} -body {
    exec tclsh $script [file join $root out] [file join $root channel] [file join $root transfer]
    set rows [read_rows [file join $root out transfer_0.dat]]
    # 0.6 V of swing in range L should move the output 1.35 V; it moved 1.35 V
    lassign [lindex $rows 2] swing output error
    list [format %.3f $swing] [format %.3f $output] [format %.3f $error]
} -cleanup {
    removeDirectory plotruns
} -result {0.600 1.350 0.000}

test plot-error-sign {an output short of the transfer reads negative, zero point first or second} -setup {
    set root [makeDirectory plotruns]
    make_runs $root
} -body {
    exec tclsh $script [file join $root out] [file join $root channel] [file join $root transfer]
    # range H lists its zero point second; 0.2 V should move 0.4 V and moved 0.4 V
    set rows [read_rows [file join $root out channel_1.dat]]
    lassign [lindex $rows 0] swing output error
    set first [list [format %.3f $swing] [format %.3f $output] [format %.3f $error]]
    # range L at 1.0 V should move 1.75 V and moved 1.70 V, -2.857 % of full scale
    set rows [read_rows [file join $root out transfer_0.dat]]
    list $first [format %.3f [lindex $rows 3 2]]
} -cleanup {
    removeDirectory plotruns
} -result {{0.200 0.400 0.000} -2.857}

test plot-missing-run {a missing range fails} -setup {
    set root [makeDirectory plotruns]
    make_runs $root 0
} -body {
    exec tclsh $script [file join $root out] [file join $root channel] [file join $root transfer]
} -cleanup {
    removeDirectory plotruns
} -returnCodes error -match glob -result {*expected one channel run at tt in range_h=1*}

cleanupTests
