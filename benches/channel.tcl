source [file join [file dirname [info script]] post channelruns.tcl]

set directory $env(SIGNOFF_DIR)
set range_h $env(SIGNOFF_RANGE_H)
set root [pwd]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        error "$name does not name a readable file: '$env($name)'"
    }
}

# Two runs at once, each from the sequencer's reset. The wake run sleeps until 1.05 us,
# long enough for the holds to take every bias node to its rail, and converts a full-scale
# row and then a dark row, which shows any lag of the reset level. The knee run converts
# one row below the knee.
set parts [dict create \
    wake [dict create sleep_until 1.05u row_count 2 first_drop 1.26 second_drop 0] \
    knee [dict create sleep_until 0.05u row_count 1 first_drop {{(0.125 + 0.075 * range_h) / 0.83}} second_drop 0]]

lassign [decks::lines $root benches/channel/rows.sp $range_h] title body
set runs {}
dict for {part settings} $parts {
    set folder [file join $directory $part]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder run.sp]
    set channel [open $deck w]
    puts $channel "$title, $part run"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    dict for {name value} $settings {
        puts $channel ".param $name=$value"
    }
    foreach line $body {
        puts $channel [string map [list {$ROOT} $root] $line]
    }
    puts $channel ".end"
    close $channel
    lappend runs [list $folder $deck [file join $folder run.log]]
}
decks::run_at_once $runs channelruns::check

# rows in order: full scale just after the wake, dark, below the knee. Both runs' values
# are joined in the bench's own measures.txt, which the transfer plot reads.
set joined {}
foreach part {wake knee} {
    lappend joined [file join $directory $part] [dict get $parts $part row_count]
}
channelruns::gather $joined [file join $directory measures.txt]

source [file join $root benches post channel.tcl]
