namespace eval models::routes {
    variable frequency 5e9
    # the metal's temperature coefficient, which rppd cannot copy (design review row 18)
    variable tc1 3.53e-3
    # least width and space of each metal in the kit's layout rules (M1.a/b, M2.a/b to M5.a/b,
    # TM1.a/b, TM2.a/b)
    variable least {
        Metal1 {0.16 0.18} Metal2 {0.20 0.21} Metal3 {0.20 0.21} Metal4 {0.20 0.21}
        Metal5 {0.20 0.21} TopMetal1 {1.64 1.64} TopMetal2 {2.0 2.0}
    }
    # wide-line spaces: {width over, parallel run over, space} (M1.e/f, Mn.e/f, TM2.bR)
    variable wide {
        Metal1 {{0.3 1.0 0.22} {10.0 10.0 0.6}} Metal2 {{0.39 1.0 0.24} {10.0 10.0 0.6}}
        Metal3 {{0.39 1.0 0.24} {10.0 10.0 0.6}} Metal4 {{0.39 1.0 0.24} {10.0 10.0 0.6}}
        Metal5 {{0.39 1.0 0.24} {10.0 10.0 0.6}} TopMetal1 {} TopMetal2 {{5.0 50.0 5.0}}
    }
    # cut space and metal enclosure of each via array in the kit's rules (V1.b1 to V4.b1 for arrays
    # over 3 by 3, V1.c1 endcap; TV1.b, TV1.d; TV2.b, TV2.c and TV2.d); the cut side is the ITF's
    variable cuts {
        Via1 {0.29 0.05} Via2 {0.29 0.05} Via3 {0.29 0.05} Via4 {0.29 0.05}
        TopVia1 {0.42 0.42} TopVia2 {1.06 0.5}
    }
    # a line wider than this needs slits (Slt.c), which the solid bar does not model
    variable widest 30.0
    variable longest 2000.0
    # pieces of a strap row or spine in the energy sum
    variable pieces 40
    variable feeds {end centre both}
    variable most_rows 19
    variable kinds {route strap}
    # the layers whose lines models/crowding.py solves as filaments, and their tables' prefix
    variable solved {TopMetal2 tm2 TopMetal1 tm1}
}

source [file join [file dirname [file normalize [info script]]] crowding_routes.tcl]

# partial self inductance of a straight bar of rectangular section (Grover's formula)
proc models::routes::bar {length width thickness} {
    set perimeter [expr {$width + $thickness}]
    return [expr {2e-7 * $length * 1e-6 * (log(2 * $length / $perimeter) + 0.5 + 0.2235 * $perimeter / $length)}]
}

# mutual inductance of two parallel filaments at distance d, the second starting offset along
# the first's direction: 1e-7 [G(o + l2) - G(o + l2 - l1) - G(o) + G(o - l1)],
# G(z) = z asinh(z / d) - sqrt(z^2 + d^2), even in z
proc models::routes::filament {first second offset distance} {
    set g {apply {{z d} {expr {abs($z) * log(abs($z) / $d + sqrt($z * $z / ($d * $d) + 1)) - sqrt($z * $z + $d * $d)}}}}
    return [expr {1e-7 * 1e-6 * ([{*}$g [expr {$offset + $second}] $distance] \
        - [{*}$g [expr {$offset + $second - $first}] $distance] - [{*}$g $offset $distance] \
        + [{*}$g [expr {$offset - $first}] $distance])}]
}

# two parallel bars of one length side by side
proc models::routes::mutual {length distance} {
    return [filament $length $length 0.0 $distance]
}

# geometric mean distance of the section's own points, taken for collinear pieces of one bar
proc models::routes::section_distance {width thickness} {
    return [expr {0.2235 * ($width + $thickness)}]
}

