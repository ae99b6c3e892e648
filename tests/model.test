package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post parameters.tcl]
set cases [file join [file dirname [info script]] cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# numbers in netlists
test number-suffix {scale suffixes of SPICE} -body {
    list [near [parameters::spice_number 8.1u w] 8.1e-6 1e-18] [near [parameters::spice_number 2meg r] 2e6 1e-6] \
        [near [parameters::spice_number 0.5f c] 0.5e-15 1e-27] [near [parameters::spice_number 6.3e-17 c] 6.3e-17 1e-29]
} -result {1 1 1 1}
test number-garbled {a word that is no number fails} -body {
    parameters::spice_number two_femto c
} -returnCodes error -match glob -result {*not a number*}

# array capacitances
proc capacitances {name} {
    set array [parameters::read_array [file join $::cases $name]]
    set values [parameters::array_capacitances $array 100e-15]
    return [lmap key {cs cf_l cf_h ck_l ck_h} {expr {1e15 * [dict get $values $key]}}]
}
proc all_near {values expected tolerance} {
    lmap value $values target $expected {near $value $target $tolerance}
}
test array-extracted {units and wiring of a flat core, a continued line, the pixel's capacitor left out} -body {
    all_near [capacitances array_extracted.spice] {403.0 103.75 207.75 306.0 618.0} 1e-9
} -result {1 1 1 1 1}
test array-units {units are counted by plate pair in either order} -body {
    set array [parameters::read_array [file join $cases array_extracted.spice]]
    set units [dict get $array units]
    lassign [dict get $array size] width length
    list [dict get $units {csb inn}] [dict get $units {kbo kbs}] [dict get $units {vss vss}] \
        [near $width 8.1e-6 1e-15] [near $length 8.1e-6 1e-15] [dict get $array view]
} -result {4 3 1 1 1 extracted}
test array-schematic {the schematic's caparray gives the same kind of figures} -body {
    all_near [capacitances array_schematic.spice] {200.0 100.0 300.0 100.0 200.0} 1e-9
} -result {1 1 1 1 1}
test array-schematic-view {a core with its caparray is a schematic} -body {
    dict get [parameters::read_array [file join $cases array_schematic.spice]] view
} -result schematic
test array-unit-scale {a unit twice as large doubles every capacitor without wiring} -body {
    set array [parameters::read_array [file join $cases array_schematic.spice]]
    set values [parameters::array_capacitances $array 200e-15]
    near [dict get $values ck_h] 400e-15 1e-21
} -result 1
test array-mixed-units {units of different sizes fail} -body {
    parameters::read_array [file join $cases array_mixed_units.spice]
} -returnCodes error -match glob -result {*units differ in size*}
test array-no-feedback {an array without feedback units fails} -body {
    parameters::array_capacitances [parameters::read_array [file join $cases array_no_feedback.spice]] 100e-15
} -returnCodes error -match glob -result {no feedback units*}
test array-garbled {a wiring capacitor without a number fails} -body {
    parameters::read_array [file join $cases array_garbled.spice]
} -returnCodes error -match glob -result {*not a number*}
test array-missing {a missing netlist fails} -body {
    parameters::read_array [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {no netlist*}
test array-no-core {a netlist without sccore or caparray fails} -body {
    parameters::read_array [file join $cases two_pole_loop.sp]
} -returnCodes error -match glob -result {no cap_cmim units*}

# open-loop gain
test gain-known {a ratio of 30000 with a small lag} -body {
    near [parameters::open_loop_gain 30000.0 -400.0] [expr {hypot(30000.0, 400.0)}] 1e-6
} -result 1
test gain-sign {an inverting ratio fails} -body {
    parameters::open_loop_gain -30000.0 -400.0
} -returnCodes error -match glob -result {*wrong sign*}
test gain-phase {a ratio more than 45 degrees out of phase fails} -body {
    parameters::open_loop_gain 3000.0 -4000.0
} -returnCodes error -match glob -result {*wrong sign or phase*}
test gain-small {a gain below 10 fails} -body {
    parameters::open_loop_gain 5.0 0.0
} -returnCodes error -match glob -result {*only 5*}

# output step
proc piecewise {corners span points} {
    set rows {}
    for {set i 0} {$i <= $points} {incr i} {
        set time [expr {$span * $i / double($points)}]
        set value [lindex $corners 0 1]
        for {set k 1} {$k < [llength $corners]} {incr k} {
            lassign [lindex $corners [expr {$k - 1}]] t0 v0
            lassign [lindex $corners $k] t1 v1
            if {$time >= $t0 && $time <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
            } elseif {$time > $t1} {
                set value $v1
            }
        }
        lappend rows [list $time $value]
    }
    return $rows
}
test slew-falling {a fall at 4 V/us} -body {
    set rows [piecewise {{0 2.35} {1e-6 2.35} {1.4875e-6 0.4} {3e-6 0.4}} 3e-6 3000]
    near [parameters::slew_rate $rows 1e-6 3e-6] 4e6 1e3
} -result 1
test slew-rising {a rise at 2 V/us} -body {
    set rows [piecewise {{0 1.0} {1e-6 1.0} {1.8e-6 2.6} {3e-6 2.6}} 3e-6 3000]
    near [parameters::slew_rate $rows 1e-6 3e-6] 2e6 1e3
} -result 1
test slew-first-edge {the first edge counts, not the slower one back} -body {
    set rows [piecewise {{0 2.35} {1e-6 2.35} {1.4875e-6 0.4} {2e-6 0.4} {3.95e-6 2.35} {5e-6 2.35}} 5e-6 5000]
    near [parameters::slew_rate $rows 1e-6 5e-6] 4e6 1e3
} -result 1
test slew-flat {a trace that does not move fails} -body {
    parameters::slew_rate [piecewise {{0 2.35} {3e-6 2.36}} 3e-6 300] 1e-6 3e-6
} -returnCodes error -match glob -result {*moves the output by only*}

proc approach {tau start from final span points} {
    set rows {}
    for {set i 0} {$i <= $points} {incr i} {
        set time [expr {$span * $i / double($points)}]
        if {$time < $start} {
            lappend rows [list $time $from]
        } else {
            lappend rows [list $time [expr {$final + ($from - $final) * exp(-($time - $start) / $tau)}]]
        }
    }
    return $rows
}
test tau-known {an exponential of 60 ns} -body {
    near [parameters::time_constant [approach 60e-9 7e-6 0.4 0.6 12e-6 12000] 7e-6 0.6] 60e-9 0.3e-9
} -result 1
test tau-doubled {an exponential of 120 ns from above} -body {
    near [parameters::time_constant [approach 120e-9 7e-6 1.9 1.25 12e-6 12000] 7e-6 1.25] 120e-9 0.6e-9
} -result 1
test tau-slewed-start {a slewed start does not reach the part that is fitted} -body {
    set rows {}
    foreach row [approach 60e-9 7.1e-6 0.54 0.6 12e-6 12000] {
        lassign $row time value
        if {$time >= 7e-6 && $time < 7.1e-6} {
            set value [expr {0.4 + 1.4e6 * ($time - 7e-6)}]
        } elseif {$time < 7e-6} {
            set value 0.4
        }
        lappend rows [list $time $value]
    }
    near [parameters::time_constant $rows 7e-6 0.6] 60e-9 0.3e-9
} -result 1
test tau-away {a trace that runs away from its final value fails} -body {
    parameters::time_constant [approach 60e-9 7e-6 0.6 0.4 12e-6 1200] 7e-6 0.62
} -returnCodes error -match glob -result {*does not settle*}
test slew-coarse {an edge of 195 ns sampled every 50 ns fails} -body {
    set rows [piecewise {{0 2.35} {1e-6 2.35} {1.4875e-6 0.4} {3e-6 0.4}} 3e-6 60]
    parameters::slew_rate $rows 1e-6 3e-6
} -returnCodes error -match glob -result {the slewing edge, 195 ns long, has time points 50 ns apart*}
test tau-coarse {an approach of 60 ns sampled every 20 ns fails} -body {
    parameters::time_constant [approach 60e-9 7e-6 0.4 0.6 12e-6 600] 7e-6 0.6
} -returnCodes error -match glob -result {the approach to the final value, * ns long, has time points 20 ns apart*}
test tau-resolved {an approach of 60 ns sampled every 10 ns reads within 1 %} -body {
    near [parameters::time_constant [approach 60e-9 7e-6 0.4 0.6 12e-6 1200] 7e-6 0.6] 60e-9 0.6e-9
} -result 1
test tau-coarse-elsewhere {steps of 1 us before the approach and after it do not count} -body {
    set rows {}
    foreach row [approach 60e-9 7e-6 0.4 0.6 12e-6 12000] {
        lassign $row time value
        if {$time < 7e-6 || $time > 8e-6} {
            if {abs($time / 1e-6 - round($time / 1e-6)) > 1e-9} {
                continue
            }
        }
        lappend rows $row
    }
    near [parameters::time_constant $rows 7e-6 0.6] 60e-9 0.3e-9
} -result 1
test trace-backwards {a trace that goes back in time fails} -body {
    set path [file join [temporaryDirectory] backwards.txt]
    set channel [open $path w]
    puts $channel "0 1.0\n2e-6 1.1\n1e-6 1.2"
    close $channel
    parameters::read_trace $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*goes back in time*}

# comparator trip
test trip-below {an output 3.6 mV below VKN at the trip} -body {
    near [parameters::trip_offset {trip_time 17.1e-6 vout_trip 1.3464 vkn_trip 1.35} 5.05e-6 29e-6] -0.0036 1e-12
} -result 1
test trip-above {an output 2 mV above VKNH at the trip} -body {
    near [parameters::trip_offset {trip_time 9e-6 vout_trip 1.552 vkn_trip 1.55} 5.05e-6 29e-6] 0.002 1e-12
} -result 1
test trip-none {a ramp without a trip time fails} -body {
    parameters::trip_offset {vout_trip 1.3464 vkn_trip 1.35} 5.05e-6 29e-6
} -returnCodes error -match glob -result {missing measurement 'trip_time'}
test trip-late {a trip at the end of the ramp fails} -body {
    parameters::trip_offset {trip_time 29e-6 vout_trip 1.3464 vkn_trip 1.35} 5.05e-6 29e-6
} -returnCodes error -match glob -result {KFLAG rose at 2.9e-05 s, outside the ramp*}
test trip-early {a trip before the ramp fails} -body {
    parameters::trip_offset {trip_time 4e-6 vout_trip 1.3464 vkn_trip 1.35} 5.05e-6 29e-6
} -returnCodes error -match glob -result {KFLAG rose at 4e-06 s, outside the ramp*}

# offset from the transfer deck's zero-input row
test zero-offset-above {the first row 1.52 mV above VREF, the later rows ignored} -body {
    near [parameters::zero_offset {{0.0 2.35152 2.35225} {0.125 1.851 1.852}} {2.35 2.35}] 0.00152 1e-12
} -result 1
test zero-offset-below {the first row 0.8 mV below VREF, with the reference of that row} -body {
    near [parameters::zero_offset {{0.0002 2.3412 2.3415} {1.0 0.5 0.5}} {2.342 2.35}] -0.0008 1e-12
} -result 1
test zero-offset-swing {a first row with a swing fails} -body {
    parameters::zero_offset {{0.125 1.851 1.852} {0.0 2.35152 2.35225}} {2.35 2.35}
} -returnCodes error -match glob -result {the first transfer row has a swing of 0.125 V*}
test zero-offset-count {references that do not match the rows fail} -body {
    parameters::zero_offset {{0.0 2.35152 2.35225} {0.125 1.851 1.852}} {2.35}
} -returnCodes error -match glob -result {2 transfer points with 1 reference levels}
test zero-offset-garbled {a reference that is no number fails} -body {
    parameters::zero_offset {{0.0 2.35152 2.35225}} {nan}
} -returnCodes error -match glob -result {zero-input row is not a number*}
test zero-offset-empty {no rows fail} -body {
    parameters::zero_offset {} {}
} -returnCodes error -match glob -result {0 transfer points*}

# rows of a deck
proc deck_lines {} {
    set channel [open [file join $::cases rows_three.sp] r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    return $lines
}
proc kept_lines {lines} {
    join [lsearch -all -inline -regexp $lines {^\.param swing|^tran|^foreach}] " | "
}
test rows-kept {the first and last of three rows, renumbered, and a run 20 us shorter} -body {
    kept_lines [parameters::keep_rows [deck_lines] {0 2} 20e-6]
} -result {.param swing0=0 | .param swing1=1.0 | .param swing2=1.0 | tran 5n 3.985e-05 0 50n | foreach row 0 1}
test rows-reordered {rows keep the order given} -body {
    kept_lines [parameters::keep_rows [deck_lines] {2 1 0} 20e-6]
} -result {.param swing0=1.0 | .param swing1={knee / 2} | .param swing2=0 | tran 5n 5.985e-05 0 50n | foreach row 0 1 2}
test rows-unknown {a row that the deck does not have fails} -body {
    parameters::keep_rows [deck_lines] {0 3} 20e-6
} -returnCodes error -match glob -result {the deck has no row '3'}
test rows-repeated {a row given twice fails} -body {
    parameters::keep_rows [deck_lines] {1 1} 20e-6
} -returnCodes error -match glob -result {rows to keep must be distinct*}
test rows-gap {swings not numbered from zero fail} -body {
    parameters::keep_rows [lsearch -all -inline -not [deck_lines] {.param swing1=*}] {0} 20e-6
} -returnCodes error -match glob -result {the deck's swings are not numbered from 0 to 1}
test rows-loop {a loop over other rows than the swings fails} -body {
    parameters::keep_rows [lmap line [deck_lines] {string map {"row 0 1 2" "row 0 1"} $line}] {0} 20e-6
} -returnCodes error -match glob -result {the deck loops over rows '0 1', not over its 3 swings}
test rows-no-run {a deck without its tran line fails} -body {
    parameters::keep_rows [lsearch -all -inline -not [deck_lines] {tran 5n*}] {0} 20e-6
} -returnCodes error -match glob -result {the deck has 0 tran lines and 1 loops*}

# agreement of model and transistors
proc transfer_points {} {
    list {0.0 2.3506 2.3510} {0.2 1.9517 1.9521} {0.38 1.5927 1.5931} {1.0 1.2547 1.2549}
}
test agreement-equal {equal transfers agree exactly} -body {
    parameters::agreement [transfer_points] [transfer_points] 1.10
} -result {0.0 0.0 early}
test agreement-worst {11 mV late at one point outweighs 5.5 mV early at another} -body {
    set model [transfer_points]
    lset model 1 2 [expr {[lindex $model 1 2] - 0.011}]
    lset model 2 1 [expr {[lindex $model 2 1] + 0.0055}]
    lassign [parameters::agreement [transfer_points] $model 1.10] percent swing sample
    list [near $percent 1.0 1e-9] $swing $sample
} -result {1 0.2 late}
test agreement-reversed {the same worst in the other order} -body {
    set model [transfer_points]
    lset model 1 2 [expr {[lindex $model 1 2] - 0.011}]
    lset model 2 1 [expr {[lindex $model 2 1] + 0.0055}]
    lassign [parameters::agreement [lreverse [transfer_points]] [lreverse $model] 1.10] percent swing sample
    list [near $percent 1.0 1e-9] $swing $sample
} -result {1 0.2 late}
test agreement-full-scale {the error is a share of the range's full scale} -body {
    set model [transfer_points]
    lset model 3 1 [expr {[lindex $model 3 1] + 0.0175}]
    near [lindex [parameters::agreement [transfer_points] $model 1.75] 0] 1.0 1e-9
} -result 1
test agreement-count {unequal counts fail} -body {
    parameters::agreement [transfer_points] [lrange [transfer_points] 0 2] 1.10
} -returnCodes error -match glob -result {*4 points and the model 3*}
test agreement-swing {points at other swings fail} -body {
    set model [transfer_points]
    lset model 2 0 0.39
    parameters::agreement [transfer_points] $model 1.10
} -returnCodes error -match glob -result {the model ran 0.39 V*}
test agreement-garbled {a point without a number fails} -body {
    set model [transfer_points]
    lset model 2 1 nan
    parameters::agreement [transfer_points] $model 1.10
} -returnCodes error -match glob -result {*not a number*}

# parameter files
test parameters-good {a complete file is read} -body {
    set values [parameters::read_file [file join $cases parameters_good.txt]]
    list [dict size $values] [dict get $values gain] [dict get $values vtrip]
} -result {16 12000.0 0.0011}
test parameters-missing {a missing parameter fails} -body {
    parameters::read_file [file join $cases parameters_missing.txt]
} -returnCodes error -match glob -result {missing model parameter 'tau'}
test parameters-garbled {a line with a unit fails} -body {
    parameters::read_file [file join $cases parameters_garbled.txt]
} -returnCodes error -match glob -result {unreadable line*}
test parameters-unknown {an unknown parameter fails} -body {
    parameters::read_file [file join $cases parameters_unknown.txt]
} -returnCodes error -match glob -result {unknown model parameter 'ctotal'}
test parameters-negative {a negative slew rate fails} -body {
    parameters::read_file [file join $cases parameters_negative.txt]
} -returnCodes error -match glob -result {*slew must be positive*}
test parameters-repeated {a parameter given twice fails} -body {
    set path [file join [temporaryDirectory] parameters_twice.txt]
    file copy -force [file join $cases parameters_good.txt] $path
    set channel [open $path a]
    puts $channel "gain 13000"
    close $channel
    parameters::read_file $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {model parameter gain appears 2 times*}
test parameters-no-file {a missing file fails} -body {
    parameters::read_file [file join $cases no_such_parameters.txt]
} -returnCodes error -match glob -result {no parameter file*}
test parameters-round-trip {a written file reads back the same} -body {
    set values [parameters::read_file [file join $cases parameters_good.txt]]
    set path [file join [temporaryDirectory] parameters.txt]
    parameters::write_file $path $values
    expr {[parameters::read_file $path] eq $values}
} -cleanup {
    file delete $path
} -result 1
test parameters-write-missing {a set without vmax is not written} -body {
    set values [parameters::read_file [file join $cases parameters_good.txt]]
    dict unset values vmax
    parameters::write_file [file join [temporaryDirectory] parameters.txt] $values
} -cleanup {
    file delete [file join [temporaryDirectory] parameters.txt]
} -returnCodes error -match glob -result {missing model parameter 'vmax'}
test parameters-no-noise {a set without the noise pair is written and read back without it} -body {
    set values [parameters::read_file [file join $cases parameters_good.txt]]
    dict unset values noise_l
    dict unset values noise_h
    set path [file join [temporaryDirectory] parameters.txt]
    parameters::write_file $path $values
    list [expr {[parameters::read_file $path] eq $values}] [dict exists [parameters::read_file $path] noise_h]
} -cleanup {
    file delete [file join [temporaryDirectory] parameters.txt]
} -result {1 0}
test parameters-half-noise {one of the noise pair alone fails, either one} -body {
    set values [parameters::read_file [file join $cases parameters_good.txt]]
    set low $values
    dict unset low noise_h
    set high $values
    dict unset high noise_l
    list [catch {parameters::check $low} one] $one [catch {parameters::check $high} two]
} -result {1 {model parameters noise_l noise_h come as a pair} 1}
test parameters-empty-swing {vmin above vmax fails} -body {
    set values [parameters::read_file [file join $cases parameters_good.txt]]
    dict set values vmin 2.8
    parameters::check $values
} -returnCodes error -match glob -result {the output swing is empty*}

# readout noise and dynamic range: every sampling event added as root sum of squares
proc readout_noise {values spectrum range_h temperature cap_factor} {
    measure::total [dict values [measure::readout_estimate $values $spectrum $range_h $temperature $cap_factor]]
}
proc noise_values {} {
    dict create signal_gain {4.0} noise_gain {6.0} az_charge_v {120e-6} charge_gain {5e12} \
        transfer_v {200e-6} az_gain {1.0} transfer_gain {6.0} gain_frequency {1e4} \
        transfer_frequency {1e4} supply_level {3.3} transfer_kflag {0.0} column_pflag {0.0} \
        vcm_level {1.0} az_inn_level {1.0} az_probe_level {1.0} transfer_inn_level {1.0} \
        column_level {1.8} probe_gain {1.2}
}
proc white {density} {
    set points {}
    for {set i 0} {$i <= 160} {incr i} {
        lappend points [list [expr {10.0 * pow(10.0, $i / 20.0)}] $density]
    }
    return $points
}
test noise-silent-column {a silent column leaves the core's events} -body {
    near [readout_noise [noise_values] [white 0.0] 0 27.0 1.0] 174.09e-6 0.05e-6
} -result 1
test noise-white-column {white column noise of 1 nV/rtHz adds 44.7 uV through the double sampling} -body {
    near [readout_noise [noise_values] [white 1e-9] 0 27.0 1.0] 179.74e-6 0.05e-6
} -result 1
test noise-missing {a missing event fails} -body {
    set values [noise_values]
    dict unset values transfer_v
    readout_noise $values [white 0.0] 0 27.0 1.0
} -returnCodes error -match glob -result {missing measurement*}
test range-known {1 V over 250 uV is 72.04 dB, over 1 mV 60 dB} -body {
    list [near [parameters::dynamic_range_db 1.0 250e-6] 72.041 0.001] [near [parameters::dynamic_range_db 1.0 1e-3] 60.0 1e-9]
} -result {1 1}
test range-no-noise {zero noise fails} -body {
    parameters::dynamic_range_db 1.0 0.0
} -returnCodes error -match glob -result {*positive*}

# histogram statistics
test rms-known {rms about the mean} -body {
    list [near [parameters::rms {2 4 4 4 5 5 7 9}] 2.0 1e-12] [near [parameters::rms {1.001 0.999}] 0.001 1e-12]
} -result {1 1}
test rms-one {one value has no rms} -body {
    parameters::rms {1.0}
} -returnCodes error -match glob -result {*at least two*}
test rms-garbled {a value that is no number fails} -body {
    parameters::rms {1.0 x 2.0}
} -returnCodes error -match glob -result {*not a number*}
test histogram-counts {values fall in their bins, the top edge in the last} -body {
    parameters::histogram {0.1 0.2 0.6 1.0 0.55} 0.0 1.0 2
} -result {2 3}
test histogram-outside {a value outside the range fails} -body {
    parameters::histogram {0.1 1.2} 0.0 1.0 2
} -returnCodes error -match glob -result {*outside*}

cleanupTests
