source [file join [file dirname [info script]] post parameters.tcl]
source [file join [file dirname [info script]] post noiseruns.tcl]

set directory $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temperature $env(SIGNOFF_TEMP)
set cap_factor [measure::cap_factor $env(SIGNOFF_CAP)]
set root [pwd]
set reset_level [expr {$vdd - 1.3}]

# the dynamic range row has no range of its own, so its run estimates the noise alone
if {[info exists env(SIGNOFF_RANGE_H)]} {
    set range_h $env(SIGNOFF_RANGE_H)
    measure::range $range_h knee
} else {
    set range_h ""
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        error "$name does not name a readable file: '$env($name)'"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not installed"
    }
}
cd $directory

proc include_lines {} {
    global env root
    return [join [list \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root cells atalum.spice]" \
        ".include [file join $root benches lib column.spice]" \
        ".include [file join $root benches lib supplies.spice]"] \n]
}

# the core on the column source, loaded as in the other benches
proc core_lines {} {
    return [join {
        "rcol col_drv col 20k noisy=0"
        "xdut col inn vout kflag sh az tr stb kn rng vss vcm vref vknl vknh iba ibc vdd vss atalum_core"
        "xcolumn col vss column"
        "xload vout vss cap_cmim w=36.5u l=36.5u"
        "cflag kflag vss 50f"
    } \n]
}

# phase sources through the 200 ohm of a level shifter; each argument is a pwl or a level
proc phase_lines {az sh tr stb kn} {
    set lines {}
    foreach name {az sh tr stb kn} wave [list $az $sh $tr $stb $kn] {
        lappend lines "v$name ${name}_drv 0 $wave" "r$name ${name}_drv $name 200 noisy=0"
    }
    return [join $lines \n]
}

# the core in auto-zero with SH closed, its loop held for DC by 10 Gohm bench resistors
# that put the output at VREF once AZ opens
proc auto_zero_lines {range} {
    global vdd
    return [join [list \
        "vrng rng 0 [level [expr {$range * $vdd}]]" \
        [phase_lines [level $vdd] [level $vdd] 0 0 0] \
        "vcol col_drv 0 [level $::reset_level]" \
        [core_lines] \
        "rfeedback vout inn 10G noisy=0" \
        "rdcbias inn vbias 10G noisy=0" \
        "vbias vbias 0 [level [expr {2.0 - 2.35}]]" \
        ".options reltol=1e-4 itl1=1000"] \n]
}

proc write_deck {name title body control} {
    set deck [file join $::directory $name.sp]
    set channel [open $deck w]
    puts $channel $title
    puts $channel [include_lines]
    puts $channel $body
    puts $channel ".control"
    puts $channel "shell rm -f $name.txt"
    puts $channel $control
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $deck
}

# a project deck with its title, default range and .end replaced, read by this run's
# header and netlist; rows, where given, are the 20 us rows of the deck to convert
proc adapt_deck {name source range {rows {}}} {
    global root
    lassign [decks::lines $root $source $range] title body
    if {[llength $rows] > 0} {
        set body [parameters::keep_rows $body $rows 20e-6]
    }
    set deck [file join $::directory $name.sp]
    set channel [open $deck w]
    puts $channel "$title, for the model's parameters"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel [join $body \n]
    puts $channel ".end"
    close $channel
    return $deck
}

# runs one deck and returns the values that it wrote
proc simulate {deck measures} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message"
    }
    check_log $log
    return [measure::read_values [file join $::directory $measures]]
}

proc check_log {log} {
    decks::check_log $log
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[string match "*Transient op started*" $text]} {
        error "an operating point in $log converged only by the transient fallback"
    }
}

proc level {value} {
    return [format %.6g $value]
}