# geometric mean distance of two thin coplanar strips side by side (widths w1 and w2, centre
# distance D): the mean of ln|x1 - x2| over both, with H(u) = u^2 ln|u| / 2 - 3 u^2 / 4
proc models::routes::strip_distance {first second distance} {
    if {$distance < ($first + $second) / 2.0 - 1e-9} {
        error "strips $first um and $second um wide overlap at $distance um apart"
    }
    set h {apply {{u} {expr {$u == 0 ? 0.0 : $u * $u * log(abs($u)) / 2.0 - 0.75 * $u * $u}}}}
    set a1 [expr {-$first / 2.0}]
    set b1 [expr {$first / 2.0}]
    set a2 [expr {$distance - $second / 2.0}]
    set b2 [expr {$distance + $second / 2.0}]
    set sum [expr {[{*}$h [expr {$b2 - $a1}]] - [{*}$h [expr {$b2 - $b1}]] - [{*}$h [expr {$a2 - $a1}]] \
        + [{*}$h [expr {$a2 - $b1}]]}]
    return [expr {exp($sum / ($first * $second))}]
}

# Neumann's integral of two straight filaments in one plane, each {x0 y0 x1 y1} (um): the inner
# integral in closed form, the outer by 24-point Gauss-Legendre rule on eight spans
proc models::routes::segment_mutual {first second {distance ""}} {
    lassign $first ax ay bx by
    lassign $second cx cy dx dy
    set la [expr {hypot($bx - $ax, $by - $ay)}]
    set lb [expr {hypot($dx - $cx, $dy - $cy)}]
    set ua [list [expr {($bx - $ax) / $la}] [expr {($by - $ay) / $la}]]
    set ub [list [expr {($dx - $cx) / $lb}] [expr {($dy - $cy) / $lb}]]
    set cosine [expr {[lindex $ua 0] * [lindex $ub 0] + [lindex $ua 1] * [lindex $ub 1]}]
    set cross [expr {[lindex $ua 0] * [lindex $ub 1] - [lindex $ua 1] * [lindex $ub 0]}]
    if {abs($cross) < 1e-9} {
        # parallel: the closed form, signed by the sense of the second
        set sense [expr {$cosine > 0 ? 1.0 : -1.0}]
        set offset [expr {($cx - $ax) * [lindex $ua 0] + ($cy - $ay) * [lindex $ua 1]}]
        set end [expr {($dx - $ax) * [lindex $ua 0] + ($dy - $ay) * [lindex $ua 1]}]
        set start [expr {min($offset, $end)}]
        set apart [expr {abs(($cx - $ax) * [lindex $ua 1] - ($cy - $ay) * [lindex $ua 0])}]
        if {$distance ne "" && $apart < $distance} {
            set apart $distance
        }
        if {$apart <= 0} {
            error "collinear filaments need a section distance"
        }
        return [expr {$sense * [filament $la $lb $start $apart]}]
    }
    if {abs($cosine) < 1e-12} {
        return 0.0
    }
    variable gauss
    if {![info exists gauss]} {
        set gauss [gauss_legendre 24]
    }
    set spans 8
    set sum 0.0
    for {set k 0} {$k < $spans} {incr k} {
        foreach {node weight} $gauss {
            set s [expr {$la * ($k + (1 + $node) / 2.0) / $spans}]
            set px [expr {$ax + [lindex $ua 0] * $s - $cx}]
            set py [expr {$ay + [lindex $ua 1] * $s - $cy}]
            set along [expr {$px * [lindex $ub 0] + $py * [lindex $ub 1]}]
            set square [expr {max($px * $px + $py * $py - $along * $along, 0.0)}]
            set top [rise [expr {$lb - $along}] $square]
            set bottom [rise [expr {-$along}] $square]
            if {$bottom <= 0 || $top <= 0} {
                error "filaments meet inside their spans"
            }
            set sum [expr {$sum + $weight * $la / (2.0 * $spans) * log($top / $bottom)}]
        }
    }
    return [expr {1e-7 * 1e-6 * $cosine * $sum}]
}

# z + sqrt(z^2 + h^2) without the cancellation where z is negative
proc models::routes::rise {z square} {
    if {$z >= 0} {
        return [expr {$z + sqrt($z * $z + $square)}]
    }
    return [expr {$square / (-$z + sqrt($z * $z + $square))}]
}

proc models::routes::gauss_legendre {count} {
    set result {}
    for {set i 1} {$i <= $count} {incr i} {
        set x [expr {cos(acos(-1) * ($i - 0.25) / ($count + 0.5))}]
        for {set iteration 0} {$iteration < 100} {incr iteration} {
            set p0 1.0
            set p1 $x
            for {set k 2} {$k <= $count} {incr k} {
                set p2 [expr {((2 * $k - 1) * $x * $p1 - ($k - 1) * $p0) / $k}]
                set p0 $p1
                set p1 $p2
            }
            set slope [expr {$count * ($x * $p1 - $p0) / ($x * $x - 1)}]
            set step [expr {$p1 / $slope}]
            set x [expr {$x - $step}]
            if {abs($step) < 1e-15} {
                break
            }
        }
        lappend result $x [expr {2.0 / ((1 - $x * $x) * $slope * $slope)}]
    }
    return $result
}

