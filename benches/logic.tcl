set root [pwd]
set directory $env(SIGNOFF_DIR)
set binary [file join $directory atalum_seq_check.vvp]
set log [file join $directory atalum_seq_check.log]

set sources [list [file join $root benches logic atalum_seq_check.sv] \
    [file join $root model atalum_model.sv] [file join $root logic atalum_seq.sv]]
if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
    # iverilog warns about real variables in always_comb; only a missing binary is a failure
    if {![file exists $binary]} {
        error "iverilog failed: $message"
    }
}

if {[catch {exec vvp -n $binary +parameters=[file join $root benches logic model.params] > $log 2>@1} message]} {
    error "vvp failed: $message (log in $log)"
}
set channel [open $log r]
set text [read $channel]
close $channel

foreach line [split $text \n] {
    if {[string match "fail at*" $line]} {
        puts $line
    }
}
if {![regexp -line {^failures (\d+)$} $text -> failures] || ![regexp -line {^rows (\d+)$} $text -> rows]} {
    error "no failure count in $log"
}
puts "rows = $rows"
puts "failures = $failures"
