package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root benches mirror_hand.tcl]

test hand-1 {figures are read from ngspice print lines and signoff sim lines} {
    set text "beta = 8.002000e+02\nmirror tt: iout_s=0.00020126, ratio_error_s=0.62963"
    set result [mirror_hand::figures $text {beta ratio_error_s}]
    list [dict get $result beta] [dict get $result ratio_error_s]
} {8.002000e+02 0.62963}

test hand-2 {a missing figure fails} {
    refused {mirror_hand::figures "vbe = 0.79" {vbe beta}} "no figure beta*"
} refused

test hand-3 {a garbled value fails} {
    refused {mirror_hand::figures "beta = 8.0.2" beta} "*'8.0.2', which is not a number"
} refused

test hand-4 {base and Early terms of a 1:1 mirror} {
    format %.4f [mirror_hand::hand_error 800 23.77 0.79 1.0 2 2]
} 0.6319

test hand-5 {a 1:4 mirror carries five base currents per reference unit} {
    format %.4f [mirror_hand::hand_error 500 1e9 0.79 0.79 2 8]
} -0.9901

test hand-6 {a beta or Early voltage that is not positive fails} {
    list [refused {mirror_hand::hand_error 0 23 0.79 1.0 2 2} "beta '0'*"] \
        [refused {mirror_hand::hand_error 800 -5 0.79 1.0 2 2} "Early voltage '-5'*"] \
        [refused {mirror_hand::hand_error 800 x 0.79 1.0 2 2} "Early voltage 'x'*"]
} {refused refused refused}

test hand-7 {difference at the tolerance passes in both orders} {
    list [mirror_hand::compare 0.60 0.70 0.1] [mirror_hand::compare 0.70 0.60 0.1]
} {1 1}

test hand-8 {difference just past the tolerance fails in both orders} {
    list [mirror_hand::compare 0.60 0.701 0.1] [mirror_hand::compare 0.701 0.60 0.1]
} {0 0}

test hand-9 {a factor of 2 and a swapped sign fail at the mirror_s figure} {
    list [mirror_hand::compare 0.631 [expr {2 * 0.631}] 0.1] [mirror_hand::compare 0.631 [expr {0.631 / 2}] 0.1] \
        [mirror_hand::compare 0.631 -0.631 0.1]
} {0 0 0}

test hand-10 {a garbled figure fails the comparison} {
    refused {mirror_hand::compare 0.6 nan? 0.1} "bench figure 'nan?' is not a number"
} refused

test hand-11 {the base, Early and self-heating terms of mirror_s add up to the hand figure} {
    set split [mirror_hand::terms 800.2 23.77 264.5 0.7902 1.0 2 2]
    list [format %.4f [dict get $split base]] [format %.4f [dict get $split early]] \
        [format %.4f [dict get $split heating]] [format %.4f [dict get $split hand]] \
        [expr {abs([dict get $split base] + [dict get $split early] + [dict get $split heating] \
            - [dict get $split hand]) < 1e-9}]
} {-0.2493 0.0791 0.8013 0.6311 1}

test hand-12 {mirror_l has its own base term and the same output terms} {
    set split [mirror_hand::terms 800.2 23.77 264.5 0.7902 1.0 2 8]
    list [format %.4f [dict get $split base]] [format %.4f [dict get $split early]] \
        [format %.4f [dict get $split heating]] [format %.4f [dict get $split hand]]
} {-0.6210 0.0788 0.7983 0.2562}

test hand-13 {equal apparent and true Early voltages leave no self-heating term} {
    dict get [mirror_hand::terms 800 100 100 0.8 1.0 2 2] heating
} 0.0

test hand-14 {self-heating that lowers the current gives a negative term} {
    expr {[dict get [mirror_hand::terms 800 264.5 23.77 0.79 1.0 2 2] heating] < 0}
} 1

test hand-15 {an Early voltage without self-heating just above zero is accepted, zero and below fail} {
    list [expr {[dict get [mirror_hand::terms 800 23.77 1e-9 0.79 1.0 2 2] early] > 0}] \
        [refused {mirror_hand::terms 800 23.77 0 0.79 1.0 2 2} "Early voltage without self-heating '0'*"] \
        [refused {mirror_hand::terms 800 23.77 -264.5 0.79 1.0 2 2} "Early voltage without self-heating '-264.5'*"]
} {1 refused refused}

test hand-16 {garbled inputs to the terms fail} {
    list [refused {mirror_hand::terms 800 23.77 {} 0.79 1.0 2 2} "Early voltage without self-heating ''*"] \
        [refused {mirror_hand::terms 800 x 264.5 0.79 1.0 2 2} "Early voltage 'x'*"] \
        [refused {mirror_hand::terms 800 23.77 264.5 0.7.9 1.0 2 2} "Vbe '0.7.9'*"] \
        [refused {mirror_hand::terms 800 23.77 264.5 0.79 {} 2 2} "output voltage ''*"] \
        [refused {mirror_hand::terms -800 23.77 264.5 0.79 1.0 2 2} "beta '-800'*"]
} {refused refused refused refused refused}