# inductance of a closed or open path of straight bars in one plane, each {x0 y0 x1 y1}, one
# width and thickness, carrying one current: every bar's self term and every pair's mutual term
proc models::routes::path_inductance {bars width thickness} {
    set total 0.0
    set count [llength $bars]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $bars $i] x0 y0 x1 y1
        set total [expr {$total + [bar [expr {hypot($x1 - $x0, $y1 - $y0)}] $width $thickness]}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set total [expr {$total + 2 * [segment_mutual [lindex $bars $i] [lindex $bars $j] \
                [section_distance $width $thickness]]}]
        }
    }
    return $total
}

# an octagonal loop of one turn, its centreline the given distance across the flats, opened at
# its lower flat between two parallel leads at a pitch that run down for a length: the path of
# bars from one lead's end round the loop to the other's
proc models::routes::octagon_loop {across pitch lead} {
    number "loop across" $across 1.0 1000.0
    set flat [expr {$across * tan(acos(-1) / 8)}]
    number "loop lead pitch" $pitch 0.0 [expr {$flat - 1e-6}]
    number "loop lead length" $lead 0.0 1000.0
    set corner [expr {$across / 2 / cos(acos(-1) / 8)}]
    set bottom [expr {-$across / 2.0}]
    set points [list [list [expr {-$pitch / 2.0}] [expr {$bottom - $lead}]] [list [expr {-$pitch / 2.0}] $bottom]]
    foreach degrees {247.5 202.5 157.5 112.5 67.5 22.5 337.5 292.5} {
        set angle [expr {$degrees * acos(-1) / 180}]
        lappend points [list [expr {$corner * cos($angle)}] [expr {$corner * sin($angle)}]]
    }
    lappend points [list [expr {$pitch / 2.0}] $bottom] [list [expr {$pitch / 2.0}] [expr {$bottom - $lead}]]
    set bars {}
    foreach start [lrange $points 0 end-1] end [lrange $points 1 end] {
        if {hypot([lindex $end 0] - [lindex $start 0], [lindex $end 1] - [lindex $start 1]) > 1e-9} {
            lappend bars [concat $start $end]
        }
    }
    return $bars
}

proc models::routes::path_length {bars} {
    set total 0.0
    foreach bar $bars {
        lassign $bar x0 y0 x1 y1
        set total [expr {$total + hypot($x1 - $x0, $y1 - $y0)}]
    }
    return $total
}

proc models::routes::metal {stack layer} {
    variable least
    if {![dict exists $least $layer]} {
        error "route layer '$layer' is not one of [join [dict keys $least] {, }]"
    }
    return [models::stack::conductor $stack $layer]
}

proc models::routes::number {what value low high} {
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    if {$value < $low || $value > $high} {
        error "$what $value is outside $low to $high"
    }
    return $value
}

proc models::routes::check_line {layer length width} {
    variable least
    variable widest
    variable longest
    number "$layer width" $width [lindex [dict get $least $layer] 0] $widest
    number "$layer length" $length $width $longest
}

# least edge space the kit's rules ask of two parallel lines on a layer
proc models::routes::least_space {layer width other run} {
    variable least
    variable wide
    set space [lindex [dict get $least $layer] 1]
    foreach rule [dict get $wide $layer] {
        lassign $rule over parallel needed
        if {max($width, $other) > $over && $run > $parallel} {
            set space [expr {max($space, $needed)}]
        }
    }
    return $space
}

# sheet resistance times squares, and the slab's skin factor at the frequency
proc models::routes::resistance {stack layer length width frequency} {
    set conductor [metal $stack $layer]
    set dc [expr {[dict get $conductor sheet] * $length / $width}]
    return [list $dc [expr {$dc * [models::stack::skin [dict get $conductor sheet] [dict get $conductor thickness] $frequency]}]]
}

