package require Tcl 8.6

namespace eval measure {
    # range L then range H: first gain, second gain, knee at the column, output full scale
    variable ranges {
        0 {g1 4.0 g2 1.0 knee 0.25 fullscale 1.75}
        1 {g1 2.0 g2 0.5 knee 0.40 fullscale 1.10}
    }

    # the column is sampled when AZ opens (4.0 us) and again when SH opens (12.0 us)
    variable column_interval 8.0e-6

    # the charge probe's integrating capacitor: its voltage is the charge over 1 pF
    variable charge_integrator 1e-12

    # output swing of the linear readout in both ranges, VREF down to 0.60 V
    variable linear_fullscale 1.75
}

proc measure::range {range_h key} {
    variable ranges
    set index [expr {int(round($range_h))}]
    if {$index != $range_h || ![dict exists $ranges $index]} {
        error "range_h must be 0 or 1, not '$range_h'"
    }
    return [dict get $ranges $index $key]
}

proc measure::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# key value lines written by a deck; a repeated key keeps every value in order
proc measure::read_values {path} {
    if {![file exists $path]} {
        error "no measurement file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "unreadable line in $path: '$line'"
        }
        lassign $line key value
        dict lappend values $key [number $value "$key in $path"]
        incr count
    }
    if {$count == 0} {
        error "empty measurement file $path"
    }
    return $values
}

proc measure::value {values key} {
    if {![dict exists $values $key]} {
        error "missing measurement '$key'"
    }
    set list [dict get $values $key]
    if {[llength $list] != 1} {
        error "measurement '$key' appears [llength $list] times"
    }
    return [lindex $list 0]
}

proc measure::series {values key} {
    if {![dict exists $values $key]} {
        error "missing measurement '$key'"
    }
    return [dict get $values $key]
}

# rows of numbers that wrdata writes, each with the given count of columns; kind names
# the data in messages ("noise spectrum" gives "no noise spectrum PATH")
proc measure::read_rows {path columns kind} {
    if {![file exists $path]} {
        error "no $kind $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $columns} {
            error "unreadable $kind line in $path: '$line'"
        }
        lappend rows [lmap field $line {number $field "$kind value in $path"}]
    }
    return $rows
}

# two-segment transfer, output swing for a column swing
proc measure::ideal_swing {swing range_h} {
    set g1 [range $range_h g1]
    set g2 [range $range_h g2]
    set knee [range $range_h knee]
    if {$swing <= $knee} {
        return [expr {$g1 * $swing}]
    }
    return [expr {$g1 * $knee + $g2 * ($swing - $knee)}]
}

# points: list of {column_swing output}; the point nearest zero swing sets the
# output's zero, extended along the first segment to exactly zero swing. A dark row
# samples a few mV of swing from the pixel's own leakage and reset feedthrough (5.7 mV
# at ff_hot), so the zero point may lie up to 20 mV from zero, far below either knee.
proc measure::transfer_error {points range_h} {
    if {[llength $points] < 2} {
        error "a transfer needs a zero point and at least one more"
    }
    set zero ""
    foreach point $points {
        lassign $point swing output
        if {$zero eq "" || abs($swing) < abs([lindex $zero 0])} {
            set zero $point
        }
    }
    lassign $zero zero_swing zero_output
    if {abs($zero_swing) > 0.02} {
        error "no zero-input point: nearest swing is $zero_swing V"
    }
    set reference [expr {$zero_output + [range $range_h g1] * $zero_swing}]
    set fullscale [range $range_h fullscale]
    set worst 0.0
    foreach point $points {
        lassign $point swing output
        set error [expr {abs(($reference - $output) - [ideal_swing $swing $range_h])}]
        set percent [expr {100.0 * $error / $fullscale}]
        if {$percent > $worst} {
            set worst $percent
        }
    }
    return $worst
}

