source [file join [file dirname [info script]] lib logic.tcl]

set root [pwd]
set directory $env(SIGNOFF_DIR)
set work [file join $directory orfs]
set config [file join $root logic flow config.mk]
set sdc [file join $root logic flow atalum_seq.sdc]
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set corners [dict create \
    slow [file join $kit sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $kit sg13g2_stdcell_fast_1p32V_m40C.lib]]
set env(TMPDIR) /tmp
cd $directory

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "[lindex $args 0] failed, see [file join [pwd] $log]: $message"
    }
}

# stock flow on two cores, seeded in config.mk
file delete -force $work
run flow.log make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
    WORK_HOME=$work NUM_CORES=2 finish
set place [file join ihp-sg13g2 atalum_seq base]
set logs [file join $work logs $place]
set reports [file join $work reports $place]
set results [file join $work results $place]

# routing violations, from the router's log and its report, which must agree
set route_log [logic::read_text [file join $logs 5_2_route.log] "detailed routing log"]
set routed [logic::route_violations $route_log]
set listed [logic::drc_report_violations \
    [logic::read_text [file join $reports 5_route_drc.rpt] "routing DRC report"]]
if {$routed != $listed} {
    error "the router counts $routed violations and its report lists $listed"
}
set antennas [logic::antenna_violations $route_log]

# each liberty corner alone, on the final layout's extracted parasitics
foreach file {6_final.odb 6_final.spef} {
    if {![file isfile [file join $results $file]]} {
        error "the flow left no $file"
    }
}
set slacks [dict create]
dict for {corner liberty} $corners {
    set script [file join $directory timing_$corner.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $liberty"
    puts $channel "read_db [file join $results 6_final.odb]"
    puts $channel "read_sdc $sdc"
    puts $channel "set_propagated_clock \[all_clocks\]"
    puts $channel "read_spef [file join $results 6_final.spef]"
    puts $channel "set_timing_derate -early 0.95"
    puts $channel "set_timing_derate -late 1.05"
    puts $channel "check_setup -verbose -unconstrained_endpoints"
    puts $channel "report_checks -path_delay max -digits 4"
    puts $channel "report_checks -path_delay min -digits 4"
    puts $channel "report_worst_slack -max -digits 4"
    puts $channel "report_worst_slack -min -digits 4"
    close $channel
    run timing_$corner.log openroad -exit -no_init -no_splash $script
    set report [logic::read_text timing_$corner.log "$corner timing report"]
    set warnings [logic::timing_warnings $report]
    if {[llength $warnings] > 0} {
        error "the $corner timing warns, see timing_$corner.log: [lindex $warnings 0]"
    }
    dict set slacks $corner setup [logic::worst_slack $report max]
    dict set slacks $corner hold [logic::worst_slack $report min]
}

foreach corner {slow fast} {
    foreach check {setup hold} {
        puts [format "%s_%s_ns = %.4f" $check $corner [dict get $slacks $corner $check]]
    }
}
puts "routing violations $routed, antenna violations $antennas"
puts "violations = [expr {$routed + $antennas}]"