# cuts of a via array in a landing of two sides, at the kit's space and enclosure
proc models::routes::array_cuts {stack name landing} {
    variable cuts
    if {![dict exists $cuts $name]} {
        error "via '$name' is not one of [join [dict keys $cuts] {, }]"
    }
    lassign [dict get $cuts $name] space enclosure
    set side [expr {sqrt([dict get [models::stack::via $stack $name] area])}]
    set count 1
    foreach length $landing {
        set across [expr {int(floor(($length - 2 * $enclosure + $space) / ($side + $space) + 1e-9))}]
        set count [expr {$count * max($across, 0)}]
    }
    return $count
}

# via arrays in a path, {name cuts ...}, each in a landing {a b} (um): each cut's resistance over
# the count, and the column's rise between its two metals as a vertical bar of the landing's section
proc models::routes::via_figures {stack vias landing} {
    if {[llength $vias] % 2} {
        error "vias '$vias' are not name and cut-count pairs"
    }
    lassign $landing a b
    set resistance 0.0
    set inductance 0.0
    foreach {name cuts} $vias {
        set via [models::stack::via $stack $name]
        if {![string is integer -strict $cuts] || $cuts < 1} {
            error "via $name cut count '$cuts' is not a positive integer"
        }
        set most [array_cuts $stack $name $landing]
        if {$cuts > $most} {
            error "$cuts $name cuts do not fit in a $a um by $b um landing, which takes $most"
        }
        set lower [models::stack::conductor $stack [dict get $via from]]
        set upper [models::stack::conductor $stack [dict get $via to]]
        set rise [expr {[dict get $upper height] - [dict get $lower height] - [dict get $lower thickness]}]
        if {$rise <= 0} {
            error "via $name has no height between [dict get $via from] and [dict get $via to]"
        }
        set resistance [expr {$resistance + [dict get $via resistance] / $cuts}]
        set inductance [expr {$inductance + [bar $rise $a $b]}]
    }
    return [list $inductance $resistance]
}

# the figures of a route or strap with the vias in series
proc models::routes::totals {result inductance dc ac via_l via_r frequency} {
    return [dict merge $result [dict create inductance $inductance dc [expr {$dc + $via_r}] \
        resistance [expr {$ac + $via_r}] via_inductance $via_l via_resistance $via_r frequency $frequency]]
}

# a straight route and, when given, its parallel return path: loop L, and R at DC and at the
# frequency (route, return and vias in series). On a layer of the filament tables the crowding
# across the line, and between the line and its return, comes from models/crowding.py; on the
# thin metals, under a skin depth thick, the slab's factor stands. inside is the length drawn
# inside lna_core, whose extraction gives its capacitance, so the shunt covers the rest only.
proc models::routes::straight {stack layer length width {vias {}} {back_path {}} {frequency ""} {inside 0}} {
    variable solved
    if {$frequency eq ""} {
        set frequency $models::routes::frequency
    }
    metal $stack $layer
    check_line $layer $length $width
    number "length inside the core" $inside 0.0 $length
    set thickness [dict get [metal $stack $layer] thickness]
    set self [bar $length $width $thickness]
    lassign [resistance $stack $layer $length $width $frequency] dc ac
    lassign [via_figures $stack $vias [list $width $width]] via_l via_r
    set filaments [dict exists $solved $layer]
    set result [dict create self $self mutual 0.0 return_self 0.0 crowding_change 0.0 \
        solution [expr {$filaments ? "filaments" : "slab"}] inside $inside]
    set inductance [expr {$self + $via_l}]
    if {[llength $back_path]} {
        set back [return_path $back_path $layer $width]
        set back_layer [dict get $back layer]
        set back_width [dict get $back width]
        set spacing [dict get $back spacing]
        if {$back_layer ne $layer} {
            error "a return path on $back_layer beside a route on $layer is not modelled (one plane only)"
        }
        check_line $back_layer $length $back_width
        set needed [least_space $layer $width $back_width $length]
        if {$spacing < $needed - 1e-9} {
            error "return path $spacing um from a $width um $layer route over $length um is under the kit's $needed um"
        }
        set centre [expr {$spacing + ($width + $back_width) / 2.0}]
        set apart [strip_distance $width $back_width $centre]
        set back_self [bar $length $back_width $thickness]
        set coupling [filament $length $length 0.0 $apart]
        lassign [resistance $stack $back_layer $length $back_width $frequency] back_dc back_ac
        set inductance [expr {$inductance + $back_self - 2 * $coupling}]
        set dc [expr {$dc + $back_dc}]
        if {$filaments} {
            if {abs($back_width - $width) > 1e-9} {
                error "a $back_width um return beside a $width um $layer route is not in the filament tables, which hold equal widths"
            }
            lassign [crowding [dict get $solved $layer]_route_leads $width $spacing $frequency] factor change
            set ac [expr {$dc * $factor}]
            set inductance [expr {$inductance + $change * $length}]
            dict set result crowding_change [expr {$change * $length}]
        } else {
            set ac [expr {$ac + $back_ac}]
        }
        dict set result mutual $coupling
        dict set result return_self $back_self
        dict set result distance $apart
    } elseif {$filaments} {
        lassign [crowding [dict get $solved $layer]_route_single $width 0 $frequency] factor change
        set ac [expr {$dc * $factor}]
        set inductance [expr {$inductance + $change * $length}]
        dict set result crowding_change [expr {$change * $length}]
    }

    # the route's own line over the silicon outside the core, as the spiral model takes its turns;
    # a return lead sits at an AC ground
    set conductor [metal $stack $layer]
    set oxide [expr {($length - $inside) * [models::spiral::line_capacitance $width $thickness [dict get $conductor height] \
        [dict get $conductor permittivity]]}]
    if {$oxide > 0} {
        lassign [models::spiral::silicon $oxide $conductor] area conductance capacitance
    } else {
        lassign {0.0 0.0 0.0} area conductance capacitance
    }
    dict set result oxide $oxide
    dict set result silicon_conductance $conductance
    dict set result silicon_capacitance $capacitance
    dict set result series_capacitance 0.0
    return [totals $result $inductance $dc $ac $via_l $via_r $frequency]
}

