# Readout noise estimate of one range: .noise in each sampling state plus kT/C, on a copy of
# the cells' netlist whose auto-zero switch carries a charge probe (benches/post/charge.tcl).
source [file join [file dirname [info script]] post noiseruns.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_CAP SIGNOFF_RANGE_H} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        error "$name does not name a readable file: '$env($name)'"
    }
}
if {[auto_execok ngspice] eq ""} {
    error "ngspice is not installed"
}
set range_h $env(SIGNOFF_RANGE_H)
measure::range $range_h g1
set temperature $env(SIGNOFF_TEMP)
set cap_factor [measure::cap_factor $env(SIGNOFF_CAP)]

set result [noiseruns::estimate [pwd] $env(SIGNOFF_DIR) [list $range_h] $temperature $cap_factor]
set events [dict get $result events $range_h]

puts "estimate from .noise plus kT/C, referred to the column in range [expr {$range_h ? "H" : "L"}]"
dict for {event value} $events {
    measure::print ${event}_uv [expr {1e6 * $value}]
}
measure::print readout_uv [expr {1e6 * [measure::total [dict values $events]]}]
measure::print pd_reset_uv [expr {1e6 * [measure::pd_reset_noise [dict get $result column] $temperature]}]
