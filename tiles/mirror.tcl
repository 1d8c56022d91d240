namespace eval tiles::mirror {
    # PCell substrate rings of neighbours overlap by their 0.5 um Activ width
    variable pitch_base 6.3
    variable strap 0.6
    variable bus 0.8
    variable bus_gap 1.0
    variable ring_gap 1.0
    variable emitter_margin 0.5
    variable via_lift 0.4
    variable via_rows 2
    # Via1 to Via3 cut pitch and border as magic draws them
    variable cut_pitch 0.41
    variable cut_size 0.19
    variable cut_border 0.005
    # rated collector current per emitter in mA; the default covers Q1's 71 uA per emitter
    variable rating 0.1
    variable rating_range {0.001 2.0}
    # the base wiring is sized for this beta, under the kit's least (320 at hbt_wcs and 85 C)
    variable beta_floor 100
    # split ports: the gap below the row holds the Via1 box of each reference base strap, as in the
    # pair, and the emitter plate keeps this far from the reference islands
    variable split_gap 1.3
    variable island_space 0.6
}

# units of a row of A, B and D letters with a dummy at each end, for a mirror or a pair
proc tiles::mirror::row_units {what order} {
    if {![regexp {^[DAB]+$} $order]} {
        error "$what order '$order' holds a letter other than D, A and B"
    }
    set units [split $order {}]
    if {[lindex $units 0] ne "D" || [lindex $units end] ne "D"} {
        error "$what order '$order' must start and end with a dummy"
    }
    if {[string first D [string range $order 1 end-1]] >= 0} {
        error "$what order '$order' holds a dummy inside the row, which the schematic cannot place"
    }
    return $units
}

proc tiles::mirror::parse_order {order} {
    set units [row_units mirror $order]
    if {"A" ni $units || "B" ni $units} {
        error "mirror order '$order' needs at least one reference (A) and one output (B) unit"
    }
    return $units
}