# capacitance of one array unit, and of the summing node with every switch open, at
# 100 MHz where the amplifier no longer multiplies the capacitance from INN to VOUT
proc measure_capacitance {size} {
    lassign $size width length
    set body [join [list \
        "vunit unit 0 dc 0 ac 1" \
        "xunit unit 0 cap_cmim w=[level $width] l=[level $length]" \
        [auto_zero_lines 1] \
        "vinject inject 0 dc 0 ac 1" \
        "cinject inject inn 1n"] \n]
    set control [join {
        "op"
        "alter vaz dc = 0"
        "alter vsh dc = 0"
        "ac lin 1 100meg 100meg"
        "let unit_c = -imag(i(vunit)) / (2 * pi * 100meg)"
        "let node_c = imag(-i(vinject) / v(inn)) / (2 * pi * 100meg)"
        "echo \"unit $&unit_c\" >> capacitance.txt"
        "echo \"node $&node_c\" >> capacitance.txt"
    } \n]
    set deck [write_deck capacitance "capacitance of an array unit and of the open summing node" $body $control]
    return [simulate $deck capacitance.txt]
}

# open-loop gain at 0.1 Hz with the output at VREF, the loop closed for DC by bench
# resistors of 10 Gohm, from the summing node against VCM
proc measure_gain {range} {
    global vdd
    set body [auto_zero_lines $range]

    # The loop has a second operating point at ff_hot with the output at ground, so the
    # first is found with AZ closed and the transfer state starts from it. Leakage into the
    # summing node through 10 Gohm lifts the output by about 0.2 V, which the second point
    # takes out by the bias.
    set control [join [list \
        "op" \
        "alter vaz dc = 0" \
        "alter vtr dc = [level $vdd]" \
        "op" \
        "let bias = [level [expr {2.0 - 2.35}]] + v(vout) - 2.35" \
        "set bias = \"\$&bias\"" \
        "alter vbias dc = \$bias" \
        "alter @vvcm\[acmag\] = 1" \
        "ac lin 1 0.1 0.1" \
        "let ratio = v(vout) / (v(vcm) - v(inn))" \
        "let ratio_re = real(ratio)" \
        "let ratio_im = imag(ratio)" \
        "let level = real(v(vout))" \
        "echo \"real \$&ratio_re\" >> gain.txt" \
        "echo \"imaginary \$&ratio_im\" >> gain.txt" \
        "op" \
        "echo \"vout \$&v(vout)\" >> gain.txt"] \n]
    set deck [write_deck gain "open-loop gain from the summing node at VREF" $body $control]
    set values [simulate $deck gain.txt]
    set output [measure::value $values vout]
    if {abs($output - 2.35) > 0.05} {
        error "the gain deck's operating point puts VOUT at $output V, not near VREF"
    }
    return [parameters::open_loop_gain [measure::value $values real] [measure::value $values imaginary]]
}

# slow column ramp across the knee during TR, latch transparent, KN off; 1 mV/us at the
# column keeps the comparator's delay below 1 mV at the output
proc measure_trip {range} {
    global vdd reset_level
    set knee [measure::range $range knee]
    set signal [expr {$reset_level - $knee - 0.05}]
    set before [expr {$signal + $knee - 0.012}]
    set after [expr {$signal + $knee + 0.012}]
    set high [level $vdd]
    set body [join [list \
        "vrng rng 0 [level [expr {$range * $vdd}]]" \
        [phase_lines "pwl(0 $high 4.0u $high 4.005u 0)" $high "pwl(0 0 4.1u 0 4.105u $high)" \
            "pwl(0 0 5.0u 0 5.005u $high)" 0] \
        "vcol col_drv 0 pwl(0 [level $signal] 4.2u [level $signal] 4.22u [level $before] 5.0u [level $before] 29.0u [level $after])" \
        [core_lines]] \n]
    set reference [expr {$range ? "vknh" : "vknl"}]

    # The output moves 4 mV/us at most, so a 50 ns step leaves the level at the trip within
    # 0.2 mV. The run stops once KFLAG is high, and a ramp without a trip runs to its end,
    # where its measure fails.
    set control [join [list \
        "save v(col) v(vout) v(kflag) v($reference)" \
        "stop when time > 5.05u when v(kflag) > [level [expr {0.9 * $vdd}]]" \
        "tran 5n 29u 0 50n" \
        "meas tran trip_time when v(kflag)=[level [expr {0.5 * $vdd}]] rise=1 from=5.05u" \
        "meas tran vout_trip find v(vout) at=trip_time" \
        "meas tran vkn_trip find v($reference) at=trip_time" \
        "echo \"trip_time \$&trip_time\" >> trip.txt" \
        "echo \"vout_trip \$&vout_trip\" >> trip.txt" \
        "echo \"vkn_trip \$&vkn_trip\" >> trip.txt"] \n]
    set deck [write_deck trip "comparator trip at the output from a slow column ramp" $body $control]
    set values [simulate $deck trip.txt]

    # ngspice reports the stop with a "Too many iterations without convergence" line that
    # the same run without the stop does not print, so the log must show the stop itself
    set channel [open [file join $::directory trip.log] r]
    set log [read $channel]
    close $channel
    if {![string match "*condition met: stop*" $log]} {
        error "the trip run did not stop on KFLAG; see trip.log"
    }
    return [parameters::trip_offset $values 5.05e-6 29.0e-6]
}

