namespace eval tiles::rppd {
    variable segment_range {1 32}
    variable width_range {0.5 10.0}
    variable length_range {0.5 100.0}
    # SalBlock reaches 0.2 um past each body and two SalBlocks need 0.42 um (Sal.b)
    variable spacing_range {0.82 10.0}
    variable ring_gap 1.0

    # outline and Metal1 heads of one straight rppd PCell, from the body's lower left corner
    variable outline_margin {0.2 0.61}
    variable head_inset 0.02
    variable head_rows {0.13 0.43}
}

proc tiles::rppd::micron {value} {
    return "[format %.3f $value]u"
}

# outline and heads of a PCell whose body starts at x, with the lower head first
proc tiles::rppd::segment {x w l} {
    variable outline_margin
    variable head_inset
    variable head_rows
    lassign $outline_margin side end
    lassign $head_rows near far
    set left [expr {$x + $head_inset}]
    set right [expr {$x + $w - $head_inset}]
    return [dict create \
        outline [list [tiles::on_grid [expr {$x - $side}]] [tiles::on_grid -$end] \
            [tiles::on_grid [expr {$x + $w + $side}]] [tiles::on_grid [expr {$l + $end}]]] \
        low [list [tiles::on_grid $left] [tiles::on_grid -$far] [tiles::on_grid $right] [tiles::on_grid -$near]] \
        high [list [tiles::on_grid $left] [tiles::on_grid [expr {$l + $near}]] \
            [tiles::on_grid $right] [tiles::on_grid [expr {$l + $far}]]]]
}

proc tiles::rppd::plan {arguments} {
    variable segment_range
    variable width_range
    variable length_range
    variable spacing_range
    variable ring_gap
    set options [tiles::options rppd $arguments {segments 2 w 2 l 4 spacing 1 ring_width 1}]
    set count [tiles::integer "rppd segment count" [dict get $options segments] {*}$segment_range]
    set w [tiles::grid_number "rppd segment w" [dict get $options w] {*}$width_range]
    set l [tiles::grid_number "rppd segment l" [dict get $options l] {*}$length_range]
    set spacing [tiles::grid_number "rppd spacing" [dict get $options spacing] {*}$spacing_range]
    set ring_width [tiles::number "ring width" [dict get $options ring_width] {*}$tiles::ring::width_range]
    set pitch [expr {$w + $spacing}]

    # a dummy at each end, the active segments in between
    set roles [list dummy {*}[lrepeat $count active] dummy]
    set devices {}
    set segments {}
    foreach role $roles {
        set x [tiles::on_grid [expr {[llength $segments] * $pitch}]]
        lappend devices [tiles::pcell::device rppd [list w [micron $w] l [micron $l] b 0 ps 0.18u] $x 0]
        lappend segments [dict merge [dict create role $role] [segment $x $w $l]]
    }
    set outlines [lmap segment $segments {dict get $segment outline}]
    set inner [tiles::grow [tiles::union $outlines] $ring_gap]
    set inner_bottom [lindex $inner 1]
    set inner_top [lindex $inner 3]

    # heads on top-cell metal
    set shapes {}
    foreach segment $segments {
        lappend shapes [tiles::rect metal1 {*}[dict get $segment low]] [tiles::rect metal1 {*}[dict get $segment high]]
    }

    # straps at alternate ends, the first pair at the upper heads
    for {set index 1} {$index < $count} {incr index} {
        set end [expr {$index % 2 ? "high" : "low"}]
        set from [dict get [lindex $segments $index] $end]
        set to [dict get [lindex $segments [expr {$index + 1}]] $end]
        lappend shapes [tiles::rect metal1 {*}[lrange $from 0 1] {*}[lrange $to 2 3]]
    }

    # dummy heads run straight into the ring, so both ends sit on SUB
    foreach index [list 0 [expr {$count + 1}]] {
        lassign [dict get [lindex $segments $index] high] left bottom right
        lappend shapes [tiles::rect metal1 $left $bottom $right [expr {$inner_top + $ring_width}]]
        lassign [dict get [lindex $segments $index] low] left bottom right top
        lappend shapes [tiles::rect metal1 $left [expr {$inner_bottom - $ring_width}] $right $top]
    }
    lappend shapes {*}[tiles::ring::shapes $inner $ring_width]

    set first [dict get [lindex $segments 1] low]
    set last [dict get [lindex $segments $count] [expr {$count % 2 ? "high" : "low"}]]
    set labels [list A metal1 [tiles::centre $first] B metal1 [tiles::centre $last] \
        SUB metal1 [tiles::ring::label_point $inner $ring_width]]
    # rated current in A: the heads and straps are Metal1 as tall as the head rows, and the current
    # runs along them, so the kit's Metal1 limit per um of width times that height bounds it
    lassign $tiles::rppd::head_rows near far
    set rating [expr {[dict get [tiles::network::kit_limits] metal1] * ($far - $near)}]
    return [dict create segments $count w $w l $l spacing $spacing ring_width $ring_width pitch $pitch \
        roles $roles devices $devices outlines $outlines inner $inner shapes $shapes labels $labels rating $rating]
}

proc tiles::rppd::draw {cell plan folder} {
    # the rppd PCell draws its Metal1 pin boxes without labels, so the heads come from the plan,
    # checked through each outline
    set devices [tiles::pcell::build $cell [dict get $plan devices] $folder 0]
    set number 0
    foreach outline [dict get $plan outlines] {
        tiles::check_box "$cell segment $number" $outline [dict get $devices pins $number bbox]
        incr number
    }

    tiles::begin $cell
    tiles::place $cell $devices
    tiles::paint [dict get $plan shapes]
    foreach {name layer point} [dict get $plan labels] {
        tiles::label $name $layer {*}$point
    }
}