# the route tables of models/crowding.py at a width, gap and frequency, linear between their
# points and from DC up to their first frequency: the resistance over DC and the change of
# inductance per um (H/um)
proc models::routes::crowding {table w gap frequency} {
    variable prepared
    if {![info exists prepared($table)]} {
        if {![dict exists $models::crowding::route_tables $table]} {
            error "there is no route crowding table '$table'"
        }
        set data [dict get $models::crowding::route_tables $table]
        set prepared($table) [models::spiral::prepare_table $data [dict get $data widths] [dict get $data frequencies]]
    }
    foreach value [list $w $gap $frequency] {
        if {![string is double -strict $value]} {
            error "crowding table $table has no point at '$value'"
        }
    }
    return [models::spiral::look_up $prepared($table) $table [list $w $gap $frequency]]
}

proc models::routes::return_path {description layer width} {
    if {[llength $description] % 2} {
        error "return path '$description' is not key and value pairs"
    }
    set result [dict create layer $layer width $width]
    foreach {key value} $description {
        if {$key ni {layer width spacing}} {
            error "return path key '$key' is not one of layer, width, spacing"
        }
        dict set result $key $value
    }
    if {![dict exists $result spacing]} {
        error "return path '$description' gives no spacing"
    }
    number "return path spacing" [dict get $result spacing] 0.0 1000.0
    if {[dict get $result spacing] <= 0} {
        error "return path spacing [dict get $result spacing] is not positive"
    }
    return $result
}

# current along a strap of unit feed current at x (0 to length), signed along +x
proc models::routes::profile {feed length x} {
    set u [expr {$x / $length}]
    switch $feed {
        end {
            return [expr {1.0 - $u}]
        }
        centre {
            return [expr {$u < 0.5 ? -$u : 1.0 - $u}]
        }
        both {
            return [expr {0.5 - $u}]
        }
    }
    error "strap feed '$feed' is not one of end, centre, both"
}

# pieces of one row at height y, each {x0 y length current} with the current at its middle
proc models::routes::row_pieces {feed length y scale} {
    variable pieces
    set step [expr {$length / double($pieces)}]
    set result {}
    for {set k 0} {$k < $pieces} {incr k} {
        set x0 [expr {$k * $step}]
        set middle [expr {$x0 + $step / 2}]
        set current [expr {$scale * [profile $feed $length $middle]}]
        lappend result [list $x0 $y $step $current]
    }
    return $result
}

