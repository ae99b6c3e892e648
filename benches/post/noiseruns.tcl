package require Tcl 8.6

source [file join [file dirname [info script]] charge.tcl]
source [file join [file dirname [info script]] decks.tcl]

# The readout noise estimate from two decks on a probed copy of the cells' netlist: the
# core on a noiseless column in one range (benches/noise/core.sp) and the whole channel's
# column (benches/noise/column.sp), which no range moves. The noise bench and the model
# bench both run them.
namespace eval noiseruns {
    # the probe's path as the core deck names it, that of the extracted core
    variable deck_path xdut.xcore.az_
}

# Writes the probed copy of netlist into folder and returns {path count}: the probe's
# subcircuit under atalum_core (xcore for the extracted core, xcore.xsw for the schematic)
# and the number of switches that it takes
proc noiseruns::write_netlist {netlist root folder} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    lassign [charge::insert $text AZ INN] probed subcircuit count
    set channel [open [file join $root cells atalum.spice] r]
    set channel_text [read $channel]
    close $channel
    set path [charge::instance_path "$text\n$channel_text" atalum_core $subcircuit]
    set channel [open [file join $folder probed_cells.spice] w]
    puts $channel "* the cells' netlist with a charge probe on the auto-zero switch, written by the noise runs"
    puts $channel $probed
    close $channel
    return [list $path $count]
}

# the deck source for this run, with the probe's path moved to the subcircuit that holds
# it, read by the run's header and the probed netlist
proc noiseruns::adapt {source root folder name netlist path range} {
    variable deck_path
    lassign [decks::lines $root $source $range] title body
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "$title, written by the noise runs"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $netlist"
    foreach line $body {
        puts $channel [string map [list $deck_path xdut.${path}.az_] $line]
    }
    puts $channel ".end"
    close $channel
    return $deck
}

# Runs the core deck of each range and the column deck, each in a folder of its own, and
# returns each range's events referred to the column and the column deck's values, as
# {events {range events ...} column {...}}
proc noiseruns::estimate {root folder ranges temperature cap_factor} {
    lassign [write_netlist $::env(SIGNOFF_NETLIST) $root $folder] path count
    if {$count != 1} {
        error "the auto-zero switch is $count devices, and the core deck reads the first probe alone"
    }
    set decks [dict create]
    foreach range $ranges {
        dict set decks core_$range [list benches/noise/core.sp $range]
    }
    dict set decks column [list benches/noise/column.sp ""]
    dict for {name source} $decks {
        lassign $source file range
        set run [file join $folder noise_$name]
        file delete -force $run
        file mkdir $run
        set deck [adapt $file $root $run $name [file join $folder probed_cells.spice] $path $range]
        if {[catch {exec sh -c "cd '$run' && ngspice -b '$deck' > noise.log 2>&1"} message]} {
            error "ngspice failed on $deck: $message"
        }
        decks::check_log [file join $run noise.log]
        dict set decks $name $run
    }

    set column_folder [dict get $decks column]
    set column [measure::read_values [file join $column_folder measures.txt]]
    set spectrum [measure::read_spectrum [file join $column_folder column_spectrum.txt]]
    set events {}
    foreach range $ranges {
        set core [measure::read_values [file join [dict get $decks core_$range] measures.txt]]
        set values [dict merge $core $column]
        lappend events $range [measure::readout_estimate $values $spectrum $range $temperature $cap_factor]
    }
    return [list events $events column $column]
}