# samples: list of {column_swing early_output late_output}; the worse of the two readings
proc measure::sampled_transfer_error {samples range_h} {
    foreach sample $samples {
        if {[llength $sample] != 3} {
            error "a transfer sample needs a swing and two readings, not '$sample'"
        }
    }
    set worst 0.0
    foreach column {1 2} {
        set points [lmap sample $samples {list [lindex $sample 0] [lindex $sample $column]}]
        set error [transfer_error $points $range_h]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Linear readout (KNEE low): G1 alone from zero to an output swing of 1.75 V in both
# ranges, VOUT from VREF down to 0.60 V. samples as above, one a row; flags is KFLAG
# early in each row, which must be low, because a set latch means the knee took part.
# A swing beyond the linear full scale is clipped and has no figure.
proc measure::linear_error {samples flags range_h supply} {
    variable linear_fullscale
    if {[llength $samples] < 2 || [llength $flags] != [llength $samples]} {
        error "a linear transfer needs a flag for each of at least two samples"
    }
    set g1 [range $range_h g1]
    foreach flag $flags sample $samples {
        if {[flag_level $flag $supply]} {
            error "KFLAG is set in a linear row (swing [lindex $sample 0] V)"
        }
        if {[lindex $sample 0] * $g1 > $linear_fullscale * 1.001} {
            error "swing [lindex $sample 0] V is clipped, beyond the linear full scale of range [expr {$range_h ? "H" : "L"}]"
        }
    }
    set worst 0.0
    foreach column {1 2} {
        set points [lmap sample $samples {list [lindex $sample 0] [lindex $sample $column]}]
        set zero ""
        foreach point $points {
            if {$zero eq "" || abs([lindex $point 0]) < abs([lindex $zero 0])} {
                set zero $point
            }
        }
        lassign $zero zero_swing zero_output
        if {abs($zero_swing) > 0.02} {
            error "no zero-input point in the linear rows: nearest swing is $zero_swing V"
        }
        set reference [expr {$zero_output + $g1 * $zero_swing}]
        foreach point $points {
            lassign $point swing output
            set percent [expr {100.0 * abs(($reference - $output) - $g1 * $swing) / $linear_fullscale}]
            if {$percent > $worst} {
                set worst $percent
            }
        }
    }
    return $worst
}

# Current drawn in power-down from the means of the two supplies' source currents (ngspice
# gives a source's current into its positive node, so a load reads negative). PWDN must be
# at VDD and KFLAG low, or the run did not stand for power-down.
proc measure::standby_current {values} {
    set supply [value $values supply_level]
    set pwdn [value $values pwdn_level]
    if {abs($pwdn - $supply) > 0.05 * $supply} {
        error [format "PWDN is at %.4g V, not at VDD (%.4g V)" $pwdn $supply]
    }
    if {[flag_level [value $values kflag_level] $supply]} {
        error "KFLAG is set in power-down"
    }
    return [expr {-([value $values vdd_current] + [value $values vddl_current])}]
}

# time after the step at which the trace enters final +- tolerance for good, interpolated
# between the last sample outside and the first one inside, so a coarse time step reads
# no shorter settling than a fine one
proc measure::settle_time {times values step final tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settling needs two equal lists of at least two samples"
    }
    if {$tolerance <= 0} {
        error "settling tolerance must be positive"
    }
    set outside ""
    set previous ""
    set index 0
    foreach time $times value $values {
        if {$previous ne "" && $time < $previous} {
            error "settling trace goes back in time at $time"
        }
        set previous $time
        if {$time >= $step && abs($value - $final) > $tolerance} {
            set outside $index
        }
        incr index
    }
    if {$outside eq ""} {
        return 0.0
    }
    if {$outside == [llength $times] - 1} {
        error "the trace never settles to $final +- $tolerance"
    }

    set time_out [lindex $times $outside]
    set time_in [lindex $times $outside+1]
    set error_out [expr {[lindex $values $outside] - $final}]
    set error_in [expr {[lindex $values $outside+1] - $final}]
    set bound [expr {$error_out > 0 ? $tolerance : -$tolerance}]
    set entry [expr {$time_out + ($time_in - $time_out) * ($error_out - $bound) / ($error_out - $error_in)}]
    return [expr {$entry - $step}]
}

# loop gain as frequency, magnitude (linear) and phase (degrees): phase margin at
# the first crossing of unit gain from above
proc measure::phase_margin {frequencies magnitudes phases} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $magnitudes] != $count || [llength $phases] != $count} {
        error "phase margin needs three equal lists of at least two points"
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "loop gain is below one at the lowest frequency"
    }
    # a loop gain whose phase starts near 180 degrees has the wrong sign
    set start [lindex $phases 0]
    set start [expr {$start - 360.0 * round($start / 360.0)}]
    if {$start < -135.0 || $start > 45.0} {
        error "loop gain has the wrong sign: its phase is $start degrees at the lowest frequency, not between -135 and 45"
    }
    # unwrap the phase so that a wrap at +-180 does not look like a jump
    set unwrapped [list [lindex $phases 0]]
    for {set i 1} {$i < $count} {incr i} {
        set step [expr {[lindex $phases $i] - [lindex $phases [expr {$i - 1}]]}]
        set step [expr {$step - 360.0 * round($step / 360.0)}]
        lappend unwrapped [expr {[lindex $unwrapped end] + $step}]
    }

    for {set i 1} {$i < $count} {incr i} {
        set m0 [lindex $magnitudes [expr {$i - 1}]]
        set m1 [lindex $magnitudes $i]
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set f0 [expr {log10([lindex $frequencies [expr {$i - 1}]])}]
            set f1 [expr {log10([lindex $frequencies $i])}]
            set share [expr {(log10($m0)) / (log10($m0) - log10($m1))}]
            set crossover [expr {pow(10.0, $f0 + $share * ($f1 - $f0))}]
            set p0 [lindex $unwrapped [expr {$i - 1}]]
            set p1 [lindex $unwrapped $i]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            set offset [expr {360.0 * round([lindex $unwrapped 0] / 360.0)}]
            set margin [expr {180.0 + ($phase - $offset)}]
            return [list $margin $crossover]
        }
    }
    error "loop gain never crosses one"
}

