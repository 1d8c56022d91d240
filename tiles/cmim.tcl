namespace eval tiles::cmim {
    # the kit's cmim PCell: Vmim cuts of 0.42 um at 0.84 um space, at least 0.36 um inside the
    # MIM edge, and a TopMetal1 plate 0.42 um around the cut array, centred on a 5 nm grid
    variable cut 0.42
    variable cut_space 0.84
    variable cut_margin 0.36
    variable plate_margin 0.42
    variable pcell_grid 0.005
    variable metal5_margin 0.6

    # one cut column gives a 1.26 um plate, under TM1.a, so a side holds at least two
    variable side_range {2.4 1000}
    variable density 1.5e-3
    variable largest 8.0
    # MIM.gR, which the sign-off deck runs, recommends at most this much MIM per layout
    variable total_area 174800
    variable count_range {1 10}
    # a plate can stand 0.06 um out of its MIM, so this keeps 1.64 um (TM1.b) between plates
    variable spacing_range {1.76 20}

    variable strap 2.0
    variable overlap 2.0
    variable tab 2.2
    variable tie_gap 0.3
    variable tie_via 1.5
    variable tie_margin 0.35
    variable frame_beyond 0.15
    variable label_pad 1.64

    # Metal4 lead of MINUS, with Via4 in a band of the bottom plate's margin, 0.05 um clear of
    # the MIM and of the plate's edge
    variable lead_range {0.5 10.0}
    variable via_clear 0.05
    variable lead_reach 2.0
}

# TopMetal1 plate of the PCell along one side, from the MIM's lower edge
proc tiles::cmim::plate {side} {
    variable cut
    variable cut_space
    variable cut_margin
    variable plate_margin
    variable pcell_grid
    set pitch [expr {$cut + $cut_space}]
    set count [expr {int(floor(($side - 2 * $cut_margin + $cut_space) / $pitch + 0.001))}]
    set used [expr {$count * $pitch - $cut_space + 2 * $cut_margin}]
    set offset [expr {floor(($side - $used) / 2.0 / $pcell_grid + 0.001) * $pcell_grid}]
    set low [expr {$offset + $cut_margin - $plate_margin}]
    return [list [tiles::on_grid $low] [tiles::on_grid [expr {$low + $count * $pitch}]]]
}

proc tiles::cmim::plan {arguments} {
    variable side_range
    variable density
    variable largest
    variable count_range
    variable spacing_range
    variable total_area
    variable lead_range
    variable metal5_margin
    set options [tiles::options cmim $arguments {rows 2 columns 2 w 20 l 20 spacing 3 lead 2}]
    set rows [tiles::integer "cmim rows" [dict get $options rows] {*}$count_range]
    set columns [tiles::integer "cmim columns" [dict get $options columns] {*}$count_range]
    set w [tiles::on_grid [tiles::grid_number "cmim w" [dict get $options w] {*}$side_range]]
    set l [tiles::on_grid [tiles::grid_number "cmim l" [dict get $options l] {*}$side_range]]
    set unit [expr {$w * $l * $density}]
    if {$unit > $largest} {
        error "cmim unit $w um x $l um is [format %.4f $unit] pF, over the PCell's $largest pF"
    }
    set mim [expr {($rows + 2) * ($columns + 2) * $w * $l}]
    if {$mim > $total_area} {
        error "cmim array of [expr {$rows + 2}] x [expr {$columns + 2}] units of $w um x $l um holds [format %.1f $mim] um2 of MIM, over the $total_area um2 of MIM.gR"
    }
    set spacing [tiles::on_grid [tiles::grid_number "cmim spacing" [dict get $options spacing] {*}$spacing_range]]
    # Metal5 plates over 10 um wide facing each other over 10 um need 0.6 um between them (Mn.f)
    set narrow [expr {min($w, $l) + 2 * $metal5_margin}]
    if {$narrow > 10.0 + 1e-6 && $spacing - 2 * $metal5_margin < 0.6 - 1e-6} {
        error "cmim spacing $spacing leaves [format %.3f [expr {$spacing - 2 * $metal5_margin}]] um between Metal5 plates [format %.3f $narrow] um wide, under the 0.6 um of Mn.f"
    }
    set lead [tiles::on_grid [tiles::grid_number "cmim lead" [dict get $options lead] {*}$lead_range]]
    set plate_width [expr {$w + 2 * $metal5_margin}]
    if {$lead > $plate_width + 1e-6} {
        error "cmim lead $lead is wider than the [format %.3f $plate_width] um bottom plate"
    }

    set pitch_x [expr {$w + $spacing}]
    set pitch_y [expr {$l + $spacing}]
    set units {}
    set devices {}
    for {set row 0} {$row < $rows + 2} {incr row} {
        for {set column 0} {$column < $columns + 2} {incr column} {
            set active [expr {$row >= 1 && $row <= $rows && $column >= 1 && $column <= $columns}]
            set x [tiles::on_grid [expr {$column * $pitch_x}]]
            set y [tiles::on_grid [expr {$row * $pitch_y}]]
            lappend units [dict create row $row column $column active $active x $x y $y]
            lappend devices [tiles::pcell::device cmim [list w [format %.3fu $w] l [format %.3fu $l]] $x $y]
        }
    }
    lassign [plate $w] plate_left plate_right
    lassign [plate $l] plate_bottom plate_top
    return [dict create rows $rows columns $columns w $w l $l spacing $spacing lead $lead \
        plate [list $plate_left $plate_bottom $plate_right $plate_top] pitch [list $pitch_x $pitch_y] \
        units $units devices $devices nominal [expr {$rows * $columns * $unit}]]
}

