source [file join [file dirname [file normalize [info script]]] mirror_hand.tcl]

namespace eval rppd_hand {
    variable sheet 260.0
    # ohm um at each end of a segment, divided by the drawn w
    variable end 35.0
    # the rppd subcircuit widens w by 6 nm, and its r3_cmc model card widens it by another 6 nm (xw)
    variable widening 0.012
    # relative for resistances, percentage points for errors
    variable tolerance 0.001
    variable error_tolerance 0.1
    variable cells {
        rppd_s {segments 2 w 2 l 4 resistance r_s error r_error_s}
        rppd_l {segments 8 w 2 l 4 resistance r_l error r_error_l}
    }
}

proc rppd_hand::geometry {segments w l} {
    if {![string is integer -strict $segments] || $segments < 1} {
        error "segment count '$segments' is not a positive integer"
    }
    foreach {name value} [list w $w l $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "segment $name '$value' is not a positive number"
        }
    }
}

# series chain at tt and 27 C, w and l in um
proc rppd_hand::resistance {segments w l} {
    variable sheet
    variable end
    variable widening
    geometry $segments $w $l
    return [expr {$segments * ($sheet * $l / ($w + $widening) + 2 * $end / $w)}]
}

# the bench's nominal: drawn squares and the same end terms
proc rppd_hand::nominal {segments w l} {
    variable sheet
    variable end
    geometry $segments $w $l
    return [expr {$segments * ($sheet * $l / $w + 2 * $end / $w)}]
}

proc rppd_hand::number {what value} {
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    return $value
}

# cells whose bench resistance or error disagrees with the hand figures
proc rppd_hand::disagreements {rows} {
    variable tolerance
    variable error_tolerance
    if {[dict size $rows] == 0} {
        error "no cell to compare"
    }
    set result {}
    dict for {cell row} $rows {
        foreach name {hand bench hand_error bench_error} {
            if {![dict exists $row $name]} {
                error "$cell has no $name figure"
            }
            number "$cell $name figure" [dict get $row $name]
        }
        set hand [dict get $row hand]
        if {$hand <= 0} {
            error "$cell hand resistance '$hand' is not positive"
        }
        # a difference exactly at a tolerance agrees, whatever the rounding of the division
        if {abs(double([dict get $row bench]) / $hand - 1.0) > $tolerance + 1e-12
                || abs([dict get $row bench_error] - [dict get $row hand_error]) > $error_tolerance + 1e-12} {
            lappend result $cell
        }
    }
    return $result
}

proc rppd_hand::rows {bench} {
    variable cells
    set rows [dict create]
    dict for {cell geometry} $cells {
        set segments [dict get $geometry segments]
        set w [dict get $geometry w]
        set l [dict get $geometry l]
        set hand [resistance $segments $w $l]
        dict set rows $cell [dict create hand $hand bench [dict get $bench [dict get $geometry resistance]] \
            hand_error [expr {100.0 * ($hand / [nominal $segments $w $l] - 1.0)}] \
            bench_error [dict get $bench [dict get $geometry error]]]
    }
    return $rows
}

proc rppd_hand::bench {root} {
    variable cells
    set names {}
    dict for {cell geometry} $cells {
        lappend names [dict get $geometry resistance] [dict get $geometry error]
    }
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $root

    # the schematic, because the extracted wires add about 0.2 % that the hand formula leaves out
    try {
        set output [mirror_hand::run {signoff sim signoff/tiles.toml rppd --corner tt --schematic}]
    } finally {
        cd $here
    }
    return [mirror_hand::figures $output $names]
}

proc rppd_hand::main {root} {
    variable tolerance
    variable error_tolerance
    set rows [rows [bench $root]]
    dict for {cell row} $rows {
        puts [format "%s at tt: hand %.2f ohm (%+.4f %%), bench %.2f ohm (%+.4f %%)" $cell \
            [dict get $row hand] [dict get $row hand_error] [dict get $row bench] [dict get $row bench_error]]
    }
    set failed [disagreements $rows]
    foreach cell $failed {
        puts [format "%s disagrees with the hand calculation by more than %.2f %% or %.2f points" \
            $cell [expr {100 * $tolerance}] $error_tolerance]
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rppd_hand::main [file dirname [file dirname [file normalize [info script]]]]} failed]} {
        puts stderr "rppd hand check failed: $failed"
        exit 1
    }
    exit [expr {[llength $failed] > 0}]
}