# One bisection of the knee in whole rows, from below (rising) or from above (falling).
# A trial of the rising knee must follow a row without the knee, and one of the falling
# knee a knee row. Swings are codes from 0 to 2^trials across the search bracket. The first
# row, and every row after a trial that left the other state, conditions the latch at the
# far end of the bracket: the lower end for the rising search, the upper for the falling.
proc measure::search_start {trials direction} {
    if {![string is integer -strict $trials] || $trials < 1 || $trials > 20} {
        error "a knee search needs 1 to 20 trials, not '$trials'"
    }
    if {$direction ni {rising falling}} {
        error "a knee search is rising or falling, not '$direction'"
    }
    set top [expr {1 << $trials}]
    return [dict create trials $trials top $top direction $direction low 0 high $top count 0 \
        previous "" rows 0]
}

# the first row, every trial, and a conditioning row after each trial but the last
proc measure::search_rows_most {trials} {
    return [expr {2 * $trials}]
}

# the state that a trial must follow: 1 for a knee row
proc measure::search_needs {state} {
    return [expr {[dict get $state direction] eq "falling"}]
}

# the next row as {role code}, role rising, falling or prepare; empty once complete
proc measure::search_next {state} {
    if {[dict get $state count] >= [dict get $state trials]} {
        return {}
    }
    set needs [search_needs $state]
    if {[dict get $state previous] ne $needs} {
        return [list prepare [expr {$needs ? [dict get $state top] : 0}]]
    }
    set code [expr {([dict get $state low] + [dict get $state high]) / 2}]
    return [list [dict get $state direction] $code]
}

# the state after the next row gave flag, 1 where the knee was engaged
proc measure::search_record {state flag} {
    if {$flag ni {0 1}} {
        error "decision flag must be 0 or 1, not '$flag'"
    }
    set next [search_next $state]
    if {$next eq ""} {
        error "a decision after the end of the knee search"
    }
    lassign $next role code
    if {$role eq "prepare"} {
        set upper [expr {$code == [dict get $state top]}]
        if {$flag != $upper} {
            set end [expr {$upper ? "upper" : "lower"}]
            set outcome [expr {$flag ? "engaged" : "did not engage"}]
            error "the knee is not within the search bracket: a row at its $end end $outcome the knee"
        }
    } else {
        dict set state [expr {$flag ? "high" : "low"}] $code
        dict incr state count
    }
    dict set state previous $flag
    dict incr state rows
    return $state
}