proc tiles::cmim::unit_at {plan row column} {
    set columns [expr {[dict get $plan columns] + 2}]
    return [lindex [dict get $plan units] [expr {$row * $columns + $column}]]
}

proc tiles::cmim::plate_box {plan unit} {
    lassign [dict get $plan plate] left bottom right top
    set x [dict get $unit x]
    set y [dict get $unit y]
    return [list [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $top}]]
}

proc tiles::cmim::mim_box {plan unit} {
    set x [dict get $unit x]
    set y [dict get $unit y]
    return [list $x $y [expr {$x + [dict get $plan w]}] [expr {$y + [dict get $plan l]}]]
}

# MIM outline of the whole array, dummies included
proc tiles::cmim::outline {plan} {
    set first [mim_box $plan [unit_at $plan 0 0]]
    set last [mim_box $plan [unit_at $plan [expr {[dict get $plan rows] + 1}] [expr {[dict get $plan columns] + 1}]]]
    return [list [lindex $first 0] [lindex $first 1] [lindex $last 2] [lindex $last 3]]
}

# tab from a dummy's plate across its outer MIM edge to a TopVia1 area beyond it, towards side
# (-1 or 1) along axis x or y
proc tiles::cmim::tie {plate mim axis side} {
    variable overlap
    variable tab
    variable tie_gap
    variable tie_via
    variable tie_margin
    lassign [tiles::centre $plate] x y
    set index [expr {$axis eq "x" ? 0 : 1}]
    set inner [lindex $plate [expr {$side > 0 ? $index + 2 : $index}]]
    set edge [lindex $mim [expr {$side > 0 ? $index + 2 : $index}]]
    set start [expr {$inner - $side * $overlap}]
    set via_start [expr {$edge + $side * $tie_gap}]
    set via_end [expr {$via_start + $side * $tie_via}]
    set end [expr {$via_end + $side * $tie_margin}]
    set middle [expr {$axis eq "x" ? $y : $x}]
    set tab_low [expr {$middle - $tab / 2.0}]
    set tab_high [expr {$middle + $tab / 2.0}]
    set via_low [expr {$middle - $tie_via / 2.0}]
    set via_high [expr {$middle + $tie_via / 2.0}]
    if {$axis eq "x"} {
        return [list [tiles::rect metal6 $start $tab_low $end $tab_high] \
            [tiles::rect via5 $via_start $via_low $via_end $via_high]]
    }
    return [list [tiles::rect metal6 $tab_low $start $tab_high $end] \
        [tiles::rect via5 $via_low $via_start $via_high $via_end]]
}

