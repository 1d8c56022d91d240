package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root benches pair_hand.tcl]

# the pair places the same PCell row as mirror_s, so the mirror's pin fixture serves
set pair_pins [tiles::pcell::read_pins [file join $root tests fixtures mirror_s_devices.pins] 6]
set pair_plan [tiles::pair::plan {-order DABBAD}]
set pair_wiring [tiles::pair::wiring $pair_plan $pair_pins]
set pair_sheet {metal1 0.110 metal2 0.088 metal3 0.088 via1 9 via2 9}

proc pair_boxes {shapes layer} {
    set result {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq $layer} {
            lappend result [lindex $shape 1]
        }
    }
    return $result
}

proc sample_log {folder name lines} {
    file mkdir [file join $folder $name]
    set channel [open [file join $folder $name run.log] w]
    puts $channel [join $lines \n]
    close $channel
}

set pair_folder [file join [tcltest::temporaryDirectory] pair_samples]

# plan

test pair-1 {Nx from 1 to 10 is accepted, 0 and 11 are refused} {
    list [dict get [tiles::pair::plan {-nx 1}] per_side] [dict get [tiles::pair::plan {-nx 10}] per_side] \
        [refused {tiles::pair::plan {-nx 0}} "npn13G2 Nx 0 is outside*"] \
        [refused {tiles::pair::plan {-nx 11}} "npn13G2 Nx 11 is outside*"] \
        [refused {tiles::pair::plan {-nx 2.5}} "npn13G2 Nx '2.5' is not an integer"]
} {2 20 refused refused refused}

test pair-2 {orders without end dummies, with other letters or unequal sides are refused} {
    list [refused {tiles::pair::plan {-order ABBA}} "*must start and end with a dummy"] \
        [refused {tiles::pair::plan {-order DABCAD}} "*other than D, A and B"] \
        [refused {tiles::pair::plan {-order DABBD}} "*as many A units as B units*"] \
        [refused {tiles::pair::plan {-order DDD}} "*holds a dummy inside the row*"] \
        [refused {tiles::pair::plan {-order dabbad}} "*other than D, A and B"]
} {refused refused refused refused refused}

test pair-2b {an order with an inner dummy is refused, since the schematic generator cannot place one} {
    list [refused {tiles::pair::plan {-order DABDBAD}} "pair order 'DABDBAD' holds a dummy inside the row, which the schematic cannot place"] \
        [refused {tiles::mirror::plan {-order DABDBAD}} "*holds a dummy inside the row*"] \
        [dict get [tiles::pair::plan {-order DABBAD}] units]
} {refused refused {D A B B A D}}

test pair-3 {an order whose sides do not share a centroid is refused in both orders} {
    list [refused {tiles::pair::plan {-order DAABBD}} "*side A's centroid at 9.450 um and side B's at 22.050 um"] \
        [refused {tiles::pair::plan {-order DBBAAD}} "*side A's centroid at 22.050 um and side B's at 9.450 um"]
} {refused refused}

test pair-4 {interleaved orders and the emitter pitch} {
    set plan [tiles::pair::plan {-order DABBAABBAD -nx 4}]
    list [dict get $plan per_side] [format %.3f [dict get $plan pitch]] [format %.3f [dict get $plan centroid]] \
        [llength [dict get $plan devices]]
} {16 11.850 53.325 10}

# wiring

test pair-5 {side A buses lie between the row and side B buses, on their own layers} {
    set metal1 [pair_boxes [dict get $pair_wiring shapes] metal1]
    set metal2 [pair_boxes [dict get $pair_wiring shapes] metal2]
    set labels [dict get $pair_wiring labels]
    set result {}
    foreach {name layer point} $labels {
        lappend result $name $layer [format %.3f [lindex $point 1]]
    }
    set result
} {C1 metal1 5.480 C2 metal2 7.580 B1 metal1 -5.030 B2 metal2 -7.130 E metal2 -1.030}

test pair-6 {every label sits at the common centroid of the two sides} {
    set xs {}
    foreach {name layer point} [dict get $pair_wiring labels] {
        lappend xs [format %.3f [lindex $point 0]]
    }
    lsort -unique $xs
} {15.750}

test pair-7 {a side B strap crosses the side A bus on Metal2 only} {
    # B units sit at 12.6 um and 18.9 um; no Metal1 strap there may come within 0.18 um of the
    # C1 bus (5.08 um to 5.88 um) or the B1 bus (-5.43 um to -4.63 um)
    set crossing 0
    foreach box [pair_boxes [dict get $pair_wiring shapes] metal1] {
        lassign $box left bottom right top
        if {$right - $left > 1.0} {
            continue
        }
        foreach x {12.6 18.9} {
            foreach {low high} {5.08 5.88 -5.43 -4.63} {
                if {$x >= $left && $x <= $right && $top > $low - 0.18 && $bottom < $high + 0.18} {
                    incr crossing
                }
            }
        }
    }
    set vias [llength [pair_boxes [dict get $pair_wiring shapes] via1]]
    list $crossing $vias
} {0 4}

