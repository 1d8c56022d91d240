# lengths in um, lna_core's lower left corner at the origin
namespace eval floorplan {
    variable core {0 0 260 240}
    # a spiral's marker box keeps this far from the core and from every other marker, and every
    # lead and ground route from every marker but its own spiral's
    variable clearance 20.0
    # the block's ground point: the RFIN pad's ground, where the pad's feed lands above the core's
    # upper left corner. Every ground route ends here, and the benches take it as their ground.
    variable ground_point {15 250}
    # each spiral: the centre of its pin pair, the side it grows to, its lead's path from the core
    # (points after the first are bends, the last is the pins), and the side of the path, seen from
    # the core, on which the return conductor runs beside the lead outside the core. Inside the
    # core a lead runs alone, so that no return enters lna_core and leaves it again; its return
    # ends at the core's edge, where the spiral's ground route starts.
    variable spirals {
        lm {pins {60 280} grows north path {{60 240} {60 280}} return left from rfin to lm_pin}
        le {pins {-20 150} grows west path {{50 150} {-20 150}} return right from ef to le_pin}
        lc {pins {60 -20} grows south path {{60 100} {60 -20}} return left from bj to lc_pin}
        lload {pins {280 180} grows east path {{220 180} {280 180}} return right from c to lload_pin}
        lmo {pins {400 -70} grows south path {{250 0} {250 -50} {400 -50} {400 -70}} return right from rfout to lmo_pin}
    }
    # leads as wide as the spiral's turns, at least lead_width
    variable lead_layer TopMetal2
    variable lead_width 10.0
    # ground routes from the end of a spiral's return at the core's edge to the ground point: L_e's
    # ground, L_m's ground, and NB's bypass, which sits at L_c's return. A route starts beside its
    # lead on the return's side, its near edge the kit's wide-line space from the lead, and each
    # move sets one coordinate; the last move ends at the ground point. The routes are drawn in lna,
    # over the core where they cross it, and join only at the ground point.
    variable grounds {
        ground_le {spiral le from le_gnd moves {x -10 y 250 x 15}}
        ground_lm {spiral lm from lm_gnd moves {y 250 x 15}}
        ground_nb {spiral lc from nb_gnd moves {y 215 x 15 y 250}}
    }
    variable ground_layer TopMetal2
    variable ground_width 20.0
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

proc floorplan::point {what point} {
    if {[catch {llength $point} count] || $count != 2 || ![string is double -strict [lindex $point 0]] \
        || ![string is double -strict [lindex $point 1]]} {
        error "floorplan: $what point '$point' is not two numbers"
    }
    return $point
}

# a path as parts {x0 y0 x1 y1 inside}, each segment split where it crosses the core's outline,
# inside 1 for a part within the outline; what names the path in an error
proc floorplan::split {what points} {
    variable core
    if {[catch {llength $points} count] || $count < 2} {
        error "floorplan: $what has no path of two points or more"
    }
    lassign $core cx0 cy0 cx1 cy1
    set parts {}
    for {set i 1} {$i < $count} {incr i} {
        lassign [point $what [lindex $points [expr {$i - 1}]]] x0 y0
        lassign [point $what [lindex $points $i]] x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "floorplan: $what bends between [list $x0 $y0] and [list $x1 $y1] within one part"
        }
        if {$x0 == $x1 && $y0 == $y1} {
            error "floorplan: $what has a part of no length at [list $x0 $y0]"
        }
        # the crossings of the core's outline along the segment, in order
        set cuts {0.0 1.0}
        foreach {a0 a1 low high} [list $x0 $x1 $cx0 $cx1 $y0 $y1 $cy0 $cy1] {
            if {$a0 != $a1} {
                foreach edge [list $low $high] {
                    set t [expr {($edge - $a0) / double($a1 - $a0)}]
                    if {$t > 1e-9 && $t < 1 - 1e-9} {
                        lappend cuts $t
                    }
                }
            }
        }
        set cuts [lsort -real -unique $cuts]
        foreach t0 [lrange $cuts 0 end-1] t1 [lrange $cuts 1 end] {
            set a [list [expr {$x0 + $t0 * ($x1 - $x0)}] [expr {$y0 + $t0 * ($y1 - $y0)}]]
            set b [list [expr {$x0 + $t1 * ($x1 - $x0)}] [expr {$y0 + $t1 * ($y1 - $y0)}]]
            set mx [expr {([lindex $a 0] + [lindex $b 0]) / 2.0}]
            set my [expr {([lindex $a 1] + [lindex $b 1]) / 2.0}]
            # a part along the outline itself counts as outside
            set within [expr {$mx > $cx0 && $mx < $cx1 && $my > $cy0 && $my < $cy1}]
            lappend parts [list {*}$a {*}$b $within]
        }
    }
    # neighbours on one line and on one side of the outline make one part
    set merged {}
    foreach part $parts {
        if {[llength $merged]} {
            lassign [lindex $merged end] px0 py0 px1 py1 pin
            lassign $part x0 y0 x1 y1 in
            if {$pin == $in && (($px0 == $px1 && $x0 == $x1 && $px0 == $x0) || ($py0 == $py1 && $y0 == $y1 && $py0 == $y0))} {
                lset merged end [list $px0 $py0 $x1 $y1 $in]
                continue
            }
        }
        lappend merged $part
    }
    return $merged
}

