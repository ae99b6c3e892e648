source [file join [file dirname [info script]] decks.tcl]
source [file join [file dirname [info script]] sequencer.tcl]

namespace eval channelruns {
    variable names {col_signal col_reset vout_early vout_late vref_level flag}
}

# a run's ngspice log: no failure, and the sequencer never went back in time
proc channelruns::check {log} {
    decks::check_log $log
    sequencer::check_cosim_log $log
}

# Joins the measures of each run, in the order given as {folder rows ...}, into one file
# at path; each run must give exactly its count of rows
proc channelruns::gather {runs path} {
    variable names
    set series [dict create]
    foreach {folder rows} $runs {
        set values [measure::read_values [file join $folder measures.txt]]
        foreach name $names {
            set found [measure::series $values $name]
            if {[llength $found] != $rows} {
                error "[file join $folder measures.txt] holds [llength $found] values of $name, not $rows"
            }
            dict lappend series $name {*}$found
        }
    }
    set channel [open $path w]
    dict for {name found} $series {
        foreach value $found {
            puts $channel "$name $value"
        }
    }
    close $channel
}
