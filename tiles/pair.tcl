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
    set options [tiles::options pair $arguments [list order DABBAD nx 1 rating $tiles::mirror::rating]]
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
        rating [tiles::mirror::rating [dict get $options rating]] \
        per_side [expr {$nx * [llength [lsearch -all $units A]]}] centroid $side_a]
}

# side A is wired on Metal1 buses next to the row, side B on Metal2 buses outside them
proc tiles::pair::wiring {plan pins} {
    variable bus_gap
    foreach name {strap bus ring_gap emitter_margin via_lift beta_floor} {
        set $name [set tiles::mirror::$name]
    }
    set units [dict get $plan units]
    set limits [tiles::network::kit_limits]
    set current [expr {[dict get $plan nx] * [dict get $plan rating]}]
    set base_current [expr {$current / $beta_floor}]
    set shapes {}
    set elements {}
    set taps {}
    set boxes {}
    foreach index [tiles::mirror::indices $units] {
        lappend boxes [dict get $pins $index bbox]
    }
    lassign [tiles::union $boxes] row_left row_bottom row_right row_top
    set first_collector [dict get $pins 0 pins C box]
    set width [tiles::mirror::strap_width $current $first_collector [dict get $limits metal1] [dict get $plan nx]]
    set half [expr {$width / 2.0}]
    set rows [tiles::mirror::via_rows $width [expr {int(floor($current / [dict get $limits via1])) + 1}]]
    set via_height [tiles::mirror::via_height $rows]
    set centroid [expr {[dict get $plan centroid] + [lindex [tiles::centre [dict get $pins 0 pins E box]] 0]}]

    set columns [dict create C1 {} C2 {} B1 {} B2 {}]
    set emitter_x {}
    foreach unit $units index [tiles::mirror::indices $units] {
        set middle [lindex [tiles::centre [dict get $pins $index pins C box]] 0]
        lappend emitter_x $index [lindex [tiles::centre [dict get $pins $index pins E box]] 0]
        switch $unit {
            A {dict lappend columns C1 $index $middle; dict lappend columns B1 $index $middle}
            B {dict lappend columns C2 $index $middle; dict lappend columns B2 $index $middle}
        }
    }
    set widths [dict create \
        C1 [tiles::mirror::bus_width [dict get $columns C1] $centroid $current [dict get $limits metal1]] \
        C2 [tiles::mirror::bus_width [dict get $columns C2] $centroid $current [dict get $limits metal2]] \
        B1 $bus B2 $bus]

    # side B's collector vias sit between the row and the C1 bus
    lassign $first_collector - - - collector_top
    set c1_bottom [expr {max($row_top + $bus_gap, $collector_top + $via_lift + $via_height + 0.05 + $bus_gap)}]
    set levels [dict create]
    dict set levels C1 [list $c1_bottom [expr {$c1_bottom + [dict get $widths C1]}]]
    set c2_bottom [expr {[lindex [dict get $levels C1] 1] + $bus_gap}]
    dict set levels C2 [list $c2_bottom [expr {$c2_bottom + [dict get $widths C2]}]]
    dict set levels B1 [list [expr {$row_bottom - $bus_gap - $bus}] [expr {$row_bottom - $bus_gap}]]
    dict set levels B2 [list [expr {$row_bottom - 2 * ($bus_gap + $bus)}] [expr {$row_bottom - 2 * $bus_gap - $bus}]]
    foreach net {C1 C2 B1 B2} {
        lassign [dict get $levels $net] bottom top
        dict set levels $net [list $bottom $top [expr {($bottom + $top) / 2.0}]]
    }

    # emitters: a Metal2 strap over every E pin and a Metal3 plate stitched to it by Via2
    set emitter_top [lindex [dict get $pins 0 pins E box] 3]
    set emitter_bottom [expr {$row_bottom + $emitter_margin}]
    set plate_top [expr {$row_top - $emitter_margin}]
    set via_box [list [expr {$row_left + 0.05}] [expr {$emitter_bottom + 0.05}] \
        [expr {$row_right - 0.05}] [expr {$emitter_top - 0.05}]]
    lappend shapes [tiles::rect metal2 $row_left $emitter_bottom $row_right $emitter_top] \
        [tiles::rect metal3 $row_left $emitter_bottom $row_right $plate_top] [tiles::rect via2 {*}$via_box]

    foreach unit $units index [tiles::mirror::indices $units] {
        set frame [tiles::mirror::unit_frame $pins $index $half $strap]
        dict with frame {}
        lappend shapes [tiles::rect metal1 {*}$collector] [tiles::rect metal1 {*}$base] \
            [tiles::rect metal2 {*}$emitter]

        if {$unit eq "D"} {
            # dummy: collector and base shorted to the emitter on Metal1
            lappend shapes [tiles::rect metal1 [expr {min($c_left, $b_left)}] $b_bottom \
                [expr {max($c_right, $b_right)}] $c_top]
            continue
        }
        set collector_wiring [tiles::mirror::collector_taps $index $collector $width]
        lappend taps {*}[dict get $collector_wiring taps] [list $index b b:$index 1.0] [list $index e e:$index 1.0]
        lappend elements {*}[dict get $collector_wiring elements]

        if {$unit eq "A"} {
            lassign [dict get $levels C1] bottom top middle_y
            lappend shapes [tiles::rect metal1 $strap_left $c_top $strap_right $bottom]
            lappend elements [list wire c:$index c1_bus:$index metal1 [expr {$middle_y - $c_y}] $width]
            lassign [dict get $levels B1] bottom top middle_y
            lappend shapes [tiles::rect metal1 $base_left $top $base_right $b_bottom]
            lappend elements [list wire b:$index b1_bus:$index metal1 [expr {$b_y - $middle_y}] $strap]
            continue
        }

        # side B: Metal1 up to a Via1 box above the collector, Metal2 across the side A bus
        set via_bottom [expr {$c_top + $via_lift}]
        set via_top [expr {$via_bottom + $via_height}]
        set box [list [expr {$strap_left + 0.05}] $via_bottom [expr {$strap_right - 0.05}] $via_top]
        set via_y [expr {($via_bottom + $via_top) / 2.0}]
        lassign [dict get $levels C2] bottom top middle_y
        lappend shapes [tiles::rect metal1 $strap_left $c_top $strap_right [expr {$via_top + 0.05}]] \
            [tiles::rect via1 {*}$box] \
            [tiles::rect metal2 $strap_left [expr {$via_bottom - 0.05}] $strap_right $top]
        lappend elements [list wire c:$index c_m1:$index metal1 [expr {$via_y - $c_y}] $width] \
            [list via c_m1:$index c_m2:$index via1 [tiles::network::cuts {*}[tiles::size $box]]] \
            [list wire c_m2:$index c2_bus:$index metal2 [expr {$middle_y - $via_y}] $width]

        # the base strap leaves the row on Metal1, clear of the emitter strap, before its via
        set via_top [expr {$row_bottom - $via_lift / 2.0}]
        set via_bottom [expr {$via_top - [tiles::mirror::via_height 2]}]
        set box [list [expr {$base_left + 0.05}] $via_bottom [expr {$base_right - 0.05}] $via_top]
        set via_y [expr {($via_bottom + $via_top) / 2.0}]
        lassign [dict get $levels B2] bottom top middle_y
        lappend shapes [tiles::rect metal1 $base_left [expr {$via_bottom - 0.05}] $base_right $b_bottom] \
            [tiles::rect via1 {*}$box] \
            [tiles::rect metal2 $base_left $bottom $base_right [expr {$via_top + 0.05}]]
        lappend elements [list wire b:$index b_m1:$index metal1 [expr {$b_y - $via_y}] $strap] \
            [list via b_m1:$index b_m2:$index via1 [tiles::network::cuts {*}[tiles::size $box]]] \
            [list wire b_m2:$index b2_bus:$index metal2 [expr {$via_y - $middle_y}] $strap]
    }

    set labels {}
    set ports [dict create]
    foreach {net layer halfwidth} [list C1 metal1 $half C2 metal2 $half B1 metal1 [expr {$strap / 2.0}] B2 metal2 [expr {$strap / 2.0}]] {
        lassign [dict get $levels $net] bottom top middle_y
        set name [string tolower $net]
        lappend shapes {*}[tiles::mirror::bus_shape $layer [dict get $columns $net] $halfwidth $bottom $top]
        lappend elements {*}[tiles::mirror::bus_wires ${name}_bus $name [dict get $columns $net] $centroid $layer [dict get $widths $net]]
        lappend labels $net $layer [list $centroid $middle_y]
        dict set ports $net ${name}_bus:$name
    }
    lappend labels E metal2 [list $centroid [expr {($emitter_bottom + $emitter_top) / 2.0}]]
    dict set ports E e:e

    # emitter strap and plate between the units and the tail, which is taken at the centroid
    lappend elements {*}[tiles::mirror::bus_wires e e $emitter_x $centroid metal2 [expr {$emitter_top - $emitter_bottom}]] \
        {*}[tiles::mirror::bus_wires e:plate e $emitter_x $centroid metal3 [expr {$plate_top - $emitter_bottom}]] \
        {*}[tiles::mirror::stitch e $emitter_x e $centroid $via_box]

    set content [list $row_left [lindex [dict get $levels B2] 0] $row_right [lindex [dict get $levels C2] 1]]
    set result [dict create shapes $shapes inner [tiles::grow $content $ring_gap] labels $labels \
        elements $elements taps $taps ports $ports]
    tiles::mirror::check_current $units $result $current $beta_floor
    return $result
}