# a spiral's lead as parts {x0 y0 x1 y1 inside}
proc floorplan::lead_parts {name} {
    variable spirals
    if {![dict exists $spirals $name]} {
        error "floorplan: no spiral '$name'"
    }
    set spiral [dict get $spirals $name]
    foreach key {path return from to pins grows} {
        if {![dict exists $spiral $key]} {
            error "floorplan: the lead of $name gives no $key"
        }
    }
    if {[dict get $spiral return] ni {left right}} {
        error "floorplan: the return of $name runs '[dict get $spiral return]', not left or right"
    }
    set points [dict get $spiral path]
    if {[catch {llength $points} count] || $count < 2} {
        error "floorplan: the lead of $name has no path of two points or more"
    }
    if {[set last [lindex $points end]] ne [dict get $spiral pins]} {
        error "floorplan: the lead of $name ends at [list $last], not at its pins [list [dict get $spiral pins]]"
    }
    return [split "the lead of $name" $points]
}

# the unit vector of a part and its normal on the return's side, seen along the part
proc floorplan::normal {part side} {
    lassign $part x0 y0 x1 y1
    set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
    set ux [expr {($x1 - $x0) / $length}]
    set uy [expr {($y1 - $y0) / $length}]
    # left of the direction of travel is the direction turned a quarter anticlockwise
    if {$side eq "left"} {
        return [list $ux $uy [expr {-$uy}] $ux]
    }
    return [list $ux $uy $uy [expr {-$ux}]]
}

# the spiral's lead width: as wide as its turns, at least lead_width
proc floorplan::lead_width {design name} {
    variable lead_width
    lassign [dict get $design $name] kind turn
    return [expr {max($turn, $lead_width)}]
}

# the edge space of a lead part's return conductor, by the kit's rules for its run
proc floorplan::return_space {width part} {
    variable lead_layer
    lassign $part x0 y0 x1 y1
    return [models::routes::least_space $lead_layer $width $width [expr {hypot($x1 - $x0, $y1 - $y0)}]]
}

# where a spiral's ground route starts: at the start of the first part of its lead outside the
# core, on the return's side, the route's near edge the kit's wide-line space from the lead, so
# that it overlaps the return conductor's end and keeps its space where it runs on beside the lead
proc floorplan::ground_start {design name} {
    variable spirals
    variable lead_layer
    variable ground_width
    set width [lead_width $design $name]
    set space [models::routes::least_space $lead_layer $width $ground_width $models::routes::longest]
    foreach part [lead_parts $name] {
        if {![lindex $part 4]} {
            lassign [normal $part [dict get $spirals $name return]] ux uy nx ny
            set offset [expr {$width / 2.0 + $space + $ground_width / 2.0}]
            return [list [expr {[lindex $part 0] + $nx * $offset}] [expr {[lindex $part 1] + $ny * $offset}]]
        }
    }
    error "floorplan: the lead of $name never leaves the core"
}

# a ground route's points from its start beside its spiral's lead to the ground point
proc floorplan::ground_points {design name} {
    variable grounds
    variable ground_point
    if {![dict exists $grounds $name]} {
        error "floorplan: no ground route '$name'"
    }
    set ground [dict get $grounds $name]
    foreach key {spiral from moves} {
        if {![dict exists $ground $key]} {
            error "floorplan: ground route $name gives no $key"
        }
    }
    set moves [dict get $ground moves]
    if {[catch {llength $moves} count] || $count == 0 || $count % 2} {
        error "floorplan: the moves of ground route $name are not axis and value pairs"
    }
    set here [ground_start $design [dict get $ground spiral]]
    set points [list $here]
    foreach {axis value} $moves {
        if {![string is double -strict $value]} {
            error "floorplan: ground route $name moves $axis to '$value', not a number"
        }
        switch $axis {
            x {lset here 0 $value}
            y {lset here 1 $value}
            default {error "floorplan: ground route $name moves along '$axis', not x or y"}
        }
        lappend points $here
    }
    lassign [point "ground" $ground_point] gx gy
    if {abs([lindex $here 0] - $gx) > 1e-9 || abs([lindex $here 1] - $gy) > 1e-9} {
        error "floorplan: ground route $name ends at [list $here], not at the ground point [list $ground_point]"
    }
    return $points
}

