# writes the datasheet's settling, loop and knee data from the run folders of one signoff run
# usage: tclsh doc/plot/figures.tcl SPEC_DIR OUTPUT_DIR
source [file join [file dirname [info script]] .. .. benches post measure.tcl]

if {[llength $argv] != 2} {
    error "usage: figures.tcl SPEC_DIR OUTPUT_DIR"
}
lassign $argv spec output
file mkdir $output

proc figure {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set number {[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?}
    if {![regexp -line "^$name = ($number)\$" $text -> value]} {
        error "no figure $name in $path"
    }
    return $value
}

proc folders {pattern} {
    set found [lsort [glob -nocomplain -type d $pattern]]
    if {[llength $found] == 0} {
        error "no run folders match $pattern"
    }
    return $found
}

proc label {folder} {
    string map {_range_h_0 ", range L" _range_h_1 ", range H" _knee_0 "" _knee_1 ", knee engaged"} \
        [file tail $folder]
}

# slowest settling run
set slowest ""
foreach folder [folders [file join $spec settle *]] {
    set time [figure [file join $folder post.log] time_us]
    if {$slowest eq "" || $time > $slowest_time} {
        set slowest $folder
        set slowest_time $time
    }
}
foreach case {full below} {
    set rows [measure::read_rows [file join $slowest trace_$case.txt] 2 trace]
    set channel [open [file join $output settle_$case.dat] w]
    foreach row $rows {
        puts $channel [format "%.6f %.6f" [expr {1e6 * [lindex $row 0]}] [lindex $row 1]]
    }
    close $channel
}
set channel [open [file join $output settle.gpi] w]
puts $channel [format "where = \"%s, %.2f us\"" [label $slowest] $slowest_time]
close $channel

# loop state with the lowest phase margin
set names {"AZ" "TR at VREF" "TR at the low end" "hold at VREF" "hold at the low end"}
set lowest ""
foreach folder [folders [file join $spec loop *]] {
    foreach state {0 1 2 3 4} {
        lassign [measure::injection_response [file join $folder loop_v_$state.txt] \
            [file join $folder loop_i_$state.txt]] frequencies magnitudes phases
        lassign [measure::phase_margin $frequencies $magnitudes $phases] margin crossover
        if {$lowest eq "" || $margin < $lowest} {
            set lowest $margin
            set worst [list $folder $state $frequencies $magnitudes $phases $crossover]
        }
    }
}
lassign $worst folder state frequencies magnitudes phases crossover
# the phase is unwrapped so that it reads as one curve
set channel [open [file join $output loop.dat] w]
set shift 0.0
set previous ""
foreach f $frequencies m $magnitudes p $phases {
    if {$previous ne ""} {
        while {$p + $shift - $previous > 180.0} {
            set shift [expr {$shift - 360.0}]
        }
        while {$p + $shift - $previous < -180.0} {
            set shift [expr {$shift + 360.0}]
        }
    }
    set previous [expr {$p + $shift}]
    puts $channel [format "%.6g %.4f %.3f" $f [expr {20.0 * log10($m)}] $previous]
}
close $channel
set channel [open [file join $output loop.gpi] w]
puts $channel [format "where = \"%s, %s: %.1f degrees at %.2f MHz\"" [label $folder] \
    [lindex $names $state] $lowest [expr {$crossover / 1e6}]]
close $channel

# knee position of each mismatch sample
foreach range_h {0 1} {
    set channel [open [file join $output knee_$range_h.dat] w]
    foreach folder [folders [file join $spec knee *_range_h_${range_h}_sample_*]] {
        puts $channel [figure [file join $folder post.log] place_mv]
    }
    close $channel
}
