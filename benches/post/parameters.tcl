package require Tcl 8.6

source [file join [file dirname [info script]] measure.tcl]

namespace eval parameters {
    # every name that the model's parameter file must hold, in SI units
    variable names {cs cf_l cf_h ck_l ck_h cin gain voff_l voff_h vtrip slew tau vmin vmax noise_l noise_h}
    # a run with noise needs both of these; one without may leave the pair out
    variable optional {noise_l noise_h}
    variable positive {cs cf_l cf_h ck_l ck_h cin gain slew tau noise_l noise_h}
}

# a SPICE number with an optional scale suffix (8.1u, 6.3e-17, 2meg)
proc parameters::spice_number {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {[regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mantissa suffix]} {
        set value [measure::number $mantissa $what]
        if {$suffix ne ""} {
            set value [expr {$value * [dict get $scales $suffix]}]
        }
        return $value
    }
    error "$what is not a number: '$text'"
}

proc parameters::pair {a b} {
    return [lsort [list [string tolower $a] [string tolower $b]]]
}

proc parameters::lookup {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# the array's cap_cmim units and the wiring capacitors of the core, from a netlist that
# holds sccore either flat (extracted) or with its caparray subcircuit (schematic), and
# which of the two it is
proc parameters::read_array {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set units [dict create]
    set wiring [dict create]
    set size ""
    set scope ""
    foreach line [split $text \n] {
        set line [string trim [regsub {;.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set scope [string tolower [lindex $words 1]]
            continue
        }
        if {$first eq ".ends"} {
            set scope ""
            continue
        }
        if {$scope ni {sccore caparray}} {
            continue
        }
        if {[string match x* $first] && [string tolower [lindex $words 3]] eq "cap_cmim"} {
            set width ""
            set length ""
            foreach word [lrange $words 4 end] {
                if {[regexp -nocase {^w=(.+)$} $word -> value]} {
                    set width [spice_number $value "width of [lindex $words 0]"]
                } elseif {[regexp -nocase {^l=(.+)$} $word -> value]} {
                    set length [spice_number $value "length of [lindex $words 0]"]
                }
            }
            if {$width eq "" || $length eq ""} {
                error "capacitor [lindex $words 0] in $path has no w and l"
            }
            if {$size eq ""} {
                set size [list $width $length]
            } elseif {abs($width - [lindex $size 0]) > 1e-12 || abs($length - [lindex $size 1]) > 1e-12} {
                error "the array's units differ in size: [lindex $words 0] is $width x $length, not [join $size { x }]"
            }
            dict incr units [pair [lindex $words 1] [lindex $words 2]]
            set view [expr {$scope eq "sccore" ? "extracted" : "schematic"}]
        } elseif {[string match c* $first] && [llength $words] >= 4} {
            set value [spice_number [lindex $words 3] "capacitor [lindex $words 0]"]
            set key [pair [lindex $words 1] [lindex $words 2]]
            dict set wiring $key [expr {[lookup $wiring $key 0.0] + $value}]
        }
    }
    if {$size eq ""} {
        error "no cap_cmim units of sccore or caparray in $path"
    }
    return [dict create units $units wiring $wiring size $size view $view]
}

# capacitance between two groups of nets, each group joined by closed switches: the
# array's units between them and every wiring capacitor from one group to the other
proc parameters::between {array unit inputs outputs} {
    set sum 0.0
    foreach {kind scale} [list units $unit wiring 1.0] {
        dict for {key value} [dict get $array $kind] {
            lassign $key a b
            if {($a in $inputs && $b in $outputs) || ($b in $inputs && $a in $outputs)} {
                set sum [expr {$sum + $scale * $value}]
            }
        }
    }
    return $sum
}

# Cs, Cf and Ck of both ranges, each as the capacitance between the summing side and the
# driven side of the switch state where it acts. Ck is what the knee state adds to Cf, so
# the wiring from the knee plates to the feedback plates and to each other counts with it.
proc parameters::array_capacitances {array unit} {
    if {$unit <= 0} {
        error "unit capacitance must be positive, not $unit"
    }
    set units [dict get $array units]
    foreach {name a b} {sampling inn csb feedback inn cfa knee kas kao} {
        if {[lookup $units [pair $a $b] 0] == 0} {
            error "no $name units between [string toupper $a] and [string toupper $b]"
        }
    }
    set output_l {cfa vout aout}
    set output_h {cfa cfb vout aout}
    set cs [between $array $unit inn {csb col}]
    set cf_l [between $array $unit inn $output_l]
    set cf_h [between $array $unit inn $output_h]
    set ck_l [expr {[between $array $unit {inn kas} [concat $output_l kao]] - $cf_l}]
    set ck_h [expr {[between $array $unit {inn kas kbs} [concat $output_h kao kbo]] - $cf_h}]
    return [dict create cs $cs cf_l $cf_l cf_h $cf_h ck_l $ck_l ck_h $ck_h]
}

# open-loop gain from the ratio of the output to the input difference at a low frequency,
# given as real and imaginary parts; an inverting ratio means the inputs are swapped
proc parameters::open_loop_gain {real imaginary} {
    set magnitude [expr {hypot($real, $imaginary)}]
    if {$real <= 0 || abs($imaginary) > $real} {
        error "the amplifier's gain has the wrong sign or phase: [format %.4g $real] + j[format %.4g $imaginary]"
    }
    if {$magnitude < 10.0} {
        error "the amplifier's gain is only [format %.4g $magnitude]"
    }
    return $magnitude
}

# rows of time and value from wrdata, checked to run forward in time
proc parameters::read_trace {path} {
    set rows [measure::read_rows $path 2 trace]
    if {[llength $rows] < 3} {
        error "trace $path has fewer than three samples"
    }
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$previous ne "" && $time < $previous} {
            error "trace $path goes back in time at $time"
        }
        set previous $time
    }
    return $rows
}

# first time after start at which the trace passes level, interpolated, or "" if never
proc parameters::crossing {rows start level} {
    set previous ""
    foreach row $rows {
        lassign $row time value
        if {$time < $start} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {($v0 - $level) * ($value - $level) <= 0 && $v0 != $value} {
                return [expr {$t0 + ($level - $v0) / ($value - $v0) * ($time - $t0)}]
            }
        }
        set previous $row
    }
    return ""
}