# the knee in codes, halfway across the last bracket
proc measure::search_knee {state} {
    set direction [dict get $state direction]
    if {[search_next $state] ne ""} {
        error "the $direction knee search is incomplete after [dict get $state rows] rows"
    }
    set low [dict get $state low]
    set high [dict get $state high]
    if {$low == 0 || $high == [dict get $state top]} {
        error "the $direction knee is not within the search bracket"
    }
    return [expr {0.5 * ($low + $high)}]
}

# rows as the deck wrote them, {row role code level} with role 0 to prepare, 1 rising and
# 2 falling; each must be the row that the search asks for
proc measure::search_replay {records trials direction vdd} {
    set state [search_start $trials $direction]
    foreach record $records {
        if {[llength $record] != 4} {
            error "a search row needs a row, a role, a code and a level, not '$record'"
        }
        lassign $record row role code level
        set expected [search_next $state]
        if {$expected eq ""} {
            error "row $row comes after the end of the $direction knee search"
        }
        set ran {}
        if {$role == int($role) && $code == int($code)} {
            set ran [list [lindex {prepare rising falling} [expr {int($role)}]] [expr {int($code)}]]
        }
        if {$row != [dict get $state rows] || $ran ne $expected} {
            error [format "row %g ran as role %g and code %g, where the %s search asks for '%s'" \
                $row $role $code $direction $expected]
        }
        set state [search_record $state [flag_level $level $vdd]]
    }
    return $state
}

# a KFLAG level as a decision; a level between the rails is none
proc measure::flag_level {level vdd} {
    if {$level > 0.8 * $vdd} {
        return 1
    }
    if {$level < 0.2 * $vdd} {
        return 0
    }
    error "KFLAG at $level V is no decision with VDD at $vdd V"
}