# full-scale column step with the product phases up to KN and 5 us after it; the edge
# gives the slew rate and the approach to the final value after KN the time constant
proc measure_step {range} {
    global vdd reset_level
    set high [level $vdd]
    set signal [level [expr {$reset_level - 1.0}]]
    set body [join [list \
        "vrng rng 0 [level [expr {$range * $vdd}]]" \
        [phase_lines "pwl(0 $high 1.0u $high 1.005u 0)" $high "pwl(0 0 1.1u 0 1.105u $high)" \
            "pwl(0 0 3.4u 0 3.405u $high 3.8u $high 3.805u 0)" "pwl(0 0 4.0u 0 4.005u $high)"] \
        "vcol col_drv 0 pwl(0 $signal 1.2u $signal 1.22u [level $reset_level])" \
        [core_lines]] \n]
    # The operating point is already the auto-zero state, so AZ lasts 1 us where the product
    # row gives it 4 us; every 5 ns step of that wait would be idle. A 5 ns step leaves ten
    # time points or more in the edge's 20 % to 60 % part and in the approach after KN down
    # to 50 ns each (110 ns and 130 ns at ff_hot), which the figures check.
    set control [join {
        "save v(vout)"
        "tran 2n 9.05u 0 5n"
        "meas tran final find v(vout) at=9u"
        "echo \"final $&final\" >> step.txt"
        "wrdata step_trace.txt v(vout)"
    } \n]
    set deck [write_deck step "full-scale step of the output" $body $control]
    set values [simulate $deck step.txt]
    set rows [parameters::read_trace [file join $::directory step_trace.txt]]
    set slew [parameters::slew_rate $rows 1.2e-6 3.4e-6]
    set tau [parameters::time_constant $rows 4.02e-6 [measure::value $values final]]
    return [list $slew $tau]
}

# output limits in range L: the column falls 0.5 V after AZ and then rises 0.8 V above
# its sample, with STB and KN off, so that the output clips high and then low
proc measure_swing {} {
    global vdd reset_level
    set high [level $vdd]
    set sample [expr {$reset_level - 0.3}]
    set body [join [list \
        "vrng rng 0 0" \
        [phase_lines "pwl(0 $high 4.0u $high 4.005u 0)" $high "pwl(0 0 4.1u 0 4.105u $high)" 0 0] \
        "vcol col_drv 0 pwl(0 [level $sample] 4.2u [level $sample] 4.22u [level [expr {$sample - 0.5}]] 7.0u [level [expr {$sample - 0.5}]] 7.02u [level [expr {$sample + 0.8}]])" \
        [core_lines]] \n]
    # both limits are flat where they are read, so a 50 ns step serves
    set control [join {
        "save v(vout)"
        "tran 5n 10u 0 50n"
        "meas tran vmax find v(vout) at=6.9u"
        "meas tran vmin find v(vout) at=9.9u"
        "echo \"vmax $&vmax\" >> swing.txt"
        "echo \"vmin $&vmin\" >> swing.txt"
    } \n]
    set deck [write_deck swing "output swing limits" $body $control]
    set values [simulate $deck swing.txt]
    return [list [measure::value $values vmin] [measure::value $values vmax]]
}