# A crossing is interpolated between time points, so the part of a trace that a figure
# reads from must hold time points no farther apart than a tenth of that part.
proc parameters::resolved {rows from to what} {
    set limit [expr {($to - $from) / 10.0}]
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$previous ne "" && $time > $from && $previous < $to && $time - $previous > $limit} {
            error "$what, [format %.4g [expr {1e9 * ($to - $from)}]] ns long, has time points\
                [format %.4g [expr {1e9 * ($time - $previous)}]] ns apart at [format %.6g $previous] s"
        }
        set previous $time
    }
}

# slew rate of the first edge after start, between 20 % and 60 % of its excursion, from
# the level at start to the extreme that the trace reaches before stop
proc parameters::slew_rate {rows start stop} {
    set initial ""
    set extreme ""
    foreach row $rows {
        lassign $row time value
        if {$time <= $start} {
            set initial $value
        } elseif {$time <= $stop && $initial ne ""} {
            if {$extreme eq "" || abs($value - $initial) > abs($extreme - $initial)} {
                set extreme $value
            }
        }
    }
    if {$initial eq "" || $extreme eq ""} {
        error "the trace does not cover $start to $stop s"
    }
    set excursion [expr {$extreme - $initial}]
    if {abs($excursion) < 0.05} {
        error "the step moves the output by only [format %.4g $excursion] V"
    }
    set low [crossing $rows $start [expr {$initial + 0.2 * $excursion}]]
    set high [crossing $rows $start [expr {$initial + 0.6 * $excursion}]]
    if {$low eq "" || $high eq "" || $high <= $low} {
        error "the edge after $start s has no clean 20 % to 60 % part"
    }
    resolved $rows $low $high "the slewing edge"
    return [expr {0.4 * abs($excursion) / ($high - $low)}]
}

