source [file join [file dirname [info script]] .. post parameters.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]

proc usage {} {
    error "usage: tclsh benches/model/records.tcl transfer|noise RUNS OUTPUT\n\
        RUNS holds the model bench's run folders at tt (tt_range_h_0, tt_range_h_1)"
}

# the parameter file that the model bench wrote at tt in one range
proc parameter_file {runs range} {
    set found [glob -nocomplain -directory $runs -type d "tt_range_h_$range" "tt_range_h_$range.*"]
    if {[llength $found] != 1} {
        error "expected one run folder tt_range_h_$range in $runs, found [llength $found]"
    }
    set path [file join [lindex $found 0] parameters.txt]
    parameters::read_file $path
    return $path
}

# a range's parameters with the noise pair of the dynamic range run at tt, for a run with
# noise
proc noisy_parameter_file {runs range output} {
    set values [parameters::read_file [parameter_file $runs $range]]
    set noise [measure::read_values [file join $runs tt noise.txt]]
    foreach name {noise_l noise_h} {
        dict set values $name [measure::value $noise $name]
    }
    set path [file join $output parameters_noise.txt]
    parameters::write_file $path $values
    return $path
}

proc build_model {output} {
    global root
    set program [file join $output model_transfer.vvp]
    set sources [lmap path {benches/model/transfer.sv logic/atalum_seq.sv model/atalum_model.sv} {file join $root $path}]
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
        error "iverilog failed on the model: $message"
    }
    return $program
}

# conversions of the given swings; returns rows of swing, early and late outputs, flag
proc convert {program parameters range swings output name {seed ""}} {
    set points [file join $output ${name}_swings.txt]
    set results [file join $output $name.txt]
    set channel [open $points w]
    foreach swing $swings {
        puts $channel [format %.9g $swing]
    }
    close $channel
    file delete $results
    set arguments [list +parameters=$parameters +points=$points +output=$results +range_h=$range]
    if {$seed ne ""} {
        lappend arguments +noise_seed=$seed
    }
    if {[catch {exec vvp -n $program {*}$arguments > [file join $output $name.log] 2>@1} message]} {
        error "the model failed on $name: $message"
    }
    set rows [measure::read_rows $results 4 "model conversion"]
    if {[llength $rows] != [llength $swings]} {
        error "the model gave [llength $rows] conversions of $name, not [llength $swings]"
    }
    return $rows
}

# 1,000 points from zero to 1 V in each range, against the ideal two-segment transfer
proc transfer {runs output} {
    set program [build_model $output]
    set count 1000
    set swings {}
    for {set i 0} {$i < $count} {incr i} {
        lappend swings [expr {1.0 * $i / ($count - 1)}]
    }
    puts "1,000-point transfer on the model, parameters from the model bench at tt"
    foreach range {0 1} label {l h} {
        set rows [convert $program [parameter_file $runs $range] $range $swings $output transfer_$label]
        set worst 0.0
        foreach column {1 2} {
            set error [measure::transfer_error [lmap row $rows {list [lindex $row 0] [lindex $row $column]}] $range]
            set worst [expr {max($worst, $error)}]
        }

        # departure of each point from the ideal, from the zero row's output
        set reference [lindex $rows 0 1]
        set fullscale [measure::range $range fullscale]
        set place 0.0
        set largest -1.0
        set channel [open [file join $output transfer_${label}_departure.txt] w]
        foreach row $rows {
            lassign $row swing early
            set departure [expr {100.0 * (($reference - $early) - [measure::ideal_swing $swing $range]) / $fullscale}]
            puts $channel [format "%.9g %.6g" $swing $departure]
            if {abs($departure) > $largest} {
                set largest [expr {abs($departure)}]
                set place $swing
            }
        }
        close $channel
        measure::print departure_${label}_pct $worst
        measure::print departure_${label}_swing_mv [expr {1000.0 * $place}]
    }
}

# many conversions of range H at one swing with the model's noise on
proc noise {runs output} {
    set program [build_model $output]
    set parameters [noisy_parameter_file $runs 1 $output]
    set swing [expr {0.5 * [measure::range 1 knee]}]

    # gain of the first segment from two quiet conversions, to refer the output to the column
    set quiet [convert $program $parameters 1 [list 0.0 $swing] $output noise_quiet]
    set gain [expr {([lindex $quiet 0 1] - [lindex $quiet 1 1]) / $swing}]

    set count 5000
    set rows [convert $program $parameters 1 [lrepeat $count $swing] $output noise_h 1]
    set outputs [lmap row $rows {lindex $row 1}]
    set column [expr {[parameters::rms $outputs] / $gain}]

    set mean [expr {[tcl::mathop::+ {*}$outputs] / $count}]
    set spread [expr {5.0 * $column * $gain}]
    set bins 50
    set counts [parameters::histogram $outputs [expr {$mean - $spread}] [expr {$mean + $spread}] $bins]
    set channel [open [file join $output noise_h_histogram.txt] w]
    for {set i 0} {$i < $bins} {incr i} {
        set centre [expr {$mean - $spread + (2 * $i + 1) * $spread / $bins}]
        puts $channel [format "%.9g %d" $centre [lindex $counts $i]]
    }
    close $channel

    set estimate [dict get [parameters::read_file $parameters] noise_h]
    puts "range H noise on the model, $count conversions at [format %.3g $swing] V, seed 1"
    measure::print conversions $count
    measure::print first_gain $gain
    measure::print noise_h_uv [expr {1e6 * $column}]
    measure::print estimate_h_uv [expr {1e6 * $estimate}]
    measure::print dr_h_db [parameters::dynamic_range_db 1.0 $column]
}

if {[llength $argv] != 3} {
    usage
}
lassign $argv record runs output
file mkdir $output
switch -- $record {
    transfer {transfer $runs $output}
    noise {noise $runs $output}
    default {usage}
}