# zero-input conversion of one range, read 0.5 us after SH opens as the transfer bench does;
# the run's own range takes its zero-input row of the transfer deck instead
proc measure_offset {range} {
    global vdd reset_level
    set body [join [list \
        ".param range_h=[expr {int($range)}]" \
        "vrng rng_drv 0 {range_h * vdd}" \
        "rrng rng_drv rng 200 noisy=0" \
        ".include [file join $::root benches lib phases.spice]" \
        "vcol col_drv 0 [level $reset_level]" \
        [core_lines]] \n]
    set control [join {
        "save v(vout) v(vref)"
        "tran 5n 12.55u 0 50n"
        "meas tran vout_zero find v(vout) at=12.5u"
        "meas tran vref_zero find v(vref) at=12.5u"
        "echo \"offset $&vout_zero\" >> offset.txt"
        "echo \"reference $&vref_zero\" >> offset.txt"
    } \n]
    set deck [write_deck offset "zero-input output of one range" $body $control]
    set values [simulate $deck offset.txt]
    return [expr {[measure::value $values offset] - [measure::value $values reference]}]
}

# the noise bench's estimate of each range: prints each range's events and returns its
# total referred to the column, as {range noise ...}
proc estimate_noise {ranges} {
    global root directory temperature cap_factor
    set result [noiseruns::estimate $root $directory $ranges $temperature $cap_factor]
    puts "noise: estimate from .noise plus kT/C, referred to the column"
    set estimates {}
    dict for {range events} [dict get $result events] {
        set suffix [expr {$range ? "h" : "l"}]
        dict for {event value} $events {
            measure::print noise_${suffix}_${event}_uv [expr {1e6 * $value}]
        }
        lappend estimates $range [measure::total [dict values $events]]
    }
    return $estimates
}

# The transfer bench's points on the transistors, as {swing early late}, and the offset of
# its zero-input row. The model and the transistors are each straight along a segment, so
# their difference is largest at a segment's ends (zero, E - 5 mV, E + 5 mV, 1 V). E - 20 mV
# and E + 20 mV are left out, while E/2 and 0.6 V stay to show that each segment is straight.
proc transistor_transfer {range} {
    set rows {0 1 3 4 6 7}
    set deck [adapt_deck transfer benches/transfer.sp $range $rows]
    set values [simulate $deck measures.txt]
    file rename -force measures.txt transfer_measures.txt
    if {[llength [measure::series $values vout_early]] != [llength $rows]} {
        error "the transfer deck converted [llength [measure::series $values vout_early]] rows, not [llength $rows]"
    }
    set points {}
    foreach signal [measure::series $values col_signal] reset [measure::series $values col_reset] \
            early [measure::series $values vout_early] late [measure::series $values vout_late] {
        if {$late eq ""} {
            error "the transfer deck wrote unequal lists of measures"
        }
        lappend points [list [expr {$reset - $signal}] $early $late]
    }
    set offset [parameters::zero_offset $points [measure::series $values vref_level]]
    return [list $points $offset]
}

# the same swings on the model, with the sequencer making the phases
proc model_transfer {range points parameters} {
    global root
    set swings [file join $::directory model_swings.txt]
    set results [file join $::directory model_transfer.txt]
    set channel [open $swings w]
    foreach point $points {
        puts $channel [format %.9g [lindex $point 0]]
    }
    close $channel
    file delete $results
    set program [file join $::directory model_transfer.vvp]
    set sources [lmap path {benches/model/transfer.sv logic/atalum_seq.sv model/atalum_model.sv} {file join $root $path}]
    if {[catch {exec iverilog -g2012 -o $program {*}$sources > model_build.log 2>@1} message]} {
        error "iverilog failed on the model: $message"
    }
    if {[catch {exec vvp -n $program +parameters=$parameters +points=$swings +output=$results \
            +range_h=[expr {int($range)}] +reset_level=$::reset_level > model_run.log 2>@1} message]} {
        error "the model failed: $message; see model_run.log"
    }
    set rows [measure::read_rows $results 4 "model transfer"]
    if {[llength $rows] != [llength $points]} {
        error "the model gave [llength $rows] points, not [llength $points]"
    }
    return [lmap row $rows {lrange $row 0 2}]
}