proc tiles::mirror::centroid {units role pitch} {
    set sum 0.0
    set count 0
    foreach unit $units index [tiles::mirror::indices $units] {
        if {$unit eq $role} {
            set sum [expr {$sum + $index * $pitch}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

proc tiles::mirror::indices {units} {
    set result {}
    for {set index 0} {$index < [llength $units]} {incr index} {
        lappend result $index
    }
    return $result
}

# a row of reference units spread through the output units, mirrored about the row's centre so that
# both groups share a centroid, with a dummy at each end
proc tiles::mirror::interleave {reference output} {
    tiles::integer "reference units" $reference 1 100
    tiles::integer "output units" $output 1 500
    set total [expr {$reference + $output}]
    if {$total % $reference || $reference % 2 && $total % 2 == 0} {
        error "$reference reference units do not spread evenly among $output output units"
    }
    set step [expr {$total / $reference}]
    set order D
    for {set slot 0} {$slot < $total} {incr slot} {
        set from_end [expr {$slot < $total / 2 ? $slot : $total - 1 - $slot}]
        append order [expr {$from_end % $step == $step / 2 ? "A" : "B"}]
    }
    append order D
    if {[regexp -all A $order] != $reference} {
        error "$reference reference units do not spread evenly among $output output units"
    }
    return $order
}

# rated collector current per emitter in mA, returned in A
proc tiles::mirror::rating {value} {
    variable rating_range
    return [expr {[tiles::number "rated current per emitter (mA)" $value {*}$rating_range] * 1e-3}]
}

proc tiles::mirror::plan {arguments} {
    variable pitch_base
    variable rating
    set options [tiles::options mirror $arguments [list order DABBAD nx 1 rating $rating split 0]]
    set units [parse_order [dict get $options order]]
    set nx [tiles::integer "npn13G2 Nx" [dict get $options nx] 1 10]
    set split [dict get $options split]
    if {$split ni {0 1}} {
        error "mirror split '$split' is neither 0 nor 1"
    }
    set pitch [expr {$pitch_base + $tiles::npn_emitter_step * ($nx - 1)}]

    set reference [centroid $units A $pitch]
    set output [centroid $units B $pitch]
    if {abs($reference - $output) > $tiles::grid / 2} {
        error "mirror order '[dict get $options order]' puts the reference centroid at $reference um and the output centroid at $output um"
    }

    set devices {}
    foreach unit $units index [indices $units] {
        lappend devices [tiles::pcell::device npn13G2 [list Nx $nx le 0.9u we 0.07u] [expr {$index * $pitch}] 0]
    }
    set count_a [llength [lsearch -all $units A]]
    set count_b [llength [lsearch -all $units B]]
    return [dict create units $units nx $nx pitch $pitch devices $devices split $split \
        rating [rating [dict get $options rating]] \
        reference $count_a output $count_b centroid [list $reference $output]]
}

# the next step strictly above a width, so that no element is sized to exactly its limit
proc tiles::mirror::above {value step} {
    return [expr {(floor($value / $step + 1e-6) + 1) * $step}]
}

# collector strap over the middle of a collector pin, wide enough for the strap itself and for the
# pin's own Metal1, which carries the current of the emitters beside the strap
proc tiles::mirror::strap_width {current pin limit nx} {
    variable strap
    lassign $pin left bottom right top
    set length [expr {$right - $left}]
    set height [expr {$top - $bottom}]
    set beside [expr {$length * (1.0 - 2.0 * $limit * $height / $current)}]
    set width [expr {max($strap, [above [expr {max($current / $limit, $beside)}] 0.01])}]
    if {$width > $length + 1e-6} {
        error [format "a collector current of %.3f mA needs a %.2f um strap, wider than the %.3f um collector pin of Nx %d" \
            [expr {$current * 1e3}] $width $length $nx]
    }
    return $width
}

# cut rows of a via box across a strap of the given width, for at least the needed cuts
proc tiles::mirror::via_rows {width needed} {
    variable via_rows
    variable cut_pitch
    set across [tiles::network::cuts [expr {$width - 0.1}] 0.2]
    return [expr {max($via_rows, int(ceil(double($needed) / $across)))}]
}

proc tiles::mirror::via_height {rows} {
    variable cut_pitch
    variable cut_size
    variable cut_border
    return [expr {$rows * $cut_pitch - ($cut_pitch - $cut_size) + 2 * $cut_border}]
}

# width of a bus fed at port_x whose taps each carry the given current
proc tiles::mirror::bus_width {taps port_x current limit} {
    variable bus
    set left 0
    set right 0
    dict for {index x} $taps {
        if {$x < $port_x} {
            incr left
        } else {
            incr right
        }
    }
    return [expr {max($bus, [above [expr {max($left, $right) * $current / $limit}] 0.01])}]
}

# taps of each unit's collector: the strap's own share and the pin's two ends beside it
proc tiles::mirror::collector_taps {index pin width} {
    lassign $pin left bottom right top
    set length [expr {$right - $left}]
    set side [expr {($length - $width) / 2.0}]
    set height [expr {$top - $bottom}]
    if {$side < 1e-6} {
        return [dict create taps [list [list $index c c:$index 1.0]] elements {}]
    }
    return [dict create \
        taps [list [list $index c c:$index [expr {$width / $length}]] \
            [list $index c pin_left:$index [expr {$side / $length}]] [list $index c pin_right:$index [expr {$side / $length}]]] \
        elements [list [list wire pin_left:$index c:$index metal1 $side $height] \
            [list wire pin_right:$index c:$index metal1 $side $height]]]
}

# Via2 cuts of a strap and plate stitched along the row, shared among the taps and the port
proc tiles::mirror::stitch {name taps port port_x via_box} {
    lassign $via_box left bottom right top
    set points [list [list $port_x $port]]
    dict for {index x} $taps {
        lappend points [list $x $index]
    }
    set points [lsort -real -index 0 $points]
    set result {}
    set count [llength $points]
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $points $i 0]
        set from [expr {$i == 0 ? $left : ($x + [lindex $points [expr {$i - 1}] 0]) / 2.0}]
        set to [expr {$i == $count - 1 ? $right : ($x + [lindex $points [expr {$i + 1}] 0]) / 2.0}]
        set tap [lindex $points $i 1]
        lappend result [list via $name:$tap $name:plate:$tap via2 [tiles::network::cuts [expr {$to - $from}] [expr {$top - $bottom}]]]
    }
    return $result
}

# pin boxes of one unit, their edges and centre lines, and the collector and base straps over the
# middle of the collector pin, for the row loops of the mirror and the pair
proc tiles::mirror::unit_frame {pins index half strap} {
    set collector [dict get $pins $index pins C box]
    set base [dict get $pins $index pins B box]
    lassign $collector c_left c_bottom c_right c_top
    lassign $base b_left b_bottom b_right b_top
    set middle [lindex [tiles::centre $collector] 0]
    return [dict create collector $collector base $base emitter [dict get $pins $index pins E box] \
        c_left $c_left c_bottom $c_bottom c_right $c_right c_top $c_top \
        b_left $b_left b_bottom $b_bottom b_right $b_right b_top $b_top middle $middle \
        strap_left [expr {$middle - $half}] strap_right [expr {$middle + $half}] \
        base_left [expr {$middle - $strap / 2.0}] base_right [expr {$middle + $strap / 2.0}] \
        c_y [expr {($c_bottom + $c_top) / 2.0}] b_y [expr {($b_bottom + $b_top) / 2.0}]]
}

# wiring from the pin boxes that the PCell reported
proc tiles::mirror::wiring {plan pins} {
    variable strap
    variable bus
    variable bus_gap
    variable ring_gap
    variable emitter_margin
    variable via_lift
    variable beta_floor
    variable split_gap
    variable island_space
    set units [dict get $plan units]
    set split [dict get $plan split]
    set limits [tiles::network::kit_limits]
    set current [expr {[dict get $plan nx] * [dict get $plan rating]}]
    set base_current [expr {$current / $beta_floor}]
    set count_a [llength [lsearch -all $units A]]
    set active [expr {$count_a + [llength [lsearch -all $units B]]}]
    set shapes {}
    set elements {}
    set taps {}
    set boxes {}
    foreach index [indices $units] {
        lappend boxes [dict get $pins $index bbox]
    }
    set row [tiles::union $boxes]
    lassign $row row_left row_bottom row_right row_top
    set first_collector [dict get $pins 0 pins C box]
    set first_emitter [dict get $pins 0 pins E box]

    # the IN bus also carries every base current through the diode links
    set in_current [expr {$current + ($split ? 0.0 : $base_current * $active / $count_a)}]
    set width [strap_width $in_current $first_collector [dict get $limits metal1] [dict get $plan nx]]
    set half [expr {$width / 2.0}]
    set rows [via_rows $width [expr {int(floor($in_current / [dict get $limits via1])) + 1}]]
    set via_height [via_height $rows]

    set centroid [expr {[lindex [dict get $plan centroid] 0] + [lindex [tiles::centre $first_emitter] 0]}]
    set output_x {}
    set input_x {}
    set base_x {}
    set reference_x {}
    set emitter_x {}
    foreach unit $units index [indices $units] {
        set middle [lindex [tiles::centre [dict get $pins $index pins C box]] 0]
        lappend emitter_x $index [lindex [tiles::centre [dict get $pins $index pins E box]] 0]
        switch $unit {
            A {lappend input_x $index $middle}
            B {lappend output_x $index $middle}
        }
        if {$unit eq "B" || ($unit eq "A" && !$split)} {
            lappend base_x $index $middle
        } elseif {$unit eq "A"} {
            lappend reference_x $index $middle
        }
    }
    set out_width [bus_width $output_x $centroid $current [dict get $limits metal1]]
    set in_width [bus_width $input_x $centroid $in_current [dict get $limits metal2]]

    lassign $first_collector - - - collector_top
    set lowest_via_top [expr {$collector_top + $via_lift + $via_height}]
    set out_bottom [expr {max($row_top + $bus_gap, $lowest_via_top + 0.05 + $bus_gap)}]
    set out_top [expr {$out_bottom + $out_width}]
    set in_bottom [expr {$out_top + $bus_gap}]
    set in_top [expr {$in_bottom + $in_width}]
    if {$split} {
        set base_top [expr {$row_bottom - $split_gap}]
        set base_bottom [expr {$base_top - $bus}]
        set reference_top [expr {$base_bottom - $split_gap}]
        set reference_bottom [expr {$reference_top - $bus}]
        set content_bottom $reference_bottom
    } else {
        set base_top [expr {$row_bottom - $bus_gap}]
        set base_bottom [expr {$base_top - $bus}]
        set content_bottom $base_bottom
    }

    foreach unit $units index [indices $units] {
        set frame [tiles::mirror::unit_frame $pins $index $half $strap]
        dict with frame {}
        lappend shapes [tiles::rect metal1 {*}$collector] [tiles::rect metal1 {*}$base] \
            [tiles::rect metal2 {*}$emitter]

        if {$unit eq "D"} {
            # dummy: collector, base and emitter shorted on Metal1; with split ports it is tied to the ring
            set short_left [expr {min($c_left, $b_left)}]
            set short_right [expr {max($c_right, $b_right)}]
            lappend shapes [tiles::rect metal1 $short_left $b_bottom $short_right $c_top]
            if {$split} {
                set ring_edge [expr {$index == 0 ? $row_left - $ring_gap : $row_right + $ring_gap}]
                lappend shapes [tiles::rect metal1 $ring_edge $b_bottom \
                    [expr {$index == 0 ? $short_left : $short_right}] $c_top]
            }
            continue
        }

        set collector_wiring [collector_taps $index $collector $width]
        lappend taps {*}[dict get $collector_wiring taps] [list $index b b:$index 1.0]
        lappend elements {*}[dict get $collector_wiring elements]

        if {$unit eq "A"} {
            # the reference current enters the collector from the IN bus through Via1
            set via_bottom [expr {$c_top + $via_lift}]
            set via_top [expr {$via_bottom + $via_height}]
            set via_box [list [expr {$strap_left + 0.05}] $via_bottom [expr {$strap_right - 0.05}] $via_top]
            set via_y [expr {($via_bottom + $via_top) / 2.0}]
            lappend shapes [tiles::rect metal1 $strap_left $c_top $strap_right [expr {$via_top + 0.05}]] \
                [tiles::rect via1 {*}$via_box] \
                [tiles::rect metal2 $strap_left [expr {$via_bottom - 0.05}] $strap_right $in_top]
            lappend elements \
                [list wire in_bus:$index via_m2:$index metal2 [expr {($in_bottom + $in_top) / 2.0 - $via_y}] $width] \
                [list via via_m2:$index via_m1:$index via1 [tiles::network::cuts {*}[tiles::size $via_box]]] \
                [list wire via_m1:$index c:$index metal1 [expr {$via_y - $c_y}] $width]
            if {!$split} {
                # diode link beside the device, carrying base current only
                set link_left [expr {max($c_right, $b_right) + 0.3}]
                set link_right [expr {$link_left + $strap}]
                set link_x [expr {($link_left + $link_right) / 2.0}]
                lappend shapes [tiles::rect metal1 $c_left $c_bottom $link_right $c_top] \
                    [tiles::rect metal1 $b_left $b_bottom $link_right $b_top] \
                    [tiles::rect metal1 $link_left $b_bottom $link_right $c_top]
                lappend elements \
                    [list wire c:$index link_top:$index metal1 [expr {$link_x - $middle}] [expr {$c_top - $c_bottom}]] \
                    [list wire link_top:$index link_bottom:$index metal1 [expr {$c_y - $b_y}] $strap] \
                    [list wire link_bottom:$index b:$index metal1 [expr {$link_x - $middle}] [expr {$b_top - $b_bottom}]]
            }
        } else {
            lappend shapes [tiles::rect metal1 $strap_left $c_top $strap_right $out_bottom]
            lappend elements [list wire c:$index out_bus:$index metal1 [expr {($out_bottom + $out_top) / 2.0 - $c_y}] $width]
        }

        if {$unit eq "A" && $split} {
            # the reference base leaves the row on Metal1, clear of the output base bus, before its via
            set via_top [expr {$row_bottom - $via_lift / 2.0}]
            set via_bottom [expr {$via_top - [via_height 2]}]
            set via_box [list [expr {$base_left + 0.05}] $via_bottom [expr {$base_right - 0.05}] $via_top]
            set via_y [expr {($via_bottom + $via_top) / 2.0}]
            lappend shapes [tiles::rect metal1 $base_left [expr {$via_bottom - 0.05}] $base_right $b_bottom] \
                [tiles::rect via1 {*}$via_box] \
                [tiles::rect metal2 $base_left $reference_bottom $base_right [expr {$via_top + 0.05}]]
            lappend elements [list wire b:$index reference_m1:$index metal1 [expr {$b_y - $via_y}] $strap] \
                [list via reference_m1:$index reference_m2:$index via1 [tiles::network::cuts {*}[tiles::size $via_box]]] \
                [list wire reference_m2:$index reference_bus:$index metal2 [expr {$via_y - ($reference_bottom + $reference_top) / 2.0}] $strap]
        } else {
            lappend shapes [tiles::rect metal1 $base_left $base_top $base_right $b_bottom]
            lappend elements [list wire b:$index base_bus:$index metal1 [expr {$b_y - ($base_bottom + $base_top) / 2.0}] $strap]
        }
    }

    lappend shapes {*}[bus_shape metal1 $output_x $half $out_bottom $out_top] \
        {*}[bus_shape metal2 $input_x $half $in_bottom $in_top] \
        {*}[bus_shape metal1 $base_x [expr {$strap / 2.0}] $base_bottom $base_top]
    lappend elements {*}[bus_wires out_bus out $output_x $centroid metal1 $out_width] \
        {*}[bus_wires in_bus in $input_x $centroid metal2 $in_width]
    set labels [list \
        OUT metal1 [list $centroid [expr {($out_bottom + $out_top) / 2.0}]] \
        IN metal2 [list $centroid [expr {($in_bottom + $in_top) / 2.0}]]]
    set ports [dict create IN in_bus:in OUT out_bus:out]

    set emitter_top [lindex $first_emitter 3]
    set emitter_bottom [expr {$row_bottom + $emitter_margin}]
    set plate_top [expr {$row_top - $emitter_margin}]
    if {$split} {
        lappend shapes {*}[bus_shape metal2 $reference_x [expr {$strap / 2.0}] $reference_bottom $reference_top]
        lappend elements {*}[bus_wires base_bus bo $base_x $centroid metal1 $bus] \
            {*}[bus_wires reference_bus br $reference_x $centroid metal2 $bus]
        lappend labels BO metal1 [list $centroid [expr {($base_bottom + $base_top) / 2.0}]] \
            BR metal2 [list $centroid [expr {($reference_bottom + $reference_top) / 2.0}]]
        dict set ports BO base_bus:bo
        dict set ports BR reference_bus:br
        set emitters [split_emitters $units $pins $row $emitter_x $centroid $current $base_current $limits \
            $emitter_bottom $plate_top]
        lappend shapes {*}[dict get $emitters shapes]
        lappend elements {*}[dict get $emitters elements]
        lappend taps {*}[dict get $emitters taps]
        lappend labels {*}[dict get $emitters labels]
        set ports [dict merge $ports [dict get $emitters ports]]
    } else {
        lappend elements {*}[bus_wires base_bus {} $base_x {} metal1 $bus]

        # the emitter strap widens downwards only, clear of the reference vias above the collector
        # pins, and a Metal3 plate over the whole row, stitched to it by Via2, carries the current
        # in parallel
        set via_box [list [expr {$row_left + 0.05}] [expr {$emitter_bottom + 0.05}] \
            [expr {$row_right - 0.05}] [expr {$emitter_top - 0.05}]]
        lappend shapes [tiles::rect metal2 $row_left $emitter_bottom $row_right $emitter_top] \
            [tiles::rect metal3 $row_left $emitter_bottom $row_right $plate_top] [tiles::rect via2 {*}$via_box]
        lappend elements {*}[bus_wires e e $emitter_x $centroid metal2 [expr {$emitter_top - $emitter_bottom}]] \
            {*}[bus_wires e:plate e $emitter_x $centroid metal3 [expr {$plate_top - $emitter_bottom}]] \
            {*}[stitch e $emitter_x e $centroid $via_box]
        foreach unit $units index [indices $units] {
            if {$unit ne "D"} {
                lappend taps [list $index e e:$index 1.0]
            }
        }
        lappend labels E metal2 [list $centroid [expr {($emitter_bottom + $emitter_top) / 2.0}]]
        dict set ports E e:e
    }

    set content [list $row_left $content_bottom $row_right $in_top]
    set result [dict create shapes $shapes inner [tiles::grow $content $ring_gap] labels $labels \
        elements $elements taps $taps ports $ports]
    check_current [dict get $plan units] $result $current $beta_floor
    return $result
}

proc tiles::mirror::bus_shape {layer taps half bottom top} {
    if {![dict size $taps]} {
        return {}
    }
    set left [expr {[tcl::mathfunc::min {*}[dict values $taps]] - $half}]
    set right [expr {[tcl::mathfunc::max {*}[dict values $taps]] + $half}]
    return [list [tiles::rect $layer $left $bottom $right $top]]
}

# split ports: the output emitters (EO) on a Metal3 plate, and the reference emitters (ER) through
# Metal3 islands cut out of that plate to a Metal4 strap over the row
proc tiles::mirror::split_emitters {units pins row emitter_x centroid current base_current limits bottom top} {
    variable island_space
    lassign $row row_left row_bottom row_right row_top
    set shapes {}
    set elements {}
    set taps {}
    set output_x {}
    set reference_x {}
    set holes {}
    set islands {}
    foreach unit $units index [indices $units] {
        if {$unit eq "D"} {
            continue
        }
        set pin [dict get $pins $index pins E box]
        set via_box [tiles::grow $pin -0.05]
        set cuts [tiles::network::cuts {*}[tiles::size $via_box]]
        lappend shapes [tiles::rect via2 {*}$via_box]
        if {$unit eq "B"} {
            lappend output_x $index [dict get $emitter_x $index]
            lappend elements [list via eo:$index eo:plate:$index via2 $cuts]
            lappend taps [list $index e eo:$index 1.0]
        } else {
            lappend reference_x $index [dict get $emitter_x $index]
            lappend shapes [tiles::rect metal3 {*}$pin] [tiles::rect via3 {*}$via_box]
            lappend elements [list via er:$index er:island:$index via2 $cuts] \
                [list via er:island:$index er:strap:$index via3 $cuts]
            lappend taps [list $index e er:$index 1.0]
            lappend holes [tiles::grow $pin $island_space]
            lappend islands $pin
        }
    }

    # the plate in three bands, the middle one broken at every hole
    lassign [lindex $holes 0] - hole_bottom - hole_top
    lappend shapes [tiles::rect metal3 $row_left $bottom $row_right $hole_bottom] \
        [tiles::rect metal3 $row_left $hole_top $row_right $top]
    set from $row_left
    foreach hole [lsort -real -index 0 $holes] {
        lassign $hole left - right
        if {$left - $from > 1e-6} {
            lappend shapes [tiles::rect metal3 $from $hole_bottom $left $hole_top]
        }
        set from $right
    }
    if {$row_right - $from > 1e-6} {
        lappend shapes [tiles::rect metal3 $from $hole_bottom $row_right $hole_top]
    }
    # the plate is taken as its two solid bands alone, as it is beside a hole
    set plate [expr {($hole_bottom - $bottom) + ($top - $hole_top)}]
    lappend elements {*}[bus_wires eo:plate eo $output_x $centroid metal3 $plate]

    # the reference strap over the islands, from the first to the last
    set reference_current [expr {$current + $base_current}]
    set strap_width [bus_width $reference_x $centroid $reference_current [dict get $limits metal4]]
    lassign [tiles::union $islands] strap_left island_bottom strap_right island_top
    set middle [expr {($island_bottom + $island_top) / 2.0}]
    set strap_width [expr {max($strap_width, $island_top - $island_bottom)}]
    set strap_bottom [expr {$middle - $strap_width / 2.0}]
    set strap_top [expr {$middle + $strap_width / 2.0}]
    if {$strap_bottom < $bottom - 1e-6 || $strap_top > $top + 1e-6} {
        error [format "the reference emitter strap needs %.2f um, more than the row's %.2f um" $strap_width [expr {$top - $bottom}]]
    }
    lappend shapes [tiles::rect metal4 $strap_left $strap_bottom $strap_right $strap_top]
    lappend elements {*}[bus_wires er:strap er $reference_x $centroid metal4 $strap_width]

    set labels [list EO metal3 [list $centroid [expr {($hole_top + $top) / 2.0}]] ER metal4 [list $centroid $middle]]
    return [dict create shapes $shapes elements $elements taps $taps labels $labels \
        ports [dict create EO eo:plate:eo ER er:strap:er]]
}

# wires of a straight bus between its taps (index and x pairs), with the port at port_x
proc tiles::mirror::bus_wires {name port taps port_x layer width} {
    set points {}
    dict for {index x} $taps {
        lappend points [list $x $name:$index]
    }
    if {$port ne ""} {
        lappend points [list $port_x $name:$port]
    }
    set points [lsort -real -index 0 $points]
    set result {}
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lappend result [list wire [lindex $first 1] [lindex $second 1] $layer \
            [expr {[lindex $second 0] - [lindex $first 0]}] $width]
    }
    return $result
}

# terminal currents of every active unit into its taps: the collector's drawn out of the wiring,
# the base's too, the emitter's fed into it
proc tiles::mirror::tap_currents {taps collector beta} {
    set currents [dict create]
    foreach tap $taps {
        lassign $tap index terminal node share
        if {![dict exists $collector $index]} {
            error "tap $node belongs to unit $index, which carries no current"
        }
        set value [dict get $collector $index]
        switch $terminal {
            c {set current [expr {-$value * $share}]}
            b {set current [expr {-$value / $beta * $share}]}
            e {set current [expr {$value * (1.0 + 1.0 / $beta) * $share}]}
            default {error "tap '$tap' names the terminal '$terminal'"}
        }
        if {[dict exists $currents $node]} {
            set current [expr {$current + [dict get $currents $node]}]
        }
        dict set currents $node $current
    }
    return $currents
}

# every strap, bus and via against the kit's limit with every unit at the rated current; the tile
# refuses a rating that its wiring cannot carry
proc tiles::mirror::check_current {units wiring current beta} {
    set sheet [tiles::network::sheet [models::stack::kit_path]]
    set collector [dict create]
    foreach unit $units index [indices $units] {
        if {$unit ne "D"} {
            dict set collector $index $current
        }
    }
    set rows [tiles::network::densities [dict get $wiring elements] $sheet [tiles::network::kit_limits] \
        [tap_currents [dict get $wiring taps] $collector $beta] [dict get $wiring ports]]
    lassign [lindex $rows 0] element worst density ratio
    if {$ratio > 1.0} {
        error [format "a rated current of %.3f mA per unit puts %.0f %% of the kit's limit in %s" \
            [expr {$current * 1e3}] [expr {100 * $ratio}] $element]
    }
    return $rows
}

proc tiles::mirror::draw {cell plan folder {ring_width 1.0}} {
    set devices [tiles::pcell::build $cell [dict get $plan devices] $folder]
    check_row $cell $plan $devices
    set wiring [wiring $plan [dict get $devices pins]]
    draw_row $cell $plan $devices $wiring $folder $ring_width
}

# every unit of a row must have the outline that the plan was made for
proc tiles::mirror::check_row {cell plan devices} {
    lassign [tiles::npn_box [dict get $plan nx]] left bottom right top
    foreach index [indices [dict get $plan units]] {
        set offset [expr {$index * [dict get $plan pitch]}]
        tiles::check_box "$cell unit $index" [list [expr {$left + $offset}] $bottom [expr {$right + $offset}] $top] \
            [dict get $devices pins $index bbox]
    }
}

# the row of a mirror or a pair with its wiring, guard ring and labels
proc tiles::mirror::draw_row {cell plan devices wiring folder ring_width} {
    set inner [dict get $wiring inner]
    tiles::begin $cell
    tiles::place $cell $devices
    tiles::paint [dict get $wiring shapes]
    tiles::paint [tiles::ring::shapes $inner $ring_width]
    foreach {name layer point} [dict get $wiring labels] {
        tiles::label $name $layer {*}$point
    }
    tiles::label SUB metal1 {*}[tiles::ring::label_point $inner $ring_width]

    # what was drawn, for the wiring resistance that extraction leaves out
    set channel [open [file join $folder $cell.wiring] w]
    puts $channel [list units [dict get $plan units] nx [dict get $plan nx] rating [dict get $plan rating] \
        ports [dict get $wiring ports] taps [dict get $wiring taps] elements [dict get $wiring elements]]
    close $channel
}

# the taps of a description written before taps were kept: reference collectors and every base
# and emitter at one node each
proc tiles::mirror::default_taps {units} {
    set taps {}
    foreach unit $units index [indices $units] {
        if {$unit eq "A"} {
            lappend taps [list $index c c:$index 1.0]
        }
        if {$unit ne "D"} {
            lappend taps [list $index b b:$index 1.0] [list $index e e:$index 1.0]
        }
    }
    return $taps
}

# ratio error in percentage points that the drawn wiring adds, with every unit at the given
# collector current and every port at 0 V; terms: total, emitter (emitter nets alone) and base
# (the other nets alone)
proc tiles::mirror::wiring_error {units elements sheet current beta temperature {ports {IN in_bus:in OUT out_bus:out E e:e}} {taps {}}} {
    tiles::number "unit current" $current 1e-9 1
    tiles::number "beta" $beta 1 1e5
    tiles::number "temperature" $temperature -55 175
    set thermal [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
    set reference_count [llength [lsearch -all $units A]]
    set output_count [llength [lsearch -all $units B]]
    set passes 20
    if {![llength $taps]} {
        set taps [default_taps $units]
    }

    set nets [tiles::network::nets [tiles::network::resistors $elements $sheet] $ports]
    set node_net [dict create]
    dict for {port resistors} $nets {
        foreach resistor $resistors {
            dict set node_net [lindex $resistor 0] $port
            dict set node_net [lindex $resistor 1] $port
        }
    }
    set base_node [dict create]
    set emitter_node [dict create]
    foreach tap $taps {
        lassign $tap index terminal node
        if {![dict exists $node_net $node]} {
            error "current into node $node, which no resistor reaches"
        }
        switch $terminal {
            b {dict set base_node $index $node}
            e {dict set emitter_node $index $node}
        }
    }

    set result [dict create]
    foreach term {total emitter base} {
        set chosen [dict create]
        dict for {port resistors} $nets {
            set kind [expr {$port in {E ER EO} ? "emitter" : "base"}]
            if {$term eq "total" || $term eq $kind} {
                dict set chosen $port $resistors
            }
        }
        set collector [dict create]
        foreach unit $units index [indices $units] {
            if {$unit ne "D"} {
                dict set collector $index $current
            }
        }
        set settled 0
        for {set pass 0} {$pass < $passes && !$settled} {incr pass} {
            set currents [dict create]
            dict for {node value} [tap_currents $taps $collector $beta] {
                if {[dict exists $chosen [dict get $node_net $node]]} {
                    dict set currents $node $value
                }
            }
            set voltage [tiles::network::solve_nets $chosen $currents [dict filter $ports key {*}[dict keys $chosen]]]

            # the reference units together carry the forced current
            set drive [dict create]
            set reference_sum 0.0
            dict for {index value} $collector {
                set vbe 0.0
                foreach {table sign} [list $base_node 1.0 $emitter_node -1.0] {
                    if {[dict exists $table $index] && [dict exists $voltage [dict get $table $index]]} {
                        set vbe [expr {$vbe + $sign * [dict get $voltage [dict get $table $index]]}]
                    }
                }
                dict set drive $index [expr {exp($vbe / $thermal)}]
                if {[lindex $units $index] eq "A"} {
                    set reference_sum [expr {$reference_sum + [dict get $drive $index]}]
                }
            }
            set settled 1
            dict for {index value} $drive {
                set next [expr {$current * $value * $reference_count / $reference_sum}]
                if {abs($next - [dict get $collector $index]) > 1e-9 * $current} {
                    set settled 0
                }
                dict set collector $index $next
            }
        }
        if {!$settled} {
            error "the wiring solution did not settle in $passes passes"
        }

        set sums {A 0.0 B 0.0}
        dict for {index value} $collector {
            set role [lindex $units $index]
            dict set sums $role [expr {[dict get $sums $role] + $value}]
        }
        dict set result $term [expr {100.0 * (([dict get $sums B] / $output_count) / ([dict get $sums A] / $reference_count) - 1.0)}]
    }
    return $result
}

# the description that draw_row writes for a mirror or a pair, read back with every key checked
proc tiles::mirror::read_description {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set keys {units nx rating ports taps elements}
    if {[catch {dict size $text}] || [llength $text] != 2 * [llength $keys]} {
        error "$path is not a wiring description"
    }
    foreach key $keys {
        if {![dict exists $text $key]} {
            error "$path has no $key"
        }
    }
    if {[catch {row_units wiring [join [dict get $text units] {}]} message]} {
        error "$path: $message"
    }
    tiles::integer "npn13G2 Nx in $path" [dict get $text nx] 1 10
    # the rating is kept in A
    variable rating_range
    lassign $rating_range least most
    tiles::number "rated current per emitter in $path" [dict get $text rating] [expr {$least * 1e-3}] [expr {$most * 1e-3}]
    if {[catch {dict size [dict get $text ports]}] || ![dict size [dict get $text ports]]} {
        error "$path: ports '[dict get $text ports]' are not pairs of a name and a node"
    }
    if {![llength [dict get $text elements]]} {
        error "$path has no elements"
    }
    return $text
}

# every element at the cell's rated current per emitter, the worst first
proc tiles::mirror::rated_densities {description} {
    variable beta_floor
    set current [expr {[dict get $description nx] * [dict get $description rating]}]
    return [check_current [dict get $description units] $description $current $beta_floor]
}
