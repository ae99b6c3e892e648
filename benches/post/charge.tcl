package require Tcl 8.6

source [file join [file dirname [info script]] measure.tcl]

# The charge that auto-zero freezes on the summing node. While AZ is high the node's
# charge can change only through the auto-zero switch's channel, so the charge left when
# AZ opens is the time integral of that switch's current. A copy of the cells' netlist
# takes a 0 V source in series with the switch's summing-node terminal, and a noiseless
# current-controlled source copies its current into a capacitor with a noiseless DC path,
# whose voltage is then the charge over that capacitor: .noise on it gives the charge's
# spectrum.
namespace eval charge {
    # the integrating capacitor's DC path: 1 Tohm on the 1 pF, a corner at 0.16 Hz, far
    # below the 1 kHz where the noise runs start
    variable leak 1e12
    # node names inside the subcircuit that holds the switch
    variable probe az_probe
    variable output az_charge
}

# the tokens of a netlist line, with no comment
proc charge::tokens {line} {
    set code [lindex [split $line ";"] 0]
    return [regexp -all -inline {\S+} $code]
}

# Returns {text subcircuit count}: the netlist with every MOS instance whose gate is the
# phase gate and one of whose channel terminals is node (and the other not) taken through
# a 0 V source, all their currents added into one integrator in their subcircuit. Exactly
# one subcircuit must hold such switches; none is an error.
proc charge::insert {text gate node} {
    set integrator $measure::charge_integrator
    variable leak
    variable probe
    variable output
    set lines [split $text \n]
    set result {}
    set subcircuit ""
    set found {}
    set count 0
    foreach line $lines {
        set fields [tokens $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set subcircuit [lindex $fields 1]
            set here 0
        } elseif {$first eq ".ends"} {
            if {$subcircuit ne "" && $here > 0} {
                lappend result "c${output} $output 0 $integrator" "r${output} $output 0 $leak noisy=0"
            }
            set subcircuit ""
        } elseif {$subcircuit ne "" && [string match x* $first] && [llength $fields] >= 6
                && [regexp -nocase {^sg13_\w*mos$} [lindex $fields 5]]
                && [string equal -nocase [lindex $fields 2] $gate]} {
            lassign $fields name drain - source
            set at_drain [string equal -nocase $drain $node]
            set at_source [string equal -nocase $source $node]
            if {$at_drain != $at_source} {
                incr here
                incr count
                if {$subcircuit ni $found} {
                    lappend found $subcircuit
                }
                set terminal [expr {$at_drain ? 1 : 3}]
                set side "${probe}$here"
                set fields [lreplace $fields $terminal $terminal $side]
                set line [join $fields " "]
                lappend result $line "v${probe}$here $node $side 0" \
                    "f${probe}$here 0 $output v${probe}$here 1"
                continue
            }
        }
        lappend result $line
    }
    if {$count == 0} {
        error "no switch with its gate on $gate and one channel terminal on $node in the netlist"
    }
    if {[llength $found] != 1} {
        error "switches with their gate on $gate on $node lie in several subcircuits: $found"
    }
    return [list [join $result \n] [lindex $found 0] $count]
}

# instance names from top down to subcircuit, as "x1.x2"; each subcircuit on the way
# must be instantiated exactly once in its parent
proc charge::instance_path {text top subcircuit} {
    set parents [dict create]
    set current ""
    foreach line [split $text \n] {
        set fields [tokens $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set current [lindex $fields 1]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match x* $first]} {
            set ports [lsearch -all -inline -not -glob [lrange $fields 1 end] *=*]
            set master [lindex $ports end]
            dict lappend parents [string tolower $master] [list $current [lindex $fields 0]]
        }
    }
    set path {}
    set cell $subcircuit
    while {![string equal -nocase $cell $top]} {
        set key [string tolower $cell]
        if {![dict exists $parents $key]} {
            error "subcircuit $cell is not instantiated under $top"
        }
        set uses [dict get $parents $key]
        if {[llength $uses] != 1} {
            error "subcircuit $cell is instantiated [llength $uses] times, so its path is not one"
        }
        lassign [lindex $uses 0] cell instance
        set path [linsert $path 0 [string tolower $instance]]
    }
    return [join $path .]
}