test hand-17 {both cells within the tolerance agree} {
    mirror_hand::disagreements {mirror_s {hand 0.631 bench 0.630} mirror_l {hand 0.256 bench 0.250}} 0.1
} {}

test hand-18 {the cell that disagrees is named, whichever of the two it is} {
    list [mirror_hand::disagreements {mirror_s {hand 0.631 bench 0.732} mirror_l {hand 0.256 bench 0.250}} 0.1] \
        [mirror_hand::disagreements {mirror_s {hand 0.631 bench 0.630} mirror_l {hand 0.256 bench 0.357}} 0.1] \
        [mirror_hand::disagreements {mirror_l {hand 0.256 bench 0.155} mirror_s {hand 0.631 bench 0.630}} 0.1]
} {mirror_s mirror_l mirror_l}

test hand-19 {a difference at the tolerance agrees, just past it disagrees} {
    list [mirror_hand::disagreements {mirror_s {hand 0.60 bench 0.70} mirror_l {hand 0.70 bench 0.60}} 0.1] \
        [mirror_hand::disagreements {mirror_s {hand 0.60 bench 0.701} mirror_l {hand 0.701 bench 0.60}} 0.1]
} {{} {mirror_s mirror_l}}

test hand-20 {a flipped sign and a doubled reference current in mirror_l disagree} {
    list [mirror_hand::disagreements {mirror_s {hand 0.631 bench 0.630} mirror_l {hand 0.256 bench -0.250}} 0.1] \
        [mirror_hand::disagreements {mirror_s {hand 0.631 bench 0.630} mirror_l {hand 0.256 bench 0.644}} 0.1]
} {mirror_l mirror_l}

test hand-21 {no cell, a missing figure or a garbled figure fails} {
    list [refused {mirror_hand::disagreements {} 0.1} "no cell to compare"] \
        [refused {mirror_hand::disagreements {mirror_l {hand 0.256}} 0.1} "mirror_l has no bench figure"] \
        [refused {mirror_hand::disagreements {mirror_s {bench 0.630}} 0.1} "mirror_s has no hand figure"] \
        [refused {mirror_hand::disagreements {mirror_l {hand 0.256 bench x}} 0.1} "mirror_l: bench figure 'x' is not a number"] \
        [refused {mirror_hand::disagreements {mirror_l {hand NaN bench 0.25}} 0.1} "mirror_l: hand figure 'NaN' is not a number"] \
        [refused {mirror_hand::compare 0.6 inf 0.1} "bench figure 'inf' is not a number"]
} {refused refused refused refused refused refused}

test hand-22 {the self-heating switch reaches both units of the deck} {
    list [regexp -all {npn13G2 Nx=1 selft=0\n} [mirror_hand::unit_deck models 0]] \
        [regexp -all {npn13G2 Nx=1 selft=1\n} [mirror_hand::unit_deck models 1]]
} {2 2}

test hand-23 {a self-heating switch other than 0 or 1 fails} {
    list [refused {mirror_hand::unit_deck models 2} "*'2' is neither 0 nor 1"] \
        [refused {mirror_hand::unit_deck models {}} "*'' is neither 0 nor 1"] \
        [refused {mirror_hand::unit_deck models on} "*'on' is neither 0 nor 1"]
} {refused refused refused}

set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set folder [file join $root build test hand]

test hand-24 {self-heating warms the unit with Vce and shortens the apparent Early voltage} {
    set heated [mirror_hand::unit $models 1 $folder]
    set cold [mirror_hand::unit $models 0 $folder]
    list [expr {[dict get $heated rise_low] > 0}] \
        [expr {[dict get $heated rise_high] > [dict get $heated rise_low]}] \
        [dict get $cold rise_high] \
        [expr {[dict get $heated early] < 30 && [dict get $cold early] > 200}]
} {1 1 0.000000e+00 1}

test hand-25 {a wrong kit, a missing tool or a failing command fails} {
    list [refused {mirror_hand::unit [file join $root build nokit] 1 $folder} "ngspice failed: *nokit*"] \
        [refused {mirror_hand::run {nosuchtool -b deck.sp}} "nosuchtool failed: *"] \
        [refused {mirror_hand::run [list [info nameofexecutable] << {exit 3}]} "*failed: *"]
} {refused refused refused}

test hand-26 {a wider unit is simulated at 0.1 mA per emitter} {
    set deck [mirror_hand::unit_deck models 1 5]
    list [regexp -all {npn13G2 Nx=5 selft=1\n} $deck] [regexp -all {iref 0 c1 0.0005\n} $deck]
} {2 1}

test hand-27 {an emitter count outside 1 to 10 or garbled fails} {
    list [refused {mirror_hand::unit_deck models 1 0} "npn13G2 Nx '0' is not an integer from 1 to 10"] \
        [regexp -all {Nx=10 } [mirror_hand::unit_deck models 1 10]] \
        [refused {mirror_hand::unit_deck models 1 11} "npn13G2 Nx '11' is not*"] \
        [refused {mirror_hand::unit_deck models 1 five} "npn13G2 Nx 'five' is not*"]
} {refused 2 refused refused}