# a ground route's straight runs' lengths. A jog shorter than the route's width is counted, as its
# centreline, in the run after it (or before it, at the route's end), since the route model takes
# no run shorter than its width.
proc floorplan::ground_runs {design name} {
    variable ground_width
    set points [ground_points $design $name]
    set merged {}
    set carry 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set length [expr {$carry + hypot([lindex $b 0] - [lindex $a 0], [lindex $b 1] - [lindex $a 1])}]
        if {$length < $ground_width} {
            set carry $length
            continue
        }
        set carry 0.0
        lappend merged $length
    }
    if {$carry > 0} {
        if {![llength $merged]} {
            error "floorplan: ground route $name is shorter than its width"
        }
        lset merged end [expr {[lindex $merged end] + $carry}]
    }
    return $merged
}

# the length of parts inside the core's outline
proc floorplan::inside_of {parts} {
    set total 0.0
    foreach part $parts {
        lassign $part x0 y0 x1 y1 inside
        if {$inside} {
            set total [expr {$total + hypot($x1 - $x0, $y1 - $y0)}]
        }
    }
    return $total
}

# the length of a spiral's lead inside the core's outline
proc floorplan::inside_length {name} {
    return [inside_of [lead_parts $name]]
}

# the route descriptions of a sizing: its spirals' turn widths set the leads' widths, its Q1
# unit count the straps' length; a spiral the design does not have yet has no lead and no ground
# route. A lead's parts inside the core run alone and carry their length as inside; its parts
# outside run beside their return at the kit's least space. Ground routes end at node 0, the
# ground point.
proc floorplan::routes {design stack} {
    variable spirals
    variable lead_layer
    variable grounds
    variable ground_layer
    variable ground_width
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
        set kind [lindex [dict get $design $name] 0]
        set w [lead_width $design $name]
        # the two-turn PCell's pins are on TopMetal1
        set vias {}
        if {$kind eq "inductor3"} {
            set cuts [models::routes::array_cuts $stack TopVia2 [list $w $w]]
            set vias [list TopVia2 $cuts TopVia2 $cuts]
        }
        set parts [lead_parts $name]
        set count [llength $parts]
        set node [dict get $spiral from]
        set index 0
        foreach part $parts {
            incr index
            lassign $part x0 y0 x1 y1 inside
            set label [expr {$count == 1 ? "lead_$name" : "lead_${name}_$index"}]
            set next [expr {$index == $count ? [dict get $spiral to] : "${name}_bend$index"}]
            set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
            set entry [dict create kind route name $label from $node to $next layer $lead_layer length $length width $w]
            if {$inside} {
                dict set entry inside $length
            } else {
                # the return lead at the least space of the kit's rules, TM2.bR over 5 um wide and 50 um long
                dict set entry return [list spacing [return_space $w $part]]
            }
            if {$index == $count && [llength $vias]} {
                dict set entry vias $vias
            }
            lappend result $entry
            set node $next
        }
    }
    dict for {name ground} $grounds {
        if {![dict exists $design [dict get $ground spiral]]} {
            continue
        }
        # a ground route is drawn in lna, over the core where it crosses it, so lna_core's
        # extraction does not hold its capacitance and the model keeps its shunt over its length
        set runs [ground_runs $design $name]
        set count [llength $runs]
        set node [dict get $ground from]
        set index 0
        foreach run $runs {
            incr index
            set label [expr {$count == 1 ? $name : "${name}_$index"}]
            set next [expr {$index == $count ? 0 : "${name}_bend$index"}]
            lappend result [dict create kind route name $label from $node to $next layer $ground_layer \
                length $run width $ground_width]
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
    variable grounds
    variable straps
    variable bank_route
    if {$group eq "bank_base"} {
        return [list [dict get $bank_route from] [dict get $bank_route to]]
    }
    if {[dict exists $straps $group]} {
        return [list [dict get $straps $group from] [dict get $straps $group to]]
    }
    if {[dict exists $grounds $group]} {
        return [list [dict get $grounds $group from] 0]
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

# the box a lead part covers, the return conductor beside it outside the core included
proc floorplan::lead_box {design name part} {
    variable spirals
    lassign $part x0 y0 x1 y1 inside
    set width [lead_width $design $name]
    lassign [normal $part [dict get $spirals $name return]] ux uy nx ny
    set near [expr {-$width / 2.0}]
    set far [expr {$width / 2.0}]
    if {!$inside} {
        set far [expr {$far + [return_space $width $part] + $width}]
    }
    set xs {}
    set ys {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        foreach offset [list $near $far] {
            lappend xs [expr {$x + $nx * $offset}]
            lappend ys [expr {$y + $ny * $offset}]
        }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc floorplan::ground_box {part} {
    variable ground_width
    lassign $part x0 y0 x1 y1
    set half [expr {$ground_width / 2.0}]
    return [list [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] [expr {max($x0, $x1) + $half}] \
        [expr {max($y0, $y1) + $half}]]
}

# the drawn metal of the leads and ground routes: {label spiral kind index last width length box
# inside}, kind lead or ground, last 1 for a route's part that ends at the ground point, inside 1
# for a lead's part inside the core, which runs without its return
proc floorplan::metal {design} {
    variable spirals
    variable grounds
    variable ground_width
    set result {}
    dict for {name spiral} $spirals {
        if {![dict exists $design $name]} {
            continue
        }
        set width [lead_width $design $name]
        set index 0
        foreach part [lead_parts $name] {
            incr index
            lassign $part x0 y0 x1 y1 inside
            lappend result [list "the lead of $name, part $index" $name lead $index 0 $width \
                [expr {hypot($x1 - $x0, $y1 - $y0)}] [lead_box $design $name $part] $inside]
        }
    }
    dict for {name ground} $grounds {
        if {![dict exists $design [dict get $ground spiral]]} {
            continue
        }
        # the route's straight runs, not split at the core's outline
        set points [ground_points $design $name]
        set parts [lmap a [lrange $points 0 end-1] b [lrange $points 1 end] {concat $a $b}]
        set index 0
        foreach part $parts {
            incr index
            lassign $part x0 y0 x1 y1
            lappend result [list "the ground route $name, run $index" [dict get $ground spiral] ground $index \
                [expr {$index == [llength $parts]}] $ground_width [expr {hypot($x1 - $x0, $y1 - $y0)}] [ground_box $part] 0]
        }
    }
    return $result
}

# every marker box clear of the core and of every other by the clearance; every lead part and
# ground route part clear of every marker but its own spiral's by the clearance, and of every
# other spiral's lead and ground route by the kit's least space for the two widths over the
# shorter part's length. Ground routes meet only at the ground point: the parts that end there
# are not measured against each other. A spiral's ground route overlaps its lead's return where
# it takes over from it, so it is measured against its own lead's parts inside the core only, and
# a lead's or route's parts, which join, not against each other. Returns the least gap found, {a b
# gap}, the least by its margin over its pair's least.
proc floorplan::check {design stack} {
    variable core
    variable clearance
    variable lead_layer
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
    set metal [metal $design]
    foreach piece $metal {
        lassign $piece label own kind index last width length box inside
        foreach name $names {
            if {$name ne $own} {
                lappend pairs [list $label "the marker of $name" [gap $box [dict get $boxes $name]]]
            }
        }
    }
    for {set i 0} {$i < [llength $metal]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $metal]} {incr j} {
            lassign [lindex $metal $i] label1 own1 kind1 index1 last1 width1 length1 box1 inside1
            lassign [lindex $metal $j] label2 own2 kind2 index2 last2 width2 length2 box2 inside2
            if {$kind1 eq "ground" && $kind2 eq "ground" && $last1 && $last2} {
                continue
            }
            if {$own1 eq $own2 && ($kind1 eq $kind2 || !($inside1 || $inside2))} {
                continue
            }
            set space [models::routes::least_space $lead_layer $width1 $width2 [expr {min($length1, $length2)}]]
            lappend pairs [list $label1 $label2 [gap $box1 $box2] $space]
        }
    }
    return [least $pairs $clearance]
}

# the pair {a b gap} of least gap, each gap at its pair's least, {a b gap least}, or at the
# clearance where a pair gives none
proc floorplan::least {pairs clearance} {
    if {![llength $pairs]} {
        error "floorplan: no spiral marker to check"
    }
    set least ""
    foreach pair $pairs {
        lassign $pair a b value needed
        if {$needed eq ""} {
            set needed $clearance
        }
        if {![string is double -strict $value]} {
            error "floorplan: gap '$value' of $a to $b is not a number"
        }
        if {![string is double -strict $needed]} {
            error "floorplan: least gap '$needed' of $a to $b is not a number"
        }
        if {$value < $needed - 1e-9} {
            set what [expr {[string match "the *" $a] ? $a : "the marker of $a"}]
            error [format "floorplan: %s is %.2f um from %s, under the %.1f um it needs" $what $value $b $needed]
        }
        if {$least eq "" || $value - $needed < [lindex $least 2] - [lindex $least 3]} {
            set least [list $a $b $value $needed]
        }
    }
    return [lrange $least 0 2]
}