# root of the sum of squares
proc measure::total {contributions} {
    if {[llength $contributions] == 0} {
        error "no noise contributions"
    }
    set sum 0.0
    foreach value $contributions {
        if {$value < 0} {
            error "negative noise contribution $value"
        }
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

proc measure::kt_over_c {capacitance temperature_c} {
    if {$capacitance <= 0} {
        error "capacitance must be positive"
    }
    set boltzmann 1.380649e-23
    return [expr {sqrt($boltzmann * ($temperature_c + 273.15) / $capacitance)}]
}

proc measure::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

# kit capacitor corner as a factor on the nominal value
proc measure::cap_factor {corner} {
    switch -- $corner {
        typ {return 1.0}
        wcs {return 1.1}
        bcs {return 0.9}
    }
    error "unknown capacitor corner '$corner'"
}

# each sampling event of a range referred to the column, in volts rms. The auto-zero
# sample is the charge that the auto-zero switch let onto the summing node (the probe's
# noise times its 1 pF), carried to the output by the charge gain of the transfer phase
# and back to the column by the signal gain: q / Cs on an ideal core. column_v is the
# column's noise already weighted by the double sampling.
proc measure::readout_events {values temperature cap_factor} {
    variable charge_integrator
    set signal_gain [value $values signal_gain]
    set noise_gain [value $values noise_gain]
    if {$signal_gain <= 0 || $noise_gain < $signal_gain} {
        error "signal gain $signal_gain and noise gain $noise_gain are not those of the core"
    }
    set charge_gain [value $values charge_gain]
    if {$charge_gain <= 0} {
        error "charge gain $charge_gain is not that of the core"
    }
    set sampling [expr {0.8e-12 * $cap_factor}]
    set load [expr {2.0e-12 * $cap_factor}]
    set charge [expr {[value $values az_charge_v] * $charge_integrator}]
    return [dict create \
        az [expr {$charge * $charge_gain / $signal_gain}] \
        sh [kt_over_c $sampling $temperature] \
        amplifier [expr {[value $values transfer_v] / $signal_gain}] \
        column [value $values column_v] \
        next_stage [expr {[kt_over_c $load $temperature] / $signal_gain}]]
}

# The noise runs take their states from operating points, and a latch or an amplifier that
# comes up in another state, or a probe on a node that is not there, gives a wrong estimate
# with no error.
# - Gains at 10 kHz must be those of their states within 2 %: the auto-zero loop's unity
#   gain, the transfer phase's signal gain G1 of the range, and the same noise gain in the
#   noise run as in the AC run.
# - Both decision latches must be cleared.
# - The summing node and the probe's switch side must sit within 0.3 V of VCM, and within
#   1 mV of each other; the column must sit 0.5 V inside the rails.
# - The probe must see the summing node's capacitance: its charge over the node's voltage
#   in auto-zero, times the charge gain of the transfer phase, is the noise gain within 5 %
#   (both are the node's whole capacitance over Cf).
proc measure::check_noise_state {values range_h} {
    variable charge_integrator
    set g1 [range $range_h g1]
    set name [expr {$range_h ? "H" : "L"}]
    set tolerance 0.02
    foreach key {gain_frequency transfer_frequency} {
        set frequency [value $values $key]
        if {abs($frequency - 1e4) > 1e-3 * 1e4} {
            error "the noise runs' gains were read at $frequency Hz, not 10 kHz ($key)"
        }
    }
    set supply [value $values supply_level]
    foreach flag {transfer_kflag column_pflag} {
        if {[flag_level [value $values $flag] $supply]} {
            error "the decision latch of $flag is set"
        }
    }
    set vcm [value $values vcm_level]
    foreach key {az_inn_level az_probe_level transfer_inn_level} {
        set level [value $values $key]
        if {abs($level - $vcm) > 0.3} {
            error [format "%s is %.4g V, not within 0.3 V of VCM at %.4g V" $key $level $vcm]
        }
    }
    set step [expr {[value $values az_probe_level] - [value $values az_inn_level]}]
    if {abs($step) > 1e-3} {
        error [format "the probe's switch side is %.4g V off the summing node" $step]
    }
    set column [value $values column_level]
    if {$column < 0.5 || $column > $supply - 0.5} {
        error [format "the column sits at %.4g V, not 0.5 V inside the rails of %.4g V" $column $supply]
    }
    set checks [list \
        "auto-zero gain" [value $values az_gain] 1.0 \
        "signal gain" [value $values signal_gain] $g1 \
        "noise gain of the noise run" [value $values transfer_gain] [value $values noise_gain]]
    foreach {what gain expected} $checks {
        if {$expected <= 0 || abs($gain / $expected - 1.0) > $tolerance} {
            error [format "%s %.4g is more than 2 %% off %.4g in range %s" $what $gain $expected $name]
        }
    }
    set node [expr {[value $values probe_gain] * $charge_integrator}]
    set through [expr {$node * [value $values charge_gain]}]
    set noise_gain [value $values noise_gain]
    if {$noise_gain <= 0 || abs($through / $noise_gain - 1.0) > 0.05} {
        error [format "the probe sees %.4g F, whose charge gain gives %.4g against a noise gain of %.4g in range %s" \
            $node $through $noise_gain $name]
    }
}

# every sampling event of the readout, with the column's noise weighted by the double
# sampling because it is present at both column samples
proc measure::readout_estimate {values spectrum range_h temperature cap_factor} {
    variable column_interval
    check_noise_state $values $range_h
    set variance [double_sampled_variance $spectrum $column_interval]
    dict set values column_v [list [expr {sqrt($variance)}]]
    return [readout_events $values $temperature $cap_factor]
}

# wrdata of a noise density in V/sqrt(Hz): frequency and density on each line
proc measure::read_spectrum {path} {
    set points [read_rows $path 2 "noise spectrum"]
    set previous ""
    foreach point $points {
        lassign $point frequency density
        if {$density < 0} {
            error "negative noise density at $frequency Hz in $path"
        }
        if {$previous ne "" && $frequency <= $previous} {
            error "spectrum frequencies do not rise at $frequency Hz in $path"
        }
        set previous $frequency
    }
    if {[llength $points] < 2} {
        error "a spectrum needs at least two points: $path"
    }
    return $points
}

# variance of the difference of two samples dt apart, from a density in V/sqrt(Hz):
# the integral of S(f) (2 - 2 cos(2 pi f dt)). S is taken linear between points and the
# cosine is integrated exactly, because it turns many times within one step of a
# logarithmic grid at high frequency.
proc measure::double_sampled_variance {points interval} {
    if {$interval <= 0} {
        error "sample interval must be positive"
    }
    set omega [expr {2.0 * acos(-1.0) * $interval}]
    set sum 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] fa da
        lassign [lindex $points $i] fb db
        set sa [expr {$da * $da}]
        set sb [expr {$db * $db}]
        set slope [expr {($sb - $sa) / ($fb - $fa)}]
        set plain [expr {0.5 * ($sa + $sb) * ($fb - $fa)}]
        set cosine [expr {($sb * sin($omega * $fb) - $sa * sin($omega * $fa)) / $omega
            + $slope * (cos($omega * $fb) - cos($omega * $fa)) / ($omega * $omega)}]
        set sum [expr {$sum + 2.0 * $plain - 2.0 * $cosine}]
    }
    return $sum
}