# magnetic energy sum over pieces along x, every piece of one section: L = sum I_i I_j M_ij, the
# pieces of one line taken as filaments at the section's mean distance, their own terms too, so
# that the sum for one current is the whole line's at any piece count
proc models::routes::energy {pieces width thickness} {
    set near [section_distance $width $thickness]
    set total 0.0
    set count [llength $pieces]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $pieces $i] xi yi li ii
        set total [expr {$total + $ii * $ii * [filament $li $li 0.0 $near]}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $pieces $j] xj yj lj ij
            set apart [expr {max(abs($yj - $yi), $near)}]
            set total [expr {$total + 2 * $ii * $ij * [filament $li $lj [expr {$xj - $xi}] $apart]}]
        }
    }
    return $total
}

# dissipation of the linear profile in each piece, exact for the piecewise linear current
proc models::routes::dissipation {feed length width sheet scale} {
    variable pieces
    set step [expr {$length / double($pieces)}]
    set total 0.0
    for {set k 0} {$k < $pieces} {incr k} {
        set a [expr {$scale * [profile $feed $length [expr {$k * $step + 1e-12 * $length}]]}]
        set b [expr {$scale * [profile $feed $length [expr {($k + 1) * $step - 1e-12 * $length}]]}]
        set total [expr {$total + $sheet * $step / $width * ($a * $a + $a * $b + $b * $b) / 3.0}]
    }
    return $total
}

# a strap: one row, or rows parallel at a pitch fed at their feed points by a spine across them
# (fed at its own centre, each row's tap taking an equal share); vias at the feed carry the whole
# current, tap vias each row's share
proc models::routes::strap {stack layer length width feed {vias {}} {rows 1} {pitch 0} {spine {}} {tap_vias {}} {frequency ""}} {
    variable feeds
    variable most_rows
    if {$frequency eq ""} {
        set frequency $models::routes::frequency
    }
    if {$feed ni $feeds} {
        error "strap feed '$feed' is not one of [join $feeds {, }]"
    }
    set conductor [metal $stack $layer]
    check_line $layer $length $width
    if {![string is integer -strict $rows] || $rows < 1 || $rows > $most_rows} {
        error "strap rows '$rows' is not an integer from 1 to $most_rows"
    }
    set thickness [dict get $conductor thickness]
    set skin [models::stack::skin [dict get $conductor sheet] $thickness $frequency]
    set share [expr {1.0 / $rows}]
    set pieces {}
    if {$rows > 1} {
        if {$rows % 2 == 0} {
            error "a strap of $rows rows has no centre row for the spine's feed; give an odd count"
        }
        if {$feed ne "centre"} {
            error "rows of a strap are joined at their centres; feed '$feed' is not modelled"
        }
        number "strap row pitch" $pitch [expr {$width + [least_space $layer $width $width $length]}] 1000.0
        if {![llength $spine]} {
            error "a strap of $rows rows needs a spine"
        }
    } elseif {[llength $spine] || [llength $tap_vias]} {
        error "a spine or tap vias belong to a strap of several rows"
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend pieces {*}[row_pieces $feed $length [expr {$row * $pitch}] $share]
    }
    set inductance [energy $pieces $width $thickness]
    set dc [expr {$rows * [dissipation $feed $length $width [dict get $conductor sheet] $share]}]
    set ac [expr {$dc * $skin}]
    set result [dict create rows_inductance $inductance rows_resistance $ac]
    if {$rows > 1} {
        if {[llength $spine] % 2} {
            error "spine '$spine' is not key and value pairs"
        }
        foreach key {layer width} {
            if {![dict exists $spine $key]} {
                error "spine '$spine' gives no $key"
            }
        }
        dict for {key value} $spine {
            if {$key ni {layer width}} {
                error "spine key '$key' is not one of layer, width"
            }
        }
        set spine_layer [dict get $spine layer]
        set spine_width [dict get $spine width]
        set spine_metal [metal $stack $spine_layer]
        set span [expr {($rows - 1) * $pitch}]
        check_line $spine_layer $span $spine_width
        # the spine's pieces between taps carry the shares of the rows beyond them, outward from its centre
        set middle [expr {$span / 2.0}]
        set spine_pieces {}
        set spine_dc 0.0
        for {set row 0} {$row < $rows - 1} {incr row} {
            set y0 [expr {$row * $pitch}]
            set y1 [expr {$y0 + $pitch}]
            set centre [expr {($y0 + $y1) / 2}]
            if {$centre < $middle} {
                set beyond [expr {$row + 1}]
                set current [expr {-$beyond * $share}]
            } else {
                set beyond [expr {$rows - 1 - $row}]
                set current [expr {$beyond * $share}]
            }
            lappend spine_pieces [list $y0 0.0 $pitch $current]
            set spine_dc [expr {$spine_dc + [dict get $spine_metal sheet] * $pitch / $spine_width * $current * $current}]
        }
        set spine_thickness [dict get $spine_metal thickness]
        set spine_l [energy $spine_pieces $spine_width $spine_thickness]
        set spine_skin [models::stack::skin [dict get $spine_metal sheet] $spine_thickness $frequency]
        lassign [via_figures $stack $tap_vias [list $width $spine_width]] tap_l tap_r
        # each tap's column carries one row's share
        set inductance [expr {$inductance + $spine_l + $tap_l * $rows * $share * $share}]
        set dc [expr {$dc + $spine_dc + $tap_r * $rows * $share * $share}]
        set ac [expr {$ac + $spine_dc * $spine_skin + $tap_r * $rows * $share * $share}]
        dict set result spine_inductance $spine_l
        dict set result tap_inductance [expr {$tap_l / $rows}]
        dict set result tap_resistance [expr {$tap_r / $rows}]
        set feed_width $spine_width
    } else {
        set feed_width $width
    }
    lassign [via_figures $stack $vias [list $feed_width $feed_width]] via_l via_r
    return [totals $result [expr {$inductance + $via_l}] $dc $ac $via_l $via_r $frequency]
}

