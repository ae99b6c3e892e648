package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set work [makeDirectory model_equations]
set row [file join $work model_transfer.vvp]
exec iverilog -g2012 -o $row [file join $root benches model transfer.sv] \
    [file join $root model atalum_model.sv] [file join $root logic atalum_seq.sv] 2>@1

# one row of the sequencer around the model; returns the output at 12.5 us and the flag
proc convert {parameters range_h swing} {
    set points [file join $::work swing.txt]
    set results [file join $::work result.txt]
    set channel [open $points w]
    puts $channel $swing
    close $channel
    file delete $results
    exec vvp -n $::row +parameters=$parameters +points=$points +output=$results \
        +range_h=$range_h 2>@1
    set channel [open $results r]
    set line [string trim [read $channel]]
    close $channel
    if {[llength $line] != 4} {
        error "unreadable result '$line'"
    }
    lassign $line - early - flag
    return [list [format %.4f $early] $flag]
}

proc case {name} {
    file join $::cases $name
}

# the ideal parameters with one line changed or added
proc variant {name from to} {
    set channel [open [case model_ideal.params] r]
    set text [read $channel]
    close $channel
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test ideal-low-below {range L below the knee follows G1 = 4} -body {
    convert [case model_ideal.params] 0 0.1
} -result {1.9500 0}

test ideal-low-above {range L above the knee follows G2 = 1 from the knee} -body {
    convert [case model_ideal.params] 0 0.5
} -result {1.1000 1}

test ideal-high-below {range H below the knee follows G1 = 2} -body {
    convert [case model_ideal.params] 1 0.2
} -result {1.9500 0}

test ideal-high-above {range H above the knee follows G2 = 0.5 from the knee} -body {
    convert [case model_ideal.params] 1 0.7
} -result {1.4000 1}

test ideal-clipped {a full-scale swing in range L ends at 0.60 V through the clipped output} -body {
    convert [case model_ideal.params] 0 1.0
} -result {0.6000 1}

# finite gain 1000, 300 fF outside the array, offsets of +10 mV in L and -5 mV in H, by hand
test offset-low-below {finite gain and offset in range L below the knee} -body {
    convert [case model_offset.params] 0 0.1
} -result {1.9626 0}

test offset-low-above {finite gain and offset in range L above the knee} -body {
    convert [case model_offset.params] 0 0.5
} -result {1.1055 1}

test offset-high-below {finite gain and offset in range H below the knee} -body {
    convert [case model_offset.params] 1 0.2
} -result {1.9465 0}

test offset-high-above {finite gain and offset in range H above the knee} -body {
    convert [case model_offset.params] 1 0.7
} -result {1.4003 1}

# 1 mV of swing short of the knee gives 1.354 V, 4 mV above VKNL
test trip-positive {a trip 5 mV above VKN takes the knee 4 mV early} -body {
    list [convert [case model_ideal.params] 0 0.249] \
        [convert [variant trip_up.params "vtrip 0\n" "vtrip 0.005\n"] 0 0.249]
} -result {{1.3540 0} {1.3510 1}}

test trip-negative {a trip 5 mV below VKN leaves a point 4 mV past the knee on the lower segment} -body {
    list [convert [case model_ideal.params] 0 0.251] \
        [convert [variant trip_down.params "vtrip 0\n" "vtrip -0.005\n"] 0 0.251]
} -result {{1.3490 1} {1.3460 0}}

test garbled-value {a value that is not a number fails} -body {
    convert [case model_garbled.params] 0 0.1
} -returnCodes error -match glob -result {*cannot read*}

test missing-name {a parameter left out fails} -body {
    convert [case model_missing.params] 0 0.1
} -returnCodes error -match glob -result {*missing*}

test noise-pair-left-out {a run without noise reads a file without the noise pair, as with it} -body {
    list [convert [variant quiet.params "noise_l 0\nnoise_h 0\n" ""] 0 0.1] [convert [case model_ideal.params] 0 0.1]
} -result {{1.9500 0} {1.9500 0}}

test noise-half-pair {a file with one of the noise pair fails} -body {
    convert [variant half.params "noise_h 0\n" ""] 0 0.1
} -returnCodes error -match glob -result {*missing*}

test unknown-name {an unknown parameter fails} -body {
    convert [variant unknown.params "noise_h 0\n" "noise_h 0\ncfb 400e-15\n"] 0 0.1
} -returnCodes error -match glob -result {*unknown parameter*}

test trailing-text {a value with text after it fails} -body {
    convert [variant trailing.params "gain 1e12\n" "gain 1e12 V/V\n"] 0 0.1
} -returnCodes error -match glob -result {*cannot read*}

test negative-slew {a slew rate of the wrong sign fails} -body {
    convert [variant slew.params "slew 4e6\n" "slew -4e6\n"] 0 0.1
} -returnCodes error -match glob -result {*out of range*}

test missing-file {a parameter file that does not exist fails} -body {
    convert [case nothing.params] 0 0.1
} -returnCodes error -match glob -result {*cannot read*}

# power-down between two rows of the sequencer
set asleep [file join $work model_power_down.vvp]
exec iverilog -g2012 -o $asleep [case model_power_down.sv] \
    [file join $root model atalum_model.sv] [file join $root logic atalum_seq.sv] 2>@1

test power-down {PWDN clears KFLAG and leaves VOUT at 0 V, and the next row is whole} -body {
    set lines {}
    foreach line [split [exec vvp -n $asleep +parameters=[case model_ideal.params] 2>@1] \n] {
        if {[regexp {^(knee|asleep|linear) } $line]} {
            lappend lines $line
        }
    }
    set lines
} -result {{knee 1.1000 1} {asleep 0.0000 0} {linear 1.9500 0}}

removeDirectory model_equations
cleanupTests
