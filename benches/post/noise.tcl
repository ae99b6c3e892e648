source [file join [file dirname [info script]] measure.tcl]

set directory $env(SIGNOFF_DIR)
set values [measure::read_values [file join $directory measures.txt]]
set temperature $env(SIGNOFF_TEMP)
set range_h $env(SIGNOFF_RANGE_H)

set spectrum [measure::read_spectrum [file join $directory column_spectrum.txt]]
set events [measure::readout_estimate $values $spectrum $range_h $temperature [measure::cap_factor $env(SIGNOFF_CAP)]]

puts "estimate from .noise plus kT/C, referred to the column in range [expr {$range_h ? "H" : "L"}]"
dict for {event value} $events {
    measure::print ${event}_uv [expr {1e6 * $value}]
}
measure::print readout_uv [expr {1e6 * [measure::total [dict values $events]]}]
measure::print pd_reset_uv [expr {1e6 * [measure::pd_reset_noise $values $temperature]}]
