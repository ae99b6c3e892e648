source [file join [file dirname [info script]] sequencer.tcl]

sequencer::check_cosim_log [file join $env(SIGNOFF_DIR) run.log]

set phases {az tr kn stb}
set traces [sequencer::read_traces [file join $env(SIGNOFF_DIR) phases.txt] \
    [list v(vdd) {*}[lmap phase [list {*}$phases rng] {string cat v( $phase )}]]]
set times [dict get $traces time]
set vdd [lindex [dict get $traces v(vdd)] 0]
set level [expr {$vdd / 2.0}]

# two whole rows and the start of a third; RNG changes at the second and third row starts
set counts {az 3 tr 2 kn 2 stb 2 rng 2}
set sets [dict create]
foreach phase $phases {
    set values [dict get $traces v($phase)]
    sequencer::check_swing $phase $values $vdd
    dict set sets $phase [sequencer::spans $times $values $level]
}
sequencer::check_swing rng [dict get $traces v(rng)] $vdd
dict set sets rng [sequencer::changes $times [dict get $traces v(rng)] $level]
dict for {name count} $counts {
    sequencer::check_count $name [dict get $sets $name] $count
}

set pairs {{az tr} {az kn} {az stb} {stb kn} {rng tr} {rng kn} {rng az}}
set rows [sequencer::table $sets $pairs]
foreach row $rows {
    lassign $row gap first second
    puts [format "gap from %s to %s: %.2f ns" $first $second [expr {1e9 * $gap}]]
}
lassign [lindex $rows 0] least first second
measure::print gap_min_ns [expr {1e9 * $least}]
puts "smallest gap: $first and $second"
if {$least < $sequencer::limit} {
    puts stderr [format "the gap from %s to %s is %.2f ns, below %.0f ns" \
        $first $second [expr {1e9 * $least}] [expr {1e9 * $sequencer::limit}]]
    exit 1
}