# one description a line: KIND NAME key value ..., KIND route or strap, '#' comments
#   route NAME from NODE to NODE layer LAYER length L width W ?vias {VIA CUTS ...}? ?return {spacing S ?width W? ?layer LAYER?}?
#   strap NAME from NODE to NODE layer LAYER length L width W feed end|centre|both ?vias {...}?
#         ?rows R pitch P spine {layer LAYER width W} tap_vias {...}?
proc models::routes::parse {text {source description}} {
    variable kinds
    set keys {
        route {required {from to layer length width} optional {vias return inside}}
        strap {required {from to layer length width feed} optional {vias rows pitch spine tap_vias}}
    }
    set result {}
    set names {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count < 2} {
            error "$source line $number: unparsed '$line'"
        }
        set kind [lindex $line 0]
        set name [lindex $line 1]
        if {$kind ni $kinds} {
            error "$source line $number: kind '$kind' is not one of [join $kinds {, }]"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "$source line $number: name '$name' is not a plain word"
        }
        if {$name in $names} {
            error "$source line $number: route $name is described twice"
        }
        set rest [lrange $line 2 end]
        if {[llength $rest] % 2} {
            error "$source line $number: route $name has a key without a value"
        }
        set entry [dict create kind $kind name $name]
        set allowed [concat [dict get $keys $kind required] [dict get $keys $kind optional]]
        foreach {key value} $rest {
            if {$key ni $allowed} {
                error "$source line $number: $kind $name has an unknown key '$key'"
            }
            if {[dict exists $entry $key]} {
                error "$source line $number: $kind $name gives $key twice"
            }
            dict set entry $key $value
        }
        foreach key [dict get $keys $kind required] {
            if {![dict exists $entry $key]} {
                error "$source line $number: $kind $name gives no $key"
            }
        }
        foreach key {from to} {
            if {![regexp {^[A-Za-z0-9_]+$} [dict get $entry $key]]} {
                error "$source line $number: $kind $name node '[dict get $entry $key]' is not a plain word"
            }
        }
        if {[dict get $entry from] eq [dict get $entry to]} {
            error "$source line $number: $kind $name runs from [dict get $entry from] to itself"
        }
        lappend names $name
        lappend result $entry
    }
    if {![llength $result]} {
        error "$source describes no route"
    }
    return $result
}