# time constant of the approach to final after start, from the times at which the
# remaining error falls to 30 % and then to 3 % of its value at start
proc parameters::time_constant {rows start final} {
    set first ""
    foreach row $rows {
        if {[lindex $row 0] >= $start} {
            set first [lindex $row 1]
            break
        }
    }
    if {$first eq ""} {
        error "the trace ends before $start s"
    }
    set residual [expr {$first - $final}]
    if {abs($residual) < 0.005} {
        error "the output starts only [format %.4g $residual] V from its final value"
    }
    set upper [crossing $rows $start [expr {$final + 0.3 * $residual}]]
    set lower [crossing $rows $start [expr {$final + 0.03 * $residual}]]
    if {$upper eq "" || $lower eq "" || $lower <= $upper} {
        error "the output does not settle toward $final V after $start s"
    }
    resolved $rows $upper $lower "the approach to the final value"
    return [expr {($lower - $upper) / log(10.0)}]
}

# lines of a deck that converts one swing a row (.param swing0 on, one tran over every row,
# a foreach over the rows), changed to convert the given rows alone, in that order, and to
# end its run after the last of them; period is the row's length
proc parameters::keep_rows {lines rows period} {
    set swings [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\.param\s+swing(\d+)\s*=\s*(\S.*)$} $line -> index value]} {
            if {[dict exists $swings $index]} {
                error "swing$index is set twice"
            }
            dict set swings $index $value
        }
    }
    set count [dict size $swings]
    set all {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $swings $index]} {
            error "the deck's swings are not numbered from 0 to [expr {$count - 1}]"
        }
        lappend all $index
    }
    if {[llength $rows] == 0 || [llength [lsort -unique $rows]] != [llength $rows]} {
        error "rows to keep must be distinct and at least one: '$rows'"
    }
    foreach index $rows {
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            error "the deck has no row '$index'"
        }
    }

    set kept [llength $rows]
    set runs 0
    set loops 0
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\.param\s+swing(\d+)\s*=} $line -> index]} {
            if {$index < $kept} {
                set line ".param swing$index=[dict get $swings [lindex $rows $index]]"
            }
        } elseif {[regexp -nocase {^(\s*tran\s+\S+\s+)(\S+)(.*)$} $line -> head stop tail]} {
            set stop [expr {[spice_number $stop "the run's stop time"] - ($count - $kept) * $period}]
            set line "$head[format %.9g $stop]$tail"
            incr runs
        } elseif {[regexp -nocase {^(\s*foreach\s+row)\s+(.*)$} $line -> head list]} {
            if {[regexp -all -inline {\S+} $list] ne $all} {
                error "the deck loops over rows '$list', not over its $count swings"
            }
            set line "$head [lrange $all 0 [expr {$kept - 1}]]"
            incr loops
        }
        lappend result $line
    }
    if {$runs != 1 || $loops != 1} {
        error "the deck has $runs tran lines and $loops loops over its rows, not one of each"
    }
    return $result
}

# offset of the comparator's trip at the output from the values of the trip deck: the
# output at the time KFLAG rose less the knee level then, which must lie within the ramp
proc parameters::trip_offset {values start stop} {
    set time [measure::value $values trip_time]
    if {$time <= $start || $time >= $stop} {
        error "KFLAG rose at [format %.6g $time] s, outside the ramp from $start to $stop s"
    }
    return [expr {[measure::value $values vout_trip] - [measure::value $values vkn_trip]}]
}

# offset at the output from the transfer deck's first row, which must have no swing: its
# early output less VREF, both read 0.5 us after SH opens
proc parameters::zero_offset {points references} {
    if {[llength $points] == 0 || [llength $points] != [llength $references]} {
        error "[llength $points] transfer points with [llength $references] reference levels"
    }
    set point [lindex $points 0]
    if {[llength $point] != 3} {
        error "a point needs swing, early and late outputs: '$point'"
    }
    lassign $point swing early
    set reference [lindex $references 0]
    foreach value [list $swing $early $reference] {
        measure::number $value "zero-input row"
    }
    if {abs($swing) > 1e-3} {
        error "the first transfer row has a swing of $swing V, not zero"
    }
    return [expr {$early - $reference}]
}

