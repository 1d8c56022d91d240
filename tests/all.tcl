package require tcltest 2.5

# tclsh tests/all.tcl ?SUITE?: every *.test file of SUITE (this folder unless named) with the
# listed misses of SUITE/misses
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set suite [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : $here}]
tcltest::configure -verbose {error}
source [file join $here helpers.tcl]

# listed misses: test cases that fail and stay in, each named with its reason in tests/misses; one
# that fails is counted apart from the failures, one that passes or never runs fails the run
set listed [read_misses [file join $suite misses]]
set missed {}
rename tcltest::test tcltest::unlisted_test
proc tcltest::test {name args} {
    set before $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::unlisted_test $name {*}$args]
    if {[dict exists $::listed $name]} {
        dict set ::listed $name ran 1
        if {$tcltest::numTests(Failed) > $before} {
            incr tcltest::numTests(Failed) -1
            lappend ::missed $name
        }
    }
}
namespace eval tcltest {
    namespace export test
}

foreach file [lsort [glob -directory $suite *.test]] {
    source $file
}

set total $tcltest::numTests(Total)
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
set wrong 0
dict for {name entry} $listed {
    if {![dict exists $entry ran]} {
        puts "listed miss $name did not run"
        set wrong 1
    } elseif {$name ni $missed} {
        puts "listed miss $name passes: take it off tests/misses"
        set wrong 1
    } else {
        puts "listed miss $name: [dict get $entry reason]"
    }
}
if {$total == 0} {
    puts "no test ran"
    exit 1
}
puts "$passed passed, $failed failed, $skipped skipped, [llength $missed] listed misses"
exit [expr {$failed > 0 || $skipped > 0 || $wrong}]