proc models::routes::read {path} {
    if {![file readable $path]} {
        error "route description $path is missing"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# one description as a line of the format above
proc models::routes::format_line {entry} {
    set words [list [dict get $entry kind] [dict get $entry name]]
    dict for {key value} $entry {
        if {$key ni {kind name}} {
            lappend words $key $value
        }
    }
    return $words
}

# L and R of one description at the frequency
proc models::routes::figures {stack entry {frequency ""}} {
    set get {apply {{entry key default} {expr {[dict exists $entry $key] ? [dict get $entry $key] : $default}}}}
    switch [dict get $entry kind] {
        route {
            set result [straight $stack [dict get $entry layer] [dict get $entry length] [dict get $entry width] \
                [{*}$get $entry vias {}] [{*}$get $entry return {}] $frequency [{*}$get $entry inside 0]]
        }
        strap {
            set result [strap $stack [dict get $entry layer] [dict get $entry length] [dict get $entry width] \
                [dict get $entry feed] [{*}$get $entry vias {}] [{*}$get $entry rows 1] [{*}$get $entry pitch 0] \
                [{*}$get $entry spine {}] [{*}$get $entry tap_vias {}] $frequency]
        }
    }
    return $result
}

# series L and R elements of a list of descriptions for a bench or an own netlist, with the
# metal's temperature coefficient, and a route's shunt to the substrate node sub
proc models::routes::elements {stack entries {frequency ""} {sub 0}} {
    set lines {}
    foreach entry $entries {
        set name [dict get $entry name]
        set result [figures $stack $entry $frequency]
        lappend lines {*}[series_lines $name [dict get $entry from] [dict get $entry to] [dict get $result inductance] \
            [dict get $result resistance] [dict get $result dc] [dict get $result frequency]]
        if {[dict exists $result oxide] && [dict get $result oxide] > 0} {
            lappend lines {*}[models::spiral::shunt_lines $result route_$name [dict get $entry from] [dict get $entry to] $sub]
        }
    }
    distinct $entries $lines
    return $lines
}

# one route's series elements: R is the DC figure in series with R_x parallel to L_x, omega L_x =
# R_x = 2 (R - R_dc) at the frequency, and L less (R - R_dc) / omega, so that the branch gives R
# and L at the frequency and R_dc at DC; a route without crowding is L and R_dc alone
proc models::routes::series_lines {name from to inductance resistance dc frequency} {
    variable tc1
    set omega [expr {2 * acos(-1) * $frequency}]
    set extra [expr {$resistance - $dc}]
    if {$extra < -1e-12} {
        error "route $name has $resistance ohm at the frequency, under its $dc ohm at DC"
    }
    if {$extra <= 1e-12 || $omega <= 0} {
        return [list [format "lroute_%s %s route_%s %.5e" $name $from $name $inductance] \
            [format "rroute_%s route_%s %s %.5e tc1=%g" $name $name $to $dc $tc1]]
    }
    set series [expr {$inductance - $extra / $omega}]
    if {$series <= 0} {
        error "route $name: its [format %.3g $inductance] H less the crowding term leaves no series inductance"
    }
    return [list [format "lroute_%s %s route_%s %.5e" $name $from $name $series] \
        [format "rroute_%s route_%s route_%s_x %.5e tc1=%g" $name $name $name $dc $tc1] \
        [format "rroute_%s_x route_%s_x %s %.5e tc1=%g" $name $name $to [expr {2 * $extra}] $tc1] \
        [format "lroute_%s_x route_%s_x %s %.5e" $name $name $to [expr {2 * $extra / $omega}]]]
}

# names made from route names can meet (a route x_a beside a route x, or a node called route_x),
# so every element and every route's own node must be its alone
proc models::routes::distinct {entries lines} {
    set outside {}
    set inner {}
    foreach entry $entries {
        lappend outside [dict get $entry from] [dict get $entry to]
        set name [dict get $entry name]
        lappend inner route_$name
        lappend inner route_${name}_x
        if {[dict get $entry kind] eq "route"} {
            lappend inner route_${name}_a route_${name}_b
        }
    }
    set seen {}
    foreach node $inner {
        if {$node in $seen || $node in $outside} {
            error "route elements: node $node stands for two things"
        }
        lappend seen $node
    }
    set seen {}
    foreach line $lines {
        set element [lindex $line 0]
        if {$element in $seen} {
            error "route elements: $element is written twice"
        }
        lappend seen $element
    }
}
