package require tcltest 2.5
namespace import -force tcltest::test

set listed_work [file join $root build test listed]
file mkdir $listed_work

proc listed_file {name text} {
    set path [file join $::listed_work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test listed-1 {the listed misses are read as names and reasons} {
    read_misses [listed_file good "a-1 first reason\n\nb-2  second one \n"]
} {a-1 {reason {first reason}} b-2 {reason {second one}}}

test listed-2 {a name without a reason, a repeated name, a garbled line or a missing file fails} {
    list [refused {read_misses [listed_file bare "a-1\n"]} {*line 1:*}] \
        [refused {read_misses [listed_file twice "a-1 one\na-1 two\n"]} {*line 2:*repeats one}] \
        [refused {read_misses [listed_file garbled "  a-1 reason\n"]} {*line 1:*}] \
        [refused {read_misses [file join $::listed_work absent]} {couldn't open*}]
} {refused refused refused refused}

# a suite of three cases run by tests/all.tcl in a child: one passes, one fails, and the failing one
# is listed or not, and the list names a case that passes or one that does not exist
proc listed_suite {name misses} {
    set dir [file join $::listed_work $name]
    file delete -force $dir
    file mkdir $dir
    listed_file [file join $name cases.test] [join {
        {package require tcltest 2.5}
        {namespace import -force tcltest::test}
        {test case-pass {passes} {expr {1 + 1}} 2}
        {test case-fail {fails} {expr {1 + 1}} 3}
        {test case-other {passes} {string length ab} 2}
    } \n]
    listed_file [file join $name misses] $misses
    set code [catch {exec tclsh [file join $::root tests all.tcl] $dir 2>@1} output]
    set lines [split [string trim $output] \n]
    if {$code && [lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    return [list $code [lindex $lines end] [lsearch -all -inline -glob $lines {listed miss *}]]
}

test listed-3 {a listed case that fails is counted apart and the run passes} {
    listed_suite counted "case-fail fails on purpose\n"
} {0 {2 passed, 0 failed, 0 skipped, 1 listed misses} {{listed miss case-fail: fails on purpose}}}

test listed-4 {an unlisted failing case, a listed case that passes, or a listed case that does not run fails the run} {
    list [lindex [listed_suite unlisted ""] 0] \
        [listed_suite passing "case-fail fails on purpose\ncase-pass listed by mistake\n"] \
        [listed_suite notrun "case-fail fails on purpose\ncase-gone never written\n"]
} {1 {1 {2 passed, 0 failed, 0 skipped, 1 listed misses} {{listed miss case-fail: fails on purpose} {listed miss case-pass passes: take it off tests/misses}}} {1 {2 passed, 0 failed, 0 skipped, 1 listed misses} {{listed miss case-fail: fails on purpose} {listed miss case-gone did not run}}}}
