# lengths in um, lna_core's lower left corner at the origin
namespace eval floorplan {
    variable core {0 0 260 240}
    # a spiral's marker box keeps this far from the core and from every other marker
    variable clearance 20.0
    # each spiral: the centre of its pin pair, the side it grows to, and its lead's path from the
    # core (points after the first are bends, the last is the pins)
    variable spirals {
        lm {pins {40 280} grows north path {{40 240} {40 280}} from rfin to lm_pin}
        lc {pins {-20 104} grows west path {{127 104} {-20 104}} from bj to lc_pin}
        le {pins {110 -20} grows south path {{110 50} {110 -20}} from ef to le_pin}
        lload {pins {280 180} grows east path {{220 180} {280 180}} from c to lload_pin}
        lmo {pins {400 -40} grows south path {{250 0} {250 -20} {400 -20} {400 -40}} from rfout to lmo_pin}
    }
    # leads as wide as the spiral's turns, at least lead_width
    variable lead_layer TopMetal2
    variable lead_width 10.0
    # the bank's output on TopMetal1 to the centre of Q1's base spine
    variable bank_route {from bj to bf layer TopMetal2 length 50.0 width 20.0 vias {TopVia2 100 TopVia2 100}}
    # Q1 with one QR unit among each five of its units, in rows at the mirror tile's pitch
    variable rows 5
    variable row_pitch 12.0
    variable ratio 5
    variable straps {
        strap_e {layer Metal2 width 5.0 spine {layer TopMetal1 width 20.0}
            tap_vias {Via2 420 Via3 420 Via4 420 TopVia1 115} vias {TopVia2 100} from qe to ef}
        strap_b {layer Metal3 width 3.0 spine {layer TopMetal1 width 10.0}
            tap_vias {Via3 126 Via4 126 TopVia1 33} vias {TopVia2 25} from bf to qb}
    }
}

# the route descriptions of a sizing: its spirals' turn widths set the leads' widths, its Q1
# unit count the straps' length; a spiral the design does not have yet has no lead
proc floorplan::routes {design stack} {
    variable spirals
    variable lead_layer
    variable lead_width
    variable bank_route
    variable rows
    variable row_pitch
    variable ratio
    variable straps
    set result {}
    dict for {name spiral} $spirals {
        if {![dict exists $design $name]} {
            continue
        }
        lassign [dict get $design $name] kind turn
        set w [expr {max($turn, $lead_width)}]
        # the two-turn PCell's pins are on TopMetal1
        set vias {}
        if {$kind eq "inductor3"} {
            set cuts [models::routes::array_cuts $stack TopVia2 [list $w $w]]
            set vias [list TopVia2 $cuts TopVia2 $cuts]
        }
        set points [dict get $spiral path]
        set parts [expr {[llength $points] - 1}]
        set node [dict get $spiral from]
        for {set part 1} {$part <= $parts} {incr part} {
            lassign [lindex $points [expr {$part - 1}]] x0 y0
            lassign [lindex $points $part] x1 y1
            if {$x0 != $x1 && $y0 != $y1} {
                error "floorplan: the lead of $name bends between [list $x0 $y0] and [list $x1 $y1] within one part"
            }
            set label [expr {$parts == 1 ? "lead_$name" : "lead_${name}_$part"}]
            set next [expr {$part == $parts ? [dict get $spiral to] : "${name}_bend$part"}]
            set length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
            # the return lead at the least space of the kit's rules, TM2.bR over 5 um wide and 50 um long
            set entry [dict create kind route name $label from $node to $next layer $lead_layer length $length width $w \
                return [list spacing [models::routes::least_space $lead_layer $w $w $length]]]
            if {$part == $parts && [llength $vias]} {
                dict set entry vias $vias
            }
            lappend result $entry
            set node $next
        }
    }
    if {[dict exists $design units]} {
        set units [dict get $design units]
        if {$units % $rows} {
            error "floorplan: $units Q1 units do not fill $rows rows"
        }
        set sites [expr {($units + $units / $ratio) / $rows}]
        set length [expr {$sites * $tiles::mirror::pitch_base}]
        dict for {name strap} $straps {
            lappend result [dict merge [dict create kind strap name $name length $length feed centre rows $rows \
                pitch $row_pitch] $strap]
        }
        lappend result [dict merge [dict create kind route name bank_base] $bank_route]
    }
    return $result
}

# the two nodes a route group joins, for a netlist that leaves the routes out
proc floorplan::nodes {group} {
    variable spirals
    variable straps
    variable bank_route
    if {$group eq "bank_base"} {
        return [list [dict get $bank_route from] [dict get $bank_route to]]
    }
    if {[dict exists $straps $group]} {
        return [list [dict get $straps $group from] [dict get $straps $group to]]
    }
    if {[regexp {^lead_(.+)$} $group -> name] && [dict exists $spirals $name]} {
        return [list [dict get $spirals $name from] [dict get $spirals $name to]]
    }
    error "floorplan: no route group '$group'"
}

# marker boxes of the sized spirals, {x0 y0 x1 y1}, each placed from its pins on its side
proc floorplan::boxes {design stack} {
    variable spirals
    set result {}
    dict for {name spiral} $spirals {
        if {![dict exists $design $name]} {
            continue
        }
        lassign [dict get $design $name] kind w d
        set across [dict get [models::spiral::geometry $kind $w $circuit::spiral_space $d] across]
        lassign [dict get $spiral pins] x y
        set half [expr {$across / 2.0}]
        switch [dict get $spiral grows] {
            north {set box [list [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $across}]]}
            south {set box [list [expr {$x - $half}] [expr {$y - $across}] [expr {$x + $half}] $y]}
            east {set box [list $x [expr {$y - $half}] [expr {$x + $across}] [expr {$y + $half}]]}
            west {set box [list [expr {$x - $across}] [expr {$y - $half}] $x [expr {$y + $half}]]}
            default {error "floorplan: spiral $name grows to '[dict get $spiral grows]'"}
        }
        dict set result $name $box
    }
    return $result
}

# the gap between two boxes: the larger of the x and y gaps, negative where they overlap
proc floorplan::gap {first second} {
    lassign $first a0 b0 a1 b1
    lassign $second c0 d0 c1 d1
    return [expr {max(max($c0 - $a1, $a0 - $c1), max($d0 - $b1, $b0 - $d1))}]
}

# every marker box clear of the core and of every other by the clearance; the least gap found
proc floorplan::check {design stack} {
    variable core
    variable clearance
    set boxes [boxes $design $stack]
    set names [dict keys $boxes]
    set pairs {}
    foreach name $names {
        lappend pairs [list $name core [gap [dict get $boxes $name] $core]]
    }
    for {set i 0} {$i < [llength $names]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
            set a [lindex $names $i]
            set b [lindex $names $j]
            lappend pairs [list $a $b [gap [dict get $boxes $a] [dict get $boxes $b]]]
        }
    }
    return [least $pairs $clearance]
}

# the pair {a b gap} of least gap, every gap at the clearance or more
proc floorplan::least {pairs clearance} {
    if {![llength $pairs]} {
        error "floorplan: no spiral marker to check"
    }
    set least ""
    foreach pair $pairs {
        lassign $pair a b value
        if {![string is double -strict $value]} {
            error "floorplan: gap '$value' of $a to $b is not a number"
        }
        if {$value < $clearance - 1e-9} {
            error [format "floorplan: the marker of %s is %.2f um from %s, under the %.1f um clearance" $a $value $b $clearance]
        }
        if {$least eq "" || $value < [lindex $least 2]} {
            set least $pair
        }
    }
    return $least
}
