package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. benches post charge.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc lines_matching {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

test insert-extracted {the extracted core's switch takes the probe at its drain, and nothing else moves} -body {
    lassign [charge::insert [case_text probe_extracted.spice] AZ INN] text subcircuit count
    list $subcircuit $count [lindex [lines_matching $text {^X11 }] 0] [lines_matching $text {^[vfcr]az_}] \
        [llength [lines_matching $text {az_probe}]] [lines_matching $text {^X(8|21|108|182) }]
} -result [list sccore 1 {X11 az_probe1 AZ VOUT VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0} \
    {{vaz_probe1 INN az_probe1 0} {faz_probe1 0 az_charge vaz_probe1 1} {caz_charge az_charge 0 1e-12} {raz_charge az_charge 0 1e12 noisy=0}} \
    3 [lines_matching [case_text probe_extracted.spice] {^X(8|21|108|182) }]]

test insert-schematic-source {a switch with the summing node on its source takes the probe there} -body {
    lassign [charge::insert [case_text probe_schematic.spice] AZ INN] text subcircuit count
    list $subcircuit $count [lindex [lines_matching $text {^xazsn }] 0] [lindex [lines_matching $text {^xazdn }] 0]
} -result {switches 1 {xazsn OUT AZ az_probe1 VSS sg13_hv_nmos w=1u l=0.45u} {xazdn INN azb INN VSS sg13_hv_nmos w=0.5u l=0.45u   ; half-size dummy on the summing node}}

test insert-integrator-before-ends {the integrator closes the subcircuit that holds the switch} -body {
    lassign [charge::insert [case_text probe_schematic.spice] AZ INN] text
    set lines [split $text \n]
    set at [lsearch -exact $lines {.ends switches}]
    lrange $lines [expr {$at - 2}] $at
} -result {{caz_charge az_charge 0 1e-12} {raz_charge az_charge 0 1e12 noisy=0} {.ends switches}}

test insert-none {a netlist with no such switch fails} -body {
    charge::insert [case_text probe_extracted.spice] STB INN
} -returnCodes error -result {no switch with its gate on STB and one channel terminal on INN in the netlist}

test insert-empty {an empty netlist fails} -body {
    charge::insert "" AZ INN
} -returnCodes error -match glob -result {no switch*}

test insert-two-subcircuits {switches in two subcircuits fail} -body {
    charge::insert "[case_text probe_extracted.spice]\n[case_text probe_schematic.spice]" AZ INN
} -returnCodes error -match glob -result {*several subcircuits: sccore switches}

test path-schematic {the schematic's switch lies at xcore.xsw under atalum_core} -body {
    charge::instance_path [case_text probe_schematic.spice] atalum_core switches
} -result {xcore.xsw}

test path-extracted {the extracted switch lies at xcore} -body {
    charge::instance_path "[case_text probe_extracted.spice]\n[lindex [split [case_text probe_schematic.spice] @] 0]" atalum_core sccore
} -result {xcore}

test path-missing {a subcircuit that nothing instantiates fails} -body {
    charge::instance_path [case_text probe_extracted.spice] atalum_core sccore
} -returnCodes error -result {subcircuit sccore is not instantiated under atalum_core}

# the probe in ngspice on a passive network: the charge that the resistor lets onto 1.2 pF
# has the variance kT C, 70.5 aC rms at 27 C, which reads 70.5 uV on the probe's 1 pF
test probe-kt-c {the probe reads the charge noise kT C of a passive network} -setup {
    set folder [makeDirectory probe_network]
    lassign [charge::insert [case_text probe_network.spice] AZ INN] text
    set channel [open [file join $folder network.sp] w]
    puts $channel "charge noise of a resistor into a capacitor"
    puts $channel $text
    puts $channel "vout out 0 dc 1.0 ac 0"
    puts $channel "vaz az 0 3.3"
    puts $channel "xcore inn out az 0 sccore"
    puts $channel ".control"
    puts $channel "noise v(xcore.az_charge) vout dec 20 1k 10g"
    puts $channel {echo "charge $&onoise_total" > charge.txt}
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
} -body {
    exec sh -c "cd '$folder' && ngspice -b network.sp > run.log 2>&1"
    set channel [open [file join $folder charge.txt] r]
    lassign [read $channel] key value
    close $channel
    set expected [expr {sqrt(1.380649e-23 * 300.15 * 1.2e-12) / 1e-12}]
    list $key [near $value $expected [expr {0.01 * $expected}]] [format %.1f [expr {1e6 * $expected}]]
} -cleanup {
    removeDirectory probe_network
} -result {charge 1 70.5}

cleanupTests
