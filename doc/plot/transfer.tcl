# writes the transfer points of the typical-corner runs as gnuplot data
# usage: tclsh doc/plot/transfer.tcl OUTPUT_DIR CHANNEL_RUNS TRANSFER_RUNS
source [file join [file dirname [info script]] .. .. benches post measure.tcl]

lassign $argv output channel_runs transfer_runs
if {[llength $argv] != 3} {
    error "usage: transfer.tcl OUTPUT_DIR CHANNEL_RUNS TRANSFER_RUNS"
}
file mkdir $output

foreach {bench runs} [list channel $channel_runs transfer $transfer_runs] {
    foreach range_h {0 1} {
        set folders [glob -nocomplain -type d [file join $runs tt_range_h_$range_h] [file join $runs tt_range_h_$range_h.0]]
        if {[llength $folders] != 1} {
            error "expected one $bench run at tt in range_h=$range_h under $runs, found [llength $folders]"
        }
        set values [measure::read_values [file join [lindex $folders 0] measures.txt]]
        set swings [lmap signal [measure::series $values col_signal] reset [measure::series $values col_reset] {
            expr {$reset - $signal}
        }]
        set outputs [measure::series $values vout_late]

        # output swing from the zero-input output of the same run, along the first segment
        set zero 0
        for {set i 1} {$i < [llength $swings]} {incr i} {
            if {abs([lindex $swings $i]) < abs([lindex $swings $zero])} {
                set zero $i
            }
        }
        set reference [expr {[lindex $outputs $zero] + [measure::range $range_h g1] * [lindex $swings $zero]}]

        set channel [open [file join $output ${bench}_$range_h.dat] w]
        foreach swing $swings value $outputs {
            puts $channel [format "%.6f %.6f %.6f" $swing [expr {$reference - $value}] \
                [expr {100.0 * ($reference - $value - [measure::ideal_swing $swing $range_h]) / [measure::range $range_h fullscale]}]]
        }
        close $channel
    }
}
