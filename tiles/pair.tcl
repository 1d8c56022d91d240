# the row, straps and buses are the mirror's; only the gap below the row is wider, because it
# holds the Via1 box of each side B base strap
namespace eval tiles::pair {
    variable bus_gap 1.3
}

proc tiles::pair::parse_order {order} {
    set units [tiles::mirror::row_units pair $order]
    set count_a [llength [lsearch -all $units A]]
    set count_b [llength [lsearch -all $units B]]
    if {$count_a == 0 || $count_a != $count_b} {
        error "pair order '$order' needs as many A units as B units, and at least one of each"
    }
    return $units
}

proc tiles::pair::plan {arguments} {
    set pitch_base $tiles::mirror::pitch_base
    set options [tiles::options pair $arguments {order DABBAD nx 1}]
    set units [parse_order [dict get $options order]]
    set nx [tiles::integer "npn13G2 Nx" [dict get $options nx] 1 10]
    set pitch [expr {$pitch_base + $tiles::npn_emitter_step * ($nx - 1)}]

    set side_a [tiles::mirror::centroid $units A $pitch]
    set side_b [tiles::mirror::centroid $units B $pitch]
    if {abs($side_a - $side_b) > $tiles::grid / 2} {
        error [format "pair order '%s' puts side A's centroid at %.3f um and side B's at %.3f um" \
            [dict get $options order] $side_a $side_b]
    }

    set devices {}
    foreach unit $units index [tiles::mirror::indices $units] {
        lappend devices [tiles::pcell::device npn13G2 [list Nx $nx le 0.9u we 0.07u] [expr {$index * $pitch}] 0]
    }
    return [dict create units $units nx $nx pitch $pitch devices $devices \
        per_side [expr {$nx * [llength [lsearch -all $units A]]}] centroid $side_a]
}

