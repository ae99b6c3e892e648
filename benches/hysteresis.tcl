source [file join [file dirname [info script]] post measure.tcl]

set directory $env(SIGNOFF_DIR)
set range_h $env(SIGNOFF_RANGE_H)
set vdd $env(SIGNOFF_VDD)
set root [pwd]
set knee [measure::range $range_h knee]
set reset_level [expr {$vdd - 1.3}]
cd $directory

# search window and steps at the column, in volts
set window 0.04
set resolution 0.001
set span 0.005

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        error "$name does not name a readable file: '$env($name)'"
    }
}

proc write_deck {name column control} {
    global directory root env range_h
    set deck [file join $directory $name.sp]
    set channel [open $deck w]
    puts $channel "knee decisions, $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $root cells atalum.spice]"
    puts $channel ".include [file join $root benches lib supplies.spice]"
    puts $channel ".include [file join $root benches lib phases.spice]"
    puts $channel "vrng rng_drv 0 [expr {$range_h * $env(SIGNOFF_VDD)}]"
    puts $channel "rrng rng_drv rng 200 noisy=0"
    puts $channel "vcol col_drv 0 pwl($column)"
    puts $channel "rcol col_drv col 20k noisy=0"
    puts $channel "xdut col inn vout kflag sh az tr stb kn rng vcm vref vknl vknh iba ibc vdd vss atalum_core"
    puts $channel "xload vout vss cap_cmim w=36.5u l=36.5u"
    puts $channel "cflag kflag vss 50f"
    puts $channel ".control"
    puts $channel "save v(kflag)"
    puts $channel $control
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $deck
}

# runs one deck and returns the flags that it wrote, in row order
proc simulate {deck rows} {
    global directory
    set log [file rootname $deck].log
    set flags [file rootname $deck].flags
    file delete $flags
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|Timestep too small|aborted).*$} $text line]} {
        error "ngspice reported a failure in $log: $line"
    }
    set values [measure::read_values $flags]
    set levels [measure::series $values flag]
    if {[llength $levels] != $rows} {
        error "$deck gave [llength $levels] decisions, not $rows"
    }
    set decisions {}
    foreach level $levels {
        lappend decisions [expr {$level > 0.5 * $::vdd}]
    }
    return $decisions
}

# one partial conversion, read after the strobe, from a cleared start
proc decide {swing step} {
    global reset_level
    set signal [expr {$reset_level - $swing}]
    set column "0 $signal 4.2u $signal 4.22u $reset_level"
    set control "tran 5n 7.2u\nmeas tran level find v(kflag) at=7.1u\necho \"flag \$&level\" >> bisect_$step.flags"
    return [lindex [simulate [write_deck bisect_$step $column $control] 1] 0]
}

# bisection on the decision
set low [expr {$knee - $window}]
set high [expr {$knee + $window}]
if {[decide $low 0] != 0 || [decide $high 1] != 1} {
    error "the knee is not within $window V of its breakpoint"
}
set step 2
while {$high - $low > $resolution} {
    set middle [expr {0.5 * ($low + $high)}]
    if {[decide $middle $step]} {
        set high $middle
    } else {
        set low $middle
    }
    incr step
}
set centre [expr {0.5 * ($low + $high)}]

# consecutive conversions, 1 mV a row up across the knee and then down
set count [expr {int(round($span / $resolution))}]
set swings {}
for {set i -$count} {$i <= $count} {incr i} {
    lappend swings [expr {$centre + $i * $resolution}]
}
set rows [concat $swings [lreverse $swings]]
set points {}
set control {}
set row 0
foreach swing $rows {
    set start [expr {20e-6 * $row}]
    set signal [expr {$reset_level - $swing}]
    if {$row > 0} {
        lappend points [format "%.6gu %.6g" [expr {1e6 * $start + 0.02}] $signal]
    } else {
        lappend points "0 $signal"
    }
    lappend points [format "%.6gu %.6g" [expr {1e6 * $start + 4.2}] $signal]
    lappend points [format "%.6gu %.6g" [expr {1e6 * $start + 4.22}] $reset_level]
    lappend points [format "%.6gu %.6g" [expr {1e6 * $start + 20.0}] $reset_level]
    append control [format "meas tran level%d find v(kflag) at=%.6gu\n" $row [expr {1e6 * $start + 12.5}]]
    append control "echo \"flag \$&level$row\" >> sequence.flags\n"
    incr row
}
set stop [format "%.6gu" [expr {20.0 * $row - 0.1}]]
set decisions [simulate [write_deck sequence [join $points " "] "tran 5n $stop\n$control"] [llength $rows]]

set up {}
set down {}
set index 0
foreach swing $rows decision $decisions {
    if {$index < [llength $swings]} {
        lappend up [list $swing $decision]
    } else {
        lappend down [list $swing $decision]
    }
    incr index
}
set width [measure::hysteresis_width $up $down]

measure::print knee_mv [expr {1000.0 * ($centre - $knee)}]
measure::print rising_mv [expr {1000.0 * ([measure::knee_crossing $up] - $knee)}]
measure::print falling_mv [expr {1000.0 * ([measure::knee_crossing $down] - $knee)}]
measure::print width_mv [expr {1000.0 * $width}]