proc tiles::cmim::shapes {plan} {
    variable strap
    variable overlap
    variable tie_gap
    variable tie_via
    variable tie_margin
    variable frame_beyond
    variable label_pad
    variable metal5_margin
    variable via_clear
    variable lead_reach
    set rows [dict get $plan rows]
    set columns [dict get $plan columns]
    set shapes {}

    # top plates of neighbouring active units, strapped across each gap on TopMetal1, and their bottom
    # plates joined in their margins only: a Metal5 bar across each gap below a row's MIMs and left of
    # a column's, clear of the straps, because Metal5 beside a top plate's edge adds to the capacitance
    foreach unit [dict get $plan units] {
        if {![dict get $unit active]} {
            continue
        }
        set row [dict get $unit row]
        set column [dict get $unit column]
        lassign [plate_box $plan $unit] left bottom right top
        lassign [tiles::centre [list $left $bottom $right $top]] x y
        set half [expr {$strap / 2.0}]
        if {$column < $columns} {
            set next [lindex [plate_box $plan [unit_at $plan $row [expr {$column + 1}]]] 0]
            lappend shapes [tiles::rect metal6 [expr {$right - $overlap}] [expr {$y - $half}] \
                [expr {$next + $overlap}] [expr {$y + $half}]]
        }
        if {$row < $rows} {
            set next [lindex [plate_box $plan [unit_at $plan [expr {$row + 1}] $column]] 1]
            lappend shapes [tiles::rect metal6 [expr {$x - $half}] [expr {$top - $overlap}] \
                [expr {$x + $half}] [expr {$next + $overlap}]]
        }
        lassign [mim_box $plan $unit] left bottom right top
        if {$column < $columns} {
            set next [lindex [mim_box $plan [unit_at $plan $row [expr {$column + 1}]]] 0]
            lappend shapes [tiles::rect metal5 $right [expr {$bottom - $metal5_margin}] $next $bottom]
        }
        if {$row < $rows} {
            set next [lindex [mim_box $plan [unit_at $plan [expr {$row + 1}] $column]] 1]
            lappend shapes [tiles::rect metal5 [expr {$left - $metal5_margin}] $top $left $next]
        }
    }

    # dummy top plates down to the bottom plate, each through its own tie on the outside
    foreach unit [dict get $plan units] {
        if {[dict get $unit active]} {
            continue
        }
        set row [dict get $unit row]
        set column [dict get $unit column]
        set plate [plate_box $plan $unit]
        set mim [mim_box $plan $unit]
        if {$row == 0} {
            lappend shapes {*}[tie $plate $mim y -1]
        } elseif {$row == $rows + 1} {
            lappend shapes {*}[tie $plate $mim y 1]
        } elseif {$column == 0} {
            lappend shapes {*}[tie $plate $mim x -1]
        } else {
            lappend shapes {*}[tie $plate $mim x 1]
        }
    }

    # dummy bottom plates and the frame around the array form DUM
    set beyond [expr {$tie_gap + $tie_via + $tie_margin + $frame_beyond}]
    set inner [outline $plan]
    set frame [tiles::grow $inner $beyond]
    lassign $frame frame_left frame_bottom frame_right frame_top
    lassign $inner inner_left inner_bottom inner_right inner_top
    lappend shapes [tiles::rect metal5 $frame_left $frame_bottom $frame_right $inner_bottom] \
        [tiles::rect metal5 $frame_left $inner_top $frame_right $frame_top] \
        [tiles::rect metal5 $frame_left $inner_bottom $inner_left $inner_top] \
        [tiles::rect metal5 $inner_right $inner_bottom $frame_right $inner_top]

    # MINUS leaves under the lower dummy row and the frame on Metal4, from a ring under the first
    # active plate's margin with Via4 all round it; a ring, because Metal4 over 30 um wide needs slits
    # (Slt.c.M4)
    set first [unit_at $plan 1 1]
    set mim [mim_box $plan $first]
    set plate [tiles::grow $mim $metal5_margin]
    lassign $plate plate_left plate_bottom plate_right plate_top
    set lead [dict get $plan lead]
    set middle [lindex [tiles::centre $mim] 0]
    set lead_left [expr {$middle - $lead / 2.0}]
    set lead_right [expr {$middle + $lead / 2.0}]
    set lead_end [expr {$frame_bottom - $lead_reach}]
    lassign $mim mim_left mim_bottom mim_right mim_top
    lappend shapes [tiles::rect metal4 $plate_left $plate_bottom $plate_right $mim_bottom] \
        [tiles::rect metal4 $plate_left $mim_top $plate_right $plate_top] \
        [tiles::rect metal4 $plate_left $mim_bottom $mim_left $mim_top] \
        [tiles::rect metal4 $mim_right $mim_bottom $plate_right $mim_top] \
        [tiles::rect metal4 $lead_left $lead_end $lead_right $plate_bottom]
    lassign [tiles::grow $mim [expr {$metal5_margin - $via_clear}]] outer_left outer_bottom outer_right outer_top
    lassign [tiles::grow $mim $via_clear] band_left band_bottom band_right band_top
    lappend shapes [tiles::rect via4 $outer_left $outer_bottom $outer_right $band_bottom] \
        [tiles::rect via4 $outer_left $band_top $outer_right $outer_top] \
        [tiles::rect via4 $outer_left $band_bottom $band_left $band_top] \
        [tiles::rect via4 $band_right $band_bottom $outer_right $band_top]

    # labels: PLUS on a pad in the first active plate, MINUS at the lead's end, DUM in a corner of
    # the frame
    lassign [tiles::centre [plate_box $plan $first]] plus_x plus_y
    set pad [expr {$label_pad / 2.0}]
    lappend shapes [tiles::rect metal6 [expr {$plus_x - $pad}] [expr {$plus_y - $pad}] \
        [expr {$plus_x + $pad}] [expr {$plus_y + $pad}]]
    set corner [expr {$beyond / 2.0}]
    set labels [list PLUS metal6 [list $plus_x $plus_y] \
        MINUS metal4 [list $middle [expr {$lead_end + $lead_reach / 2.0}]] \
        DUM metal5 [list [expr {$frame_left + $corner}] [expr {$frame_bottom + $corner}]]]
    set lead_box [list [tiles::on_grid $lead_left] [tiles::on_grid $lead_end] [tiles::on_grid $lead_right] $plate_bottom]
    return [dict create shapes $shapes labels $labels frame $frame lead $lead_box]
}

proc tiles::cmim::draw {cell plan folder} {
    variable metal5_margin
    set devices [tiles::pcell::build $cell [dict get $plan devices] $folder]
    set index 0
    foreach unit [dict get $plan units] {
        tiles::check_box $cell [tiles::grow [mim_box $plan $unit] $metal5_margin] [dict get $devices pins $index bbox]
        incr index
    }
    set drawn [shapes $plan]

    tiles::begin $cell
    tiles::place $cell $devices
    tiles::paint [dict get $drawn shapes]
    foreach {name layer point} [dict get $drawn labels] {
        tiles::label $name $layer {*}$point
    }
}
