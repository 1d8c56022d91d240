package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root benches rppd_hand.tcl]

test rppd-hand-1 {two w 2 um, l 4 um segments at tt: squares on the widened w plus four end terms} {
    format %.3f [rppd_hand::resistance 2 2 4]
} 1103.797

test rppd-hand-2 {the drawn nominal takes the drawn w} {
    list [format %.3f [rppd_hand::nominal 2 2 4]] [format %.3f [rppd_hand::nominal 8 2 4]]
} {1110.000 4440.000}

test rppd-hand-3 {the end terms are 35 ohm um over w at each end of every segment} {
    format %.3f [expr {[rppd_hand::resistance 1 0.5 0.5] - 260.0 * 0.5 / 0.512}]
} 140.000

test rppd-hand-4 {garbled or impossible geometry fails} {
    list [refused {rppd_hand::resistance 0 2 4} "segment count '0'*"] \
        [refused {rppd_hand::resistance two 2 4} "segment count 'two'*"] \
        [refused {rppd_hand::resistance 2 0 4} "segment w '0'*"] \
        [refused {rppd_hand::nominal 2 2 -4} "segment l '-4'*"] \
        [refused {rppd_hand::nominal 2 2 {}} "segment l ''*"]
} {refused refused refused refused refused}

proc rppd_row {hand bench hand_error bench_error} {
    return [dict create hand $hand bench $bench hand_error $hand_error bench_error $bench_error]
}

test rppd-hand-5 {figures at both tolerances agree, above and below} {
    rppd_hand::disagreements [dict create rppd_s [rppd_row 1000 1001 -0.5 -0.4] rppd_l [rppd_row 1000 999 -0.5 -0.6]]
} {}

test rppd-hand-6 {a resistance just past 0.1 % disagrees, above and below, in either cell} {
    list [rppd_hand::disagreements [dict create rppd_s [rppd_row 1000 1001.01 -0.5 -0.5] rppd_l [rppd_row 1000 1000 -0.5 -0.5]]] \
        [rppd_hand::disagreements [dict create rppd_s [rppd_row 1000 1000 -0.5 -0.5] rppd_l [rppd_row 1000 998.99 -0.5 -0.5]]]
} {rppd_s rppd_l}

test rppd-hand-7 {an error just past 0.1 points disagrees in both orders} {
    list [rppd_hand::disagreements [dict create rppd_s [rppd_row 1000 1000 -0.5 -0.39]]] \
        [rppd_hand::disagreements [dict create rppd_s [rppd_row 1000 1000 -0.39 -0.5]]]
} {rppd_s rppd_s}

test rppd-hand-8 {a wrong hand value fails: doubled, without its end terms, or widened by the subcircuit's 6 nm alone} {
    set bench 1103.80
    set bench_error -0.5588
    set result {}
    foreach hand [list [expr {2 * [rppd_hand::resistance 2 2 4]}] [expr {2 * 260.0 * 4 / 2.012}] \
            [expr {2 * (260.0 * 4 / 2.006 + 35.0)}]] {
        set hand_error [expr {100.0 * ($hand / 1110.0 - 1.0)}]
        lappend result [rppd_hand::disagreements [dict create rppd_s [rppd_row $hand $bench $hand_error $bench_error]]]
    }
    set result
} {rppd_s rppd_s rppd_s}

test rppd-hand-9 {no cell, a missing figure, a garbled figure or a hand value of zero fails} {
    list [refused {rppd_hand::disagreements {}} "no cell to compare"] \
        [refused {rppd_hand::disagreements {rppd_s {hand 1000 bench 1000 hand_error 0}}} "rppd_s has no bench_error figure"] \
        [refused {rppd_hand::disagreements [dict create rppd_l [rppd_row 1000 1e3.5 0 0]]} "rppd_l bench figure '1e3.5' is not a number"] \
        [refused {rppd_hand::disagreements [dict create rppd_l [rppd_row 0 1000 0 0]]} "rppd_l hand resistance '0' is not positive"]
} {refused refused refused refused}

test rppd-hand-10 {a bench without one of the cells' figures fails} {
    refused {rppd_hand::rows {r_s 1103.8 r_error_s -0.56 r_l 4415.2}} "*r_error_l*"
} refused

test rppd-hand-11 {the rppd bench at tt agrees with the hand calculation in both cells} {
    rppd_hand::disagreements [rppd_hand::rows [rppd_hand::bench $root]]
} {}
