package require tcltest
namespace import ::tcltest::*

# run every test file; the last line is the count that CI reads
set here [file dirname [file normalize [info script]]]
configure -testdir $here -file *.test -singleproc 1
set log [file join [pwd] build tests.log]
file mkdir [file dirname $log]
file delete $log
configure -outfile $log -tmpdir [file dirname $log]
runAllTests

set channel [open $log r]
set text [read $channel]
close $channel
puts -nonewline $text
set passed 0
set failed 0
foreach line [split $text \n] {
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        incr failed $skip
    }
}
if {$passed == 0 || [regexp {Test files exiting with errors} $text]} {
    incr failed
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
