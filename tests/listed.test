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
