source [file join [file dirname [info script]] measure.tcl]

set values [measure::read_values [file join $env(SIGNOFF_DIR) measures.txt]]
set range_h $env(SIGNOFF_RANGE_H)

set swing [expr {[measure::value $values col_trip] - [measure::value $values col_signal]}]
set reference [measure::value $values [expr {$range_h ? "vknh_level" : "vknl_level"}]]

# the output less the knee reference at the trip is the comparator's offset with its delay
measure::print place_mv [expr {1000.0 * ($swing - [measure::range $range_h knee])}]
measure::print comparator_offset_mv [expr {1000.0 * ([measure::value $values vout_trip] - $reference)}]