# points: lists of {swing early late} for transistors and model, in the same order and
# at the same swings; returns the largest difference in % of full scale, with the swing
# and the sample (early or late) where it lies
proc parameters::agreement {transistors model fullscale} {
    if {[llength $transistors] == 0 || [llength $transistors] != [llength $model]} {
        error "transistors give [llength $transistors] points and the model [llength $model]"
    }
    if {$fullscale <= 0} {
        error "full scale must be positive"
    }
    set worst ""
    foreach reference $transistors point $model {
        if {[llength $reference] != 3 || [llength $point] != 3} {
            error "a point needs swing, early and late outputs: '$reference' against '$point'"
        }
        lassign $reference swing early late
        lassign $point model_swing model_early model_late
        foreach value [concat $reference $point] {
            measure::number $value "transfer point"
        }
        if {abs($swing - $model_swing) > 1e-6} {
            error "the model ran $model_swing V where the transistors ran $swing V"
        }
        foreach sample {early late} ours [list $early $late] theirs [list $model_early $model_late] {
            set percent [expr {100.0 * abs($theirs - $ours) / $fullscale}]
            if {$worst eq "" || $percent > [lindex $worst 0]} {
                set worst [list $percent $swing $sample]
            }
        }
    }
    return $worst
}

proc parameters::check {values} {
    variable names
    variable positive
    foreach name [dict keys $values] {
        if {$name ni $names} {
            error "unknown model parameter '$name'"
        }
    }
    variable optional
    set present [lmap name $optional {dict exists $values $name}]
    if {[lsort -unique $present] eq {0 1}} {
        error "model parameters $optional come as a pair"
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            if {$name in $optional} {
                continue
            }
            error "missing model parameter '$name'"
        }
        set value [measure::number [dict get $values $name] "model parameter $name"]
        if {$name in $positive && $value <= 0} {
            error "model parameter $name must be positive, not $value"
        }
    }
    if {[dict get $values vmin] >= [dict get $values vmax]} {
        error "the output swing is empty: vmin [dict get $values vmin] V, vmax [dict get $values vmax] V"
    }
}

proc parameters::write_file {path values} {
    variable names
    check $values
    set channel [open $path w]
    foreach name $names {
        if {[dict exists $values $name]} {
            puts $channel [format "%s %.9g" $name [dict get $values $name]]
        }
    }
    close $channel
}

proc parameters::read_file {path} {
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set values [dict create]
    dict for {name series} [measure::read_values $path] {
        if {[llength $series] != 1} {
            error "model parameter $name appears [llength $series] times in $path"
        }
        dict set values $name [lindex $series 0]
    }
    check $values
    return $values
}

proc parameters::dynamic_range_db {signal noise} {
    if {$noise <= 0 || $signal <= 0} {
        error "dynamic range needs a positive signal and noise, not $signal and $noise"
    }
    return [expr {20.0 * log10($signal / $noise)}]
}

# rms about the mean
proc parameters::rms {values} {
    if {[llength $values] < 2} {
        error "an rms needs at least two values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [measure::number $value "sample"]}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / [llength $values])}]
}

# counts in bins of equal width from low to high; values outside fail
proc parameters::histogram {values low high bins} {
    if {$high <= $low || $bins < 1} {
        error "a histogram needs low below high and at least one bin"
    }
    set counts [lrepeat $bins 0]
    set width [expr {($high - $low) / double($bins)}]
    foreach value $values {
        if {$value < $low || $value > $high} {
            error "value $value lies outside the histogram's $low to $high"
        }
        set index [expr {min($bins - 1, int(($value - $low) / $width))}]
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    return $counts
}
