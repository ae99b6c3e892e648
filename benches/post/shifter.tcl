source [file join [file dirname [info script]] sequencer.tcl]

namespace eval shifter {
    # OUT follows IN and OUTB is its complement
    variable senses {out follows outb inverts}
}

# The input must rise once and then fall once. Each of its edges must be answered by exactly
# one crossing of the output, the way that sense gives, before the next input edge. Returns
# a dict from the output's own edge (rise, fall) to its delay in seconds.
proc shifter::delays {times input input_level output output_level sense} {
    if {$sense ni {follows inverts}} {
        error "unknown sense '$sense'"
    }
    set edges [sequencer::crossings $times $input $input_level]
    set directions [lmap edge $edges {lindex $edge 1}]
    if {$directions ne {rise fall}} {
        error "the input crosses as '$directions', not once rising and then once falling"
    }
    set answers [sequencer::crossings $times $output $output_level]
    if {[llength $answers] != 2} {
        error "the output crosses [llength $answers] times, not once for each input edge"
    }

    set delays [dict create]
    set next [lindex $edges 1 0]
    foreach edge $edges answer $answers {
        lassign $edge input_time input_direction
        lassign $answer output_time output_direction
        set expected $input_direction
        if {$sense eq "inverts"} {
            set expected [expr {$input_direction eq "rise" ? "fall" : "rise"}]
        }
        if {$output_direction ne $expected} {
            error "the output's ${output_direction}s where the input's $input_direction asks it to $expected"
        }
        if {$output_time < $input_time} {
            error [format "the output's %s at %.3f ns comes before the input's %s at %.3f ns" \
                $output_direction [expr {1e9 * $output_time}] $input_direction [expr {1e9 * $input_time}]]
        }
        if {$input_direction eq "rise" && $output_time > $next} {
            error "the output had not answered the input's rise before its fall"
        }
        dict set delays $output_direction [expr {$output_time - $input_time}]
    }
    return $delays
}

# every delay of both outputs as a dict from out_rise, out_fall, outb_rise, outb_fall to
# seconds, from the bench's trace file
proc shifter::measure {path} {
    variable senses
    set names {v(vddl) v(vdd) v(in) v(out) v(outb)}
    set traces [sequencer::read_traces $path $names]
    set times [dict get $traces time]
    set vddl [lindex [dict get $traces v(vddl)] 0]
    set vdd [lindex [dict get $traces v(vdd)] 0]
    if {$vddl <= 0 || $vdd <= $vddl} {
        error "supplies of $vddl V (VDDL) and $vdd V (VDD) in $path are not a level shifter's"
    }

    sequencer::check_swing in [dict get $traces v(in)] $vddl
    set delays [dict create]
    dict for {name sense} $senses {
        set output [dict get $traces v($name)]
        sequencer::check_swing $name $output $vdd
        set found [delays $times [dict get $traces v(in)] [expr {$vddl / 2.0}] \
            $output [expr {$vdd / 2.0}] $sense]
        dict for {direction delay} $found {
            dict set delays ${name}_$direction $delay
        }
    }
    return $delays
}

proc shifter::report {delays} {
    set worst ""
    foreach name {out_rise out_fall outb_rise outb_fall} {
        set delay [dict get $delays $name]
        measure::print delay_${name}_ns [expr {1e9 * $delay}]
        if {$worst eq "" || $delay > [dict get $delays $worst]} {
            set worst $name
        }
    }
    measure::print delay_max_ns [expr {1e9 * [dict get $delays $worst]}]
    puts "slowest edge: $worst"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    shifter::report [shifter::measure [file join $env(SIGNOFF_DIR) edges.txt]]
}