proc tiles::pair::draw {cell plan folder {ring_width 1.0}} {
    set devices [tiles::pcell::build $cell [dict get $plan devices] $folder]
    tiles::mirror::check_row $cell $plan $devices
    set wiring [wiring $plan [dict get $devices pins]]
    tiles::mirror::draw_row $cell $plan $devices $wiring $folder $ring_width
}

# input offset in volts that the emitter strap adds, with every active unit at the given emitter
# current and the tail taken at the centroid; positive when side A needs the higher base voltage
proc tiles::pair::wiring_offset {units elements sheet current {ports {C1 c1_bus:c1 C2 c2_bus:c2 B1 b1_bus:b1 B2 b2_bus:b2 E e:e}}} {
    tiles::number "unit current" $current 1e-9 1
    set currents [dict create]
    foreach unit $units index [tiles::mirror::indices $units] {
        if {$unit ne "D"} {
            dict set currents e:$index $current
        }
    }
    set nets [tiles::network::nets [tiles::network::resistors $elements $sheet] $ports]
    set voltage [tiles::network::solve [dict get $nets E] $currents [dict get $ports E]]
    set sums {A 0.0 B 0.0}
    foreach unit $units index [tiles::mirror::indices $units] {
        if {$unit ne "D"} {
            dict set sums $unit [expr {[dict get $sums $unit] + [dict get $voltage e:$index]}]
        }
    }
    set count [llength [lsearch -all $units A]]
    return [expr {([dict get $sums A] - [dict get $sums B]) / $count}]
}