# The run of the dynamic range row, which has no range of its own, estimates the noise of
# both ranges and writes the pair to noise.txt, which joins a run's parameter file where the
# model runs with noise. The runs of each range leave the noise out, so that no corner runs
# the noise decks three times.
if {$range_h eq ""} {
    set noise [estimate_noise {1 0}]
    set noise_h [dict get $noise 1]
    set noise_l [dict get $noise 0]
    measure::print noise_l_uv [expr {1e6 * $noise_l}]
    measure::print noise_h_uv [expr {1e6 * $noise_h}]
    measure::print dr_h_db [parameters::dynamic_range_db 1.0 $noise_h]
    set channel [open [file join $directory noise.txt] w]
    puts $channel [format "noise_l %.9g\nnoise_h %.9g" $noise_l $noise_h]
    close $channel
    exit 0
}

# capacitances: units and wiring from the netlist, one unit's value simulated
set array [parameters::read_array $env(SIGNOFF_NETLIST)]
set measured [measure_capacitance [dict get $array size]]
set unit [measure::value $measured unit]
set values [parameters::array_capacitances $array $unit]
dict set values cin [measure::value $measured node]

dict set values gain [measure_gain $range_h]
dict set values vtrip [measure_trip $range_h]
lassign [measure_step $range_h] slew tau
dict set values slew $slew
dict set values tau $tau
lassign [measure_swing] vmin vmax
dict set values vmin $vmin
dict set values vmax $vmax
lassign [transistor_transfer $range_h] transistors own_offset
if {$range_h} {
    set voff_l [measure_offset 0]
    set voff_h $own_offset
} else {
    set voff_l $own_offset
    set voff_h [measure_offset 1]
}
dict set values voff_l $voff_l
dict set values voff_h $voff_h

set parameter_file [file join $directory parameters.txt]
parameters::write_file $parameter_file $values

# transfer on both
set model [model_transfer $range_h $transistors $parameter_file]
lassign [parameters::agreement $transistors $model [measure::range $range_h fullscale]] worst swing sample

set channel [open [file join $directory agreement.txt] w]
foreach ours $transistors theirs $model {
    puts $channel [join [concat $ours [lrange $theirs 1 2]] " "]
}
close $channel

set suffix [expr {$range_h ? "h" : "l"}]
set cf [dict get $values cf_$suffix]
set ck [dict get $values ck_$suffix]
set cs [dict get $values cs]
puts "model against transistors, [dict get $array view] core, range [expr {$range_h ? "H" : "L"}]"
measure::print agreement_pct $worst

# the model's own departure from the two-segment transfer, read as the transfer bench reads
# the transistors
measure::print model_err_pct [measure::sampled_transfer_error $model $range_h]
measure::print worst_swing_mv [expr {1000.0 * $swing}]
measure::print worst_late [expr {$sample eq "late"}]
measure::print g1 [expr {$cs / $cf}]
measure::print g2 [expr {$cs / ($cf + $ck)}]
foreach name {cs cf_l cf_h ck_l ck_h cin} {
    measure::print ${name}_ff [expr {1e15 * [dict get $values $name]}]
}
measure::print unit_ff [expr {1e15 * $unit}]
measure::print gain_db [expr {20.0 * log10([dict get $values gain])}]
measure::print vtrip_mv [expr {1000.0 * [dict get $values vtrip]}]
measure::print slew_v_per_us [expr {1e-6 * $slew}]
measure::print tau_ns [expr {1e9 * $tau}]
measure::print vmin_v $vmin
measure::print vmax_v $vmax
measure::print voff_l_mv [expr {1000.0 * $voff_l}]
measure::print voff_h_mv [expr {1000.0 * $voff_h}]
