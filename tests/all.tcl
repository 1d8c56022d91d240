package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
tcltest::configure -verbose {error}
source [file join $here helpers.tcl]

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set total $tcltest::numTests(Total)
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
if {$total == 0} {
    puts "no test ran"
    exit 1
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0}]
