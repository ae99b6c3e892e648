source [file join [file dirname [info script]] lib logic.tcl]

set root [pwd]
set directory $env(SIGNOFF_DIR)
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set design [file join $root logic atalum_seq.sv]
set bench [file join $root benches reset atalum_seq_reset_tb.sv]
set env(TMPDIR) /tmp
cd $directory

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "[lindex $args 0] failed, see [file join [pwd] $log]: $message"
    }
}

# gate netlist on the kit's cells
write_file synth.ys [join [list \
    "read_slang $design --top atalum_seq" \
    "synth -top atalum_seq -flatten" \
    "dfflibmap -liberty $liberty" \
    "abc -liberty $liberty" \
    "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO" \
    "opt_clean -purge" \
    "write_verilog -noattr -noexpr gates.v"] \n]\n
run synth.out yosys -q -l synth.log -s synth.ys
set netlist [logic::read_text gates.v "gate netlist"]
if {![regexp {\msg13g2_dfrbpq_\d} $netlist]} {
    error "gates.v holds no flip-flop of the kit"
}
if {[regexp {\\\$_\w+_} $netlist cell]} {
    error "gates.v holds the unmapped cell $cell"
}

# Icarus stops at the models' ifnone edge paths ("sorry: not supported"), so those lines are
# left out of a run-time copy. Icarus ignores specify paths anyway, and keeps the timing
# checks that drive the models' delayed_* nets.
set models [logic::read_text [file join $kit verilog sg13g2_stdcell.v] "cell models"]
set kept {}
foreach line [split $models \n] {
    if {![regexp {^\s*ifnone\s*$} $line]} {
        lappend kept $line
    }
}
write_file cells.v [join $kept \n]
set primitives [file join $kit verilog sg13g2_udp.v]

proc simulate {name files} {
    run $name.compile.log iverilog -g2012 -o $name.vvp {*}$files
    run $name.log vvp -n $name.vvp
    set result [logic::reset_result [logic::read_text $name.log "$name simulation log"]]
    lassign $result checks unknowns awake rows
    puts "$name: $checks checks, $unknowns unknown outputs, PWDN low $awake times, $rows rows"

    # PWDN must be high out of reset, and the row after the wake must come
    if {$awake != 0} {
        error "$name: PWDN low in reset or asleep at $awake checks, see [file join [pwd] $name.log]"
    }
    if {$rows != 1} {
        error "$name: no row started after the wake, see [file join [pwd] $name.log]"
    }
    return [list $checks $unknowns]
}

lassign [simulate rtl [list $bench $design]] rtl_checks rtl_unknowns
lassign [simulate gates [list $bench gates.v cells.v $primitives]] gate_checks gate_unknowns
if {$rtl_checks != $gate_checks} {
    error "the RTL made $rtl_checks checks and the gates $gate_checks"
}

puts "unknowns = [expr {$rtl_unknowns + $gate_unknowns}]"