# two uncorrelated hard resets of the photodiode through the follower
proc measure::pd_reset_noise {values temperature} {
    set capacitance [value $values pd_capacitance]
    return [expr {[value $values follower_gain] * sqrt(2.0) * [kt_over_c $capacitance $temperature]}]
}

# Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2), each argument a
# {real imaginary} pair; returns T as a pair
proc measure::injection_loop {tv ti} {
    lassign $tv a b
    lassign $ti c d
    set numerator_re [expr {$a * $c - $b * $d - 1.0}]
    set numerator_im [expr {$a * $d + $b * $c}]
    set denominator_re [expr {$a + $c + 2.0}]
    set denominator_im [expr {$b + $d}]
    set norm [expr {$denominator_re * $denominator_re + $denominator_im * $denominator_im}]
    if {$norm == 0.0} {
        error "double injection is singular: Tv + Ti = -2"
    }
    return [list \
        [expr {($numerator_re * $denominator_re + $numerator_im * $denominator_im) / $norm}] \
        [expr {($numerator_im * $denominator_re - $numerator_re * $denominator_im) / $norm}]]
}

# two wrdata files of real and imaginary parts on one frequency grid; returns
# frequencies, linear magnitudes and phases in degrees of the loop gain
proc measure::injection_response {voltage_path current_path} {
    set voltage [read_rows $voltage_path 4 "loop gain"]
    set current [read_rows $current_path 4 "loop gain"]
    if {[llength $voltage] != [llength $current] || [llength $voltage] < 2} {
        error "the two injections of $voltage_path have different or too few points"
    }
    set frequencies {}
    set magnitudes {}
    set phases {}
    foreach v $voltage i $current {
        lassign $v frequency tv_re - tv_im
        lassign $i other ti_re - ti_im
        if {abs($frequency - $other) > 1e-6 * $frequency} {
            error "the two injections disagree in frequency at $frequency Hz"
        }
        lassign [injection_loop [list $tv_re $tv_im] [list $ti_re $ti_im]] re im
        lappend frequencies $frequency
        lappend magnitudes [expr {hypot($re, $im)}]
        lappend phases [expr {180.0 / acos(-1.0) * atan2($im, $re)}]
    }
    return [list $frequencies $magnitudes $phases]
}

# operating point of a loop state: the output must sit within 20 mV of its level, and
# KFLAG must hold the latch state that the state stands for (set in a knee state after
# auto-zero, cleared otherwise), because a cleared latch leaves Ck out of the loop
proc measure::check_state {line knee vdd} {
    if {![regexp {^state (\d+) target (\S+) vout (\S+) inn (\S+) kflag (\S+)$} $line -> state target vout - kflag]} {
        error "unreadable state line: '$line'"
    }
    if {![string is double -strict $knee] || ($knee != 0 && $knee != 1)} {
        error "knee must be 0 or 1, not '$knee'"
    }
    set target [number $target "target of state $state"]
    set vout [number $vout "output of state $state"]
    set kflag [number $kflag "KFLAG of state $state"]
    set expected [expr {$state == 0 ? 0 : int($knee)}]
    set latched [flag_level $kflag $vdd]
    if {$latched != $expected} {
        error [format "state %d has KFLAG at %.3f V, where the latch must be %s" \
            $state $kflag [expr {$expected ? "set" : "cleared"}]]
    }
    if {abs($vout - $target) > 0.020} {
        error [format "state %d puts VOUT at %.4f V, %.1f mV from its level %.3f V" \
            $state $vout [expr {1000.0 * ($vout - $target)}] $target]
    }
    return [expr {$vout - $target}]
}
