package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root benches cmim_hand.tcl]

test cmim-hand-1 {a 20 um unit carries 80 um of perimeter, 0.533 % of its area term} {
    set figure [cmim_hand::hand 4 20 20]
    list [format %.4e [dict get $figure nominal]] [format %.5e [dict get $figure capacitance]] \
        [format %.4f [dict get $figure error]]
} {2.4000e-12 2.41280e-12 0.5333}

test cmim-hand-2 {w and l enter the perimeter term in both orders alike} {
    list [format %.6f [dict get [cmim_hand::hand 1 10 40] error]] [format %.6f [dict get [cmim_hand::hand 1 40 10] error]]
} {0.666667 0.666667}

test cmim-hand-3 {a count, w or l that is missing, garbled or not positive fails} {
    list [refused {cmim_hand::hand 0 20 20} "unit count '0'*"] \
        [refused {cmim_hand::hand 2.5 20 20} "unit count '2.5'*"] \
        [refused {cmim_hand::hand 4 {} 20} "unit w ''*"] \
        [refused {cmim_hand::hand 4 20 -20} "unit l '-20'*"] \
        [refused {cmim_hand::hand 4 20 2o} "unit l '2o'*"] \
        [refused {cmim_hand::hand 4 nan 20} "unit w 'nan'*"]
} {refused refused refused refused refused refused}

test cmim-hand-4 {figures are read from signoff sim lines and ngspice print lines} {
    set text "cmim tt: c_s=2.4128e-12, c_l=9.6512e-12, c_error_s=0.53333, c_error_l=0.53333\nc_error_l = 5.333333e-01"
    set result [cmim_hand::figures $text {c_error_s c_error_l}]
    list [dict get $result c_error_s] [dict get $result c_error_l]
} {0.53333 5.333333e-01}

test cmim-hand-5 {a missing or garbled figure fails} {
    list [refused {cmim_hand::figures "cmim tt: c_error_s=0.53" {c_error_s c_error_l}} "no figure c_error_l*"] \
        [refused {cmim_hand::figures "c_error_s = nan" c_error_s} "*'nan', which is not a number"] \
        [refused {cmim_hand::figures "c_error_s = -inf" c_error_s} "*'-inf', which is not a number"] \
        [refused {cmim_hand::figures "c_error_s=0.5.3," c_error_s} "*'0.5.3', which is not a number"] \
        [refused {cmim_hand::figures "" c_error_s} "no figure c_error_s*"]
} {refused refused refused refused refused}

test cmim-hand-6 {a difference just inside the tolerance agrees in both orders, just past it disagrees in both orders} {
    set tolerance $cmim_hand::tolerance
    set inside [expr {0.533 + 0.999 * $tolerance}]
    set past [expr {0.533 + 1.001 * $tolerance}]
    list [cmim_hand::disagreements [list cmim_s [list hand 0.533 bench $inside] cmim_l [list hand $inside bench 0.533]] $tolerance] \
        [cmim_hand::disagreements [list cmim_s [list hand 0.533 bench $past] cmim_l [list hand $past bench 0.533]] $tolerance]
} {{} {cmim_s cmim_l}}

test cmim-hand-7 {a doubled capacitance, a current read with the wrong sign and units with both plates on MINUS disagree, in either cell} {
    set hand [dict get [cmim_hand::hand 4 20 20] error]
    set doubled [expr {100.0 * (2 * 2.4128e-12 / 2.4e-12 - 1)}]
    set reversed [expr {100.0 * (-2.4128e-12 / 2.4e-12 - 1)}]
    set shorted -100.0
    list [cmim_hand::disagreements [list cmim_s [list hand $hand bench $doubled] cmim_l [list hand $hand bench $hand]] 0.01] \
        [cmim_hand::disagreements [list cmim_s [list hand $hand bench $hand] cmim_l [list hand $hand bench $reversed]] 0.01] \
        [cmim_hand::disagreements [list cmim_s [list hand $hand bench $shorted] cmim_l [list hand $hand bench $hand]] 0.01]
} {cmim_s cmim_l cmim_s}

test cmim-hand-8 {a wrong hand value disagrees with a right bench figure} {
    set bench 0.53333
    list [cmim_hand::disagreements [list cmim_s [list hand 0.0 bench $bench]] 0.01] \
        [cmim_hand::disagreements [list cmim_s [list hand [expr {2 * 0.53333}] bench $bench]] 0.01] \
        [cmim_hand::disagreements [list cmim_s [list hand [dict get [cmim_hand::hand 4 20 10] error] bench $bench]] 0.01]
} {cmim_s cmim_s cmim_s}

test cmim-hand-9 {no cell, a missing figure or a garbled figure fails} {
    list [refused {cmim_hand::disagreements {} 0.01} "no cell to compare"] \
        [refused {cmim_hand::disagreements {cmim_s {hand 0.53}} 0.01} "cmim_s has no bench figure"] \
        [refused {cmim_hand::disagreements {cmim_l {bench 0.53}} 0.01} "cmim_l has no hand figure"] \
        [refused {cmim_hand::disagreements {cmim_s {hand 0.53 bench x}} 0.01} "cmim_s: bench figure 'x' is not a number"] \
        [refused {cmim_hand::disagreements {cmim_s {hand 0.53 bench NaN}} 0.01} "cmim_s: bench figure 'NaN' is not a number"]
} {refused refused refused refused refused}

test cmim-hand-10 {a missing tool or a failing command fails} {
    list [refused {cmim_hand::run {nosuchtool sim}} "nosuchtool failed: *"] \
        [refused {cmim_hand::run [list [info nameofexecutable] << {exit 3}]} "*failed: *"]
} {refused refused}

test cmim-hand-11 {bench output without a cell's figure fails the comparison} {
    refused {cmim_hand::compare_cells "cmim tt: c_error_s=0.53333"} "no figure c_error_l*"
} refused

# the one comparison with the simulator: the bench on both schematic netlists at tt
test cmim-hand-12 {the bench on the schematic netlists at tt agrees with the hand figure of each cell} {
    cd $root
    set output [cmim_hand::run $cmim_hand::command]
    set rows [cmim_hand::compare_cells $output]
    dict for {cell row} $rows {
        puts [format "%s at tt on the schematic: hand %+.4f %%, bench %+.4f %%" $cell [dict get $row hand] [dict get $row bench]]
    }
    cmim_hand::disagreements $rows $cmim_hand::tolerance
} {}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test cmim-hand-13 {the bench's nominals and the hand check's units follow the cell scripts} {
    source [file join $root tiles tiles.tcl]
    set bench [read_text [file join $root benches cmim.sp]]
    set result {}
    foreach {cell suffix} {cmim_s s cmim_l l} {
        if {![regexp {tiles::cmim::plan \{([^\}]*)\}} [read_text [file join $root cells $cell.tcl]] -> arguments]} {
            error "cells/$cell.tcl calls no tiles::cmim::plan"
        }
        set plan [tiles::cmim::plan $arguments]
        if {![regexp "let nominal_$suffix = (\[^\\n\]+)" $bench -> nominal]} {
            error "the bench sets no nominal_$suffix"
        }
        set row [dict get $cmim_hand::cells $cell]
        lappend result [expr {abs([expr $nominal] - 1e-12 * [dict get $plan nominal]) < 1e-18}] \
            [expr {[dict get $row units] == [dict get $plan rows] * [dict get $plan columns]}] \
            [expr {[dict get $row w] == [dict get $plan w] && [dict get $row l] == [dict get $plan l]}]
    }
    set result
} {1 1 1 1 1 1}
