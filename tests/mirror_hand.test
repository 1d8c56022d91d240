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
