package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root tiles tiles.tcl]

set crowding_python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set crowding_stack [models::stack::load [models::stack::kit_path]]

proc crowding_run {args} {
    global crowding_python root
    return [exec env OPENBLAS_NUM_THREADS=1 $crowding_python [file join $root models crowding.py] {*}$args]
}

proc crowding_figure {output name} {
    if {![regexp "(?:^| )$name (\\S+)" $output -> value]} {
        error "crowding.py printed no $name: $output"
    }
    return $value
}

# the reference coil's two turns at 1 Hz, where the current is uniform: 0.011 ohm/sq over 12 um is
# 0.9167 mohm/um a turn, 1.8333 mohm/um for the pair in series, and over the 752.3 um pair 1.379 ohm,
# the turns' DC resistance
test crowding-1 {the filament solution gives the reference turns' DC resistance exactly} {
    set output [crowding_run solve turns 12 3 3 0.011 1]
    set shape [models::spiral::geometry inductor3 12 3 200]
    set pair [expr {[dict get $shape length] / 2}]
    list [crowding_figure $output factor] \
        [expr {abs([crowding_figure $output dc] * $pair / (0.011 * [dict get $shape length] / 12) - 1) < 1e-9}] \
        [expr {abs([crowding_figure $output resistance] / [crowding_figure $output dc] - 1) < 1e-6}]
} {1.000000 1 1}

# the middle column of a strip 200 um wide and 3 um thick, far from its edges, carries current on
# both faces as a slab does: x = 3 / (2 x 1.293) = 1.160 at 5 GHz and 1.151 by the slab formula
test crowding-2 {the middle of a wide thin strip follows the slab formula within 1 %} {
    set column [crowding_figure [crowding_run column 200 3 0.011 5e9] factor]
    list [expr {abs($column / [models::stack::skin 0.011 3.0 5e9] - 1) < 0.01}] [expr {$column > 1.1}]
} {1 1}

test crowding-3 {a garbled, negative or missing size, an unknown case or a single filament fails} {
    list [catch {crowding_run solve turns x 3 3 0.011 5e9}] [catch {crowding_run solve turns -12 3 3 0.011 5e9}] \
        [catch {crowding_run solve turns 12 3 3 0.011}] [catch {crowding_run solve coil 12 3 3 0.011 5e9}] \
        [catch {crowding_run solve single 12 0 3 0.011 5e9 1 4}] [catch {crowding_run column 200 3 0 5e9}]
} {1 1 1 1 1 1}

# w 10, s 2.1 and 5 GHz are nodes of the tables, so the table holds the solution itself there
test crowding-4 {the committed table holds the solver's figure at one of its nodes} {
    set output [crowding_run solve turns 10 2.1 3 0.011 5e9]
    lassign [models::spiral::crowding tm2_turns 10 2.1 5e9] factor change
    list [expr {abs($factor / [crowding_figure $output factor] - 1) < 1e-6}] \
        [expr {abs($change / [crowding_figure $output inductance] - 1) < 1e-5}]
} {1 1}

test crowding-5 {a width, gap or frequency outside the tables is refused} {
    list [refused {models::spiral::crowding tm2_turns 20.5 3 5e9} {*holds 2* to 20*}] \
        [refused {models::spiral::crowding tm2_turns 10 1.5 5e9} {*not 1.5}] \
        [refused {models::spiral::crowding tm1_leads 10 61 5e9} {*not 61}] \
        [refused {models::spiral::crowding tm2_single 10 0 31e9} {*not 31e9}]
} {refused refused refused refused}

test crowding-6 {the resistance rises and the inductance falls with frequency, and a lone strip crowds less than a turn beside another} {
    lassign [models::spiral::crowding tm2_turns 12 3 2e9] low_factor low_change
    lassign [models::spiral::crowding tm2_turns 12 3 5e9] high_factor high_change
    set single [lindex [models::spiral::crowding tm2_single 12 0 5e9] 0]
    list [expr {1 < $low_factor && $low_factor < $high_factor}] [expr {$high_change < $low_change && $low_change < 0}] \
        [expr {1 < $single && $single < $high_factor}]
} {1 1 1}

# the elements hold the crowding as R_dc in series with R_x parallel to L_x (omega L_x = R_x =
# 2 (R - R_dc) at 5 GHz), and the resistors carry the metal's tc1 while L_x does not. At 85 C the
# resistivity is k = 1 + 3.53e-3 x 58 = 1.2047 times, so the branch reads R_dc k + R_x k / (k^2 + 1)
# and its reactance rises by R_x (k^2 / (k^2 + 1) - 1 / 2). The filament solution at that
# resistivity, for a pair of turns (w 10 um, s 2.1 um), is the second calculation: the branch's R
# within 2 % of it (scaling the whole 5 GHz figure by k, as before the split, lands 5.8 % high), and
# its rise of inductance of the same sign and within 50 %
test crowding-7 {at 85 C the elements' R and L follow the filament solution at that resistivity} {
    set k [expr {1 + 3.53e-3 * 58}]
    set cold [crowding_run solve turns 10 2.1 3 0.011 5e9]
    set hot [crowding_run solve turns 10 2.1 3 [expr {0.011 * $k}] 5e9]
    set dc [crowding_figure $cold dc]
    set extra [expr {[crowding_figure $cold resistance] - $dc}]
    set omega [expr {2 * acos(-1) * 5e9}]
    set branch [expr {$dc * $k + 2 * $extra * $k / ($k * $k + 1)}]
    set rise [expr {2 * $extra / $omega * ($k * $k / ($k * $k + 1) - 0.5)}]
    set solved [expr {[crowding_figure $hot inductance] - [crowding_figure $cold inductance]}]
    list [expr {abs($branch / [crowding_figure $hot resistance] - 1) < 0.02}] \
        [expr {abs([crowding_figure $cold resistance] * $k / [crowding_figure $hot resistance] - 1) > 0.05}] \
        [expr {$rise > 0 && $solved > 0 && abs(log($rise / $solved)) < log(1.5)}]
} {1 1 1}