test pair-8 {emitter strap offset against a hand calculation with the stitch made perfect, and against a factor of 2 and a flipped sign} {
    # Via2 of next to no resistance: strap and plate in parallel, 0.088 ohm/sq over 3.6 um and
    # 6.11 um, tail between the two B units; each A unit's current crosses 6.3 um more than a B unit's
    set stitched [dict replace $pair_sheet via2 1e-6]
    set per_um [expr {0.088 / (3.6 + 6.11)}]
    set hand [expr {6.3 * $per_um * 1e-4}]
    set offset [tiles::pair::wiring_offset [dict get $pair_plan units] [dict get $pair_wiring elements] \
        $stitched 1e-4]
    list [format %.3e $hand] [expr {abs($offset - $hand) < 0.02 * $hand}] \
        [expr {abs(2 * $offset - $hand) < 0.02 * $hand}] [expr {abs(-$offset - $hand) < 0.02 * $hand}]
} {5.710e-06 1 0 0}

test pair-8b {with the stitch cut the strap alone gives the offset, and the kit's Via2 lies between the two} {
    set per_um [expr {0.088 / 3.6}]
    set hand [expr {6.3 * $per_um * 1e-4}]
    set alone [tiles::pair::wiring_offset [dict get $pair_plan units] [dict get $pair_wiring elements] \
        [dict replace $pair_sheet via2 1e9] 1e-4]
    set kit [tiles::pair::wiring_offset [dict get $pair_plan units] [dict get $pair_wiring elements] $pair_sheet 1e-4]
    list [format %.3e $hand] [expr {abs($alone - $hand) < 0.02 * $hand}] [expr {$kit > 5.71e-6 * 1.02 && $kit < $hand * 0.98}]
} {1.540e-05 1 1}

test pair-9 {emitter strap offset refuses a current out of range} {
    list [refused {tiles::pair::wiring_offset {D A B D} {} $pair_sheet 0} "unit current 0 is outside*"] \
        [refused {tiles::pair::wiring_offset {D A B D} {} $pair_sheet x} "unit current 'x' is not a number"]
} {refused refused}

# hand check of the offset bench

test pair-10 {hand offset of a known split, and its sign} {
    # (1.018 x 25.865 mV + 0.1 mA x 28.52 ohm) x ln 1.1
    list [format %.4f [pair_hand::hand_offset 1.1e-4 1e-4 1]] [format %.4f [pair_hand::hand_offset 1e-4 1.1e-4 1]] \
        [format %.4f [pair_hand::hand_offset 4.4e-4 4e-4 4]]
} {-2.7814 2.7814 -2.7814}

test pair-11 {a difference at the tolerance passes and one just past it fails, in both orders} {
    # 5 % of 2 mV plus 0.02 mV
    list [pair_hand::agrees 2.0 2.1199] [pair_hand::agrees 2.0 2.1201] \
        [pair_hand::agrees -2.0 -2.1199] [pair_hand::agrees -2.0 -2.1201] \
        [pair_hand::agrees 2.1199 2.0] [pair_hand::agrees 2.1201 2.0]
} {1 0 1 0 1 1}

test pair-12 {a factor of 2 and a flipped sign fail} {
    list [pair_hand::agrees 2.0 4.0] [pair_hand::agrees 2.0 1.0] [pair_hand::agrees 2.0 -2.0]
} {0 0 0}

test pair-13 {currents that are missing, zero or garbled fail} {
    list [refused {pair_hand::hand_offset 0 1e-4 1} "side A current '0'*"] \
        [refused {pair_hand::hand_offset 1e-4 -1e-4 1} "side B current '-1e-4'*"] \
        [refused {pair_hand::hand_offset 1e-4 abc 1} "side B current 'abc'*"] \
        [refused {pair_hand::hand_offset 1e-4 1e-4 0} "npn13G2 Nx 0 is outside*"]
} {refused refused refused refused}

test pair-14 {the worst row is found in either order} {
    set first {s1 pair_s 1.0 1.01}
    set second {s2 pair_l 2.0 2.3}
    list [lindex [pair_hand::worst [list $first $second]] 0] [lindex [pair_hand::worst [list $second $first]] 0]
} {s2 s2}

test pair-15 {sample logs are read, and a missing figure, a garbled value, no log or no sample fails} {
    file delete -force $pair_folder
    set good {"ic1_s = 1.1e-04" "ic2_s = 1.0e-04" "vos_s = -2.79" "ic1_l = 4.0e-04" "ic2_l = 4.4e-04" "vos_l = 2.78"}
    sample_log $pair_folder tt_sample_1 $good
    set rows [pair_hand::rows $pair_folder]
    set read [lmap row $rows {format %.3f [lindex $row 2]}]
    sample_log $pair_folder tt_sample_2 [lrange $good 0 4]
    set missing [refused {pair_hand::rows $pair_folder} "tt_sample_2 prints no vos_l"]
    sample_log $pair_folder tt_sample_2 [lreplace $good 5 5 "vos_l = 2.7.8"]
    set garbled [refused {pair_hand::rows $pair_folder} "*gives vos_l the value '2.7.8'*"]
    file delete [file join $pair_folder tt_sample_2 run.log]
    set nolog [refused {pair_hand::rows $pair_folder} "no simulator log*"]
    file delete -force $pair_folder
    file mkdir $pair_folder
    set none [refused {pair_hand::rows $pair_folder} "no tt sample in*"]
    set nothing [refused {pair_hand::worst {}} "no sample to compare"]
    file delete -force $pair_folder
    list $read $missing $garbled $nolog $none $nothing
} {{-2.781 2.781} refused refused refused refused refused}