# side A is wired on Metal1 buses next to the row, side B on Metal2 buses outside them
proc tiles::pair::wiring {plan pins} {
    variable bus_gap
    foreach name {strap bus ring_gap emitter_margin via_lift via_height} {
        set $name [set tiles::mirror::$name]
    }
    set units [dict get $plan units]
    set shapes {}
    set elements {}
    set boxes {}
    foreach index [tiles::mirror::indices $units] {
        lappend boxes [dict get $pins $index bbox]
    }
    lassign [tiles::union $boxes] row_left row_bottom row_right row_top

    set levels [dict create]
    dict set levels C1 [list [expr {$row_top + $bus_gap}] [expr {$row_top + $bus_gap + $bus}]]
    dict set levels C2 [list [expr {$row_top + 2 * $bus_gap + $bus}] [expr {$row_top + 2 * ($bus_gap + $bus)}]]
    dict set levels B1 [list [expr {$row_bottom - $bus_gap - $bus}] [expr {$row_bottom - $bus_gap}]]
    dict set levels B2 [list [expr {$row_bottom - 2 * ($bus_gap + $bus)}] [expr {$row_bottom - 2 * $bus_gap - $bus}]]

    # emitters: a Metal2 strap over every E pin and a Metal3 plate stitched to it by Via2
    set emitter_top [lindex [dict get $pins 0 pins E box] 3]
    set emitter_bottom [expr {$row_bottom + $emitter_margin}]
    set plate_top [expr {$row_top - $emitter_margin}]
    lappend shapes [tiles::rect metal2 $row_left $emitter_bottom $row_right $emitter_top] \
        [tiles::rect metal3 $row_left $emitter_bottom $row_right $plate_top] \
        [tiles::rect via2 [expr {$row_left + 0.05}] [expr {$emitter_bottom + 0.05}] \
            [expr {$row_right - 0.05}] [expr {$emitter_top - 0.05}]]

    set taps [dict create C1 {} C2 {} B1 {} B2 {}]
    set emitter_x {}
    foreach unit $units index [tiles::mirror::indices $units] {
        set collector [dict get $pins $index pins C box]
        set base [dict get $pins $index pins B box]
        set emitter [dict get $pins $index pins E box]
        lassign $collector c_left c_bottom c_right c_top
        lassign $base b_left b_bottom b_right b_top
        lappend shapes [tiles::rect metal1 {*}$collector] [tiles::rect metal1 {*}$base] \
            [tiles::rect metal2 {*}$emitter]
        lappend emitter_x $index [lindex [tiles::centre $emitter] 0]
        set middle [lindex [tiles::centre $collector] 0]
        set strap_left [expr {$middle - $strap / 2.0}]
        set strap_right [expr {$middle + $strap / 2.0}]

        switch $unit {
            D {
                # dummy: collector and base shorted to the emitter on Metal1
                lappend shapes [tiles::rect metal1 [expr {min($c_left, $b_left)}] $b_bottom \
                    [expr {max($c_right, $b_right)}] $c_top]
                continue
            }
            A {
                lassign [dict get $levels C1] bottom top
                lappend shapes [tiles::rect metal1 $strap_left $c_top $strap_right $bottom]
                lassign [dict get $levels B1] bottom top
                lappend shapes [tiles::rect metal1 $strap_left $top $strap_right $b_bottom]
                dict lappend taps C1 $middle
                dict lappend taps B1 $middle
            }
            B {
                # Metal1 up to a Via1 box above the collector, Metal2 across the side A bus
                set via_bottom [expr {$c_top + $via_lift}]
                set via_top [expr {$via_bottom + $via_height}]
                lassign [dict get $levels C2] bottom top
                lappend shapes [tiles::rect metal1 $strap_left $c_top $strap_right [expr {$via_top + 0.05}]] \
                    [tiles::rect via1 [expr {$strap_left + 0.05}] $via_bottom [expr {$strap_right - 0.05}] $via_top] \
                    [tiles::rect metal2 $strap_left [expr {$via_bottom - 0.05}] $strap_right $top]

                # the base strap leaves the row on Metal1, clear of the emitter strap, before its via
                set via_top [expr {$row_bottom - $via_lift / 2.0}]
                set via_bottom [expr {$via_top - $via_height}]
                lassign [dict get $levels B2] bottom top
                lappend shapes [tiles::rect metal1 $strap_left [expr {$via_bottom - 0.05}] $strap_right $b_bottom] \
                    [tiles::rect via1 [expr {$strap_left + 0.05}] $via_bottom [expr {$strap_right - 0.05}] $via_top] \
                    [tiles::rect metal2 $strap_left $bottom $strap_right [expr {$via_top + 0.05}]]
                dict lappend taps C2 $middle
                dict lappend taps B2 $middle
            }
        }
    }

    set half [expr {$strap / 2.0}]
    set labels {}
    set centroid [expr {[dict get $plan centroid] + [lindex [tiles::centre [dict get $pins 0 pins E box]] 0]}]
    foreach {net layer} {C1 metal1 C2 metal2 B1 metal1 B2 metal2} {
        lassign [dict get $levels $net] bottom top
        set left [expr {[tcl::mathfunc::min {*}[dict get $taps $net]] - $half}]
        set right [expr {[tcl::mathfunc::max {*}[dict get $taps $net]] + $half}]
        lappend shapes [tiles::rect $layer $left $bottom $right $top]
        lappend labels $net $layer [list $centroid [expr {($bottom + $top) / 2.0}]]
    }
    lappend labels E metal2 [list $centroid [expr {($emitter_bottom + $emitter_top) / 2.0}]]

    # emitter strap and plate between the units and the tail, which is taken at the centroid
    lappend elements {*}[tiles::mirror::bus_wires e e $emitter_x $centroid metal2 [expr {$emitter_top - $emitter_bottom}]] \
        {*}[tiles::mirror::bus_wires e e $emitter_x $centroid metal3 [expr {$plate_top - $emitter_bottom}]]

    set content [list $row_left [lindex [dict get $levels B2] 0] $row_right [lindex [dict get $levels C2] 1]]
    return [dict create shapes $shapes inner [tiles::grow $content $ring_gap] labels $labels elements $elements]
}

proc tiles::pair::draw {cell plan folder {ring_width 1.0}} {
    set devices [tiles::pcell::build $cell [dict get $plan devices] $folder]
    tiles::mirror::check_row $cell $plan $devices
    set wiring [wiring $plan [dict get $devices pins]]
    tiles::mirror::draw_row $cell $plan $devices $wiring $folder $ring_width
}

# input offset in volts that the emitter strap adds, with every active unit at the given emitter
# current and the tail taken at the centroid; positive when side A needs the higher base voltage
proc tiles::pair::wiring_offset {units elements sheet current} {
    tiles::number "unit current" $current 1e-9 1
    set currents [dict create]
    foreach unit $units index [tiles::mirror::indices $units] {
        if {$unit ne "D"} {
            dict set currents e:$index $current
        }
    }
    set voltage [tiles::network::solve [tiles::network::resistors $elements $sheet] $currents e:e]
    set sums {A 0.0 B 0.0}
    foreach unit $units index [tiles::mirror::indices $units] {
        if {$unit ne "D"} {
            dict set sums $unit [expr {[dict get $sums $unit] + [dict get $voltage e:$index]}]
        }
    }
    set count [llength [lsearch -all $units A]]
    return [expr {([dict get $sums A] - [dict get $sums B]) / $count}]
}
