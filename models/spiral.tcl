namespace eval models::spiral {
    variable frequency 5e9
    # the substrate of the IHP Open PDK's openEMS examples (SG13_Octagon_L2n0): 3.75 um of epitaxy
    # at 5 S/m over 280 um of bulk at 2 S/m, grounded at its back
    variable substrate {epitaxy 3.75 epitaxy_conductivity 5.0 bulk 280.0 bulk_conductivity 2.0 permittivity 11.9}
    variable tc1 3.53e-3
    # the PCell's leads run 30 um from the port plane to the outer turn; a two-turn coil's TopMetal1
    # leads go on under it to the far edge of the inner turn, 30 + 2 w + s in all
    variable lead 30.0
    variable kinds {inductor2 1 inductor3 2}
    # wider turns need slits at their bends and lead joints (Slt.c), and the PCell's fill
    # blockage may not pass 400 um across (GFil.i)
    variable width_range {2.0 20.0}
    variable space_range {2.1 20.0}
    variable outline_limit 400.0
    variable pcell_grid 0.01
}

source [file join [file dirname [file normalize [info script]]] crowding.tcl]

# the inner diameter under which the PCell silently draws a larger coil, as the PCell computes it
proc models::spiral::minimum_diameter {w s turns} {
    set fix {apply {{x} {expr {floor($x / 0.005 + 1e-9) * 0.005}}}}
    set root2 [expr {sqrt(2.0)}]
    if {$turns == 1} {
        return [expr {[{*}$fix [expr {($s + 2 * $w) * (1 + $root2) / 2 + 0.02}]] * 2}]
    }
    set cross [{*}$fix [expr {$w / $root2 + $s / 2.0}]]
    set via [{*}$fix [expr {$s * 0.4143}]]
    return [{*}$fix [expr {($cross + $via + 0.02 + $w) * 2 * (1 + $root2) + 0.01}]]
}

proc models::spiral::on_pcell_grid {what value step} {
    if {abs($value / $step - round($value / $step)) > 1e-6} {
        error "spiral $what $value is off the [expr {round($step * 1000)}] nm step the PCell draws"
    }
}

proc models::spiral::geometry {kind w s d} {
    variable kinds
    variable width_range
    variable space_range
    variable outline_limit
    variable pcell_grid
    if {![dict exists $kinds $kind]} {
        error "spiral kind '$kind' is not one of [join [dict keys $kinds] {, }]"
    }
    set turns [dict get $kinds $kind]
    foreach {what value range} [list w $w $width_range s $s $space_range] {
        if {![string is double -strict $value]} {
            error "spiral $what '$value' is not a number"
        }
        lassign $range low high
        if {$value < $low || $value > $high} {
            error "spiral $what $value is outside $low to $high"
        }
    }
    if {![string is double -strict $d]} {
        error "spiral d '$d' is not a number"
    }
    on_pcell_grid w $w $pcell_grid
    on_pcell_grid s $s 0.005
    on_pcell_grid d $d $pcell_grid
    vias_across $w
    set least [minimum_diameter $w $s $turns]
    if {$d < $least - 1e-6} {
        error "spiral d $d is under the PCell's least [format %.2f $least] for w $w and s $s"
    }
    # the inductor marker is an octagon 30 um clear of the outer turn
    set marker [expr {$d + 2 * $turns * ($s + $w + 0.01) - 2 * $s + 60}]
    if {$marker > $outline_limit + 1e-6} {
        error "spiral d $d makes the inductor marker [format %.2f $marker] um across, over $outline_limit um"
    }

    # turn i has the inner diameter d + 2 i (w + s + 0.01) across the flats
    set tangent [expr {tan(acos(-1) / 8)}]
    set length 0.0
    set centrelines {}
    for {set turn 0} {$turn < $turns} {incr turn} {
        set across [expr {$d + 2 * $turn * ($w + $s + 0.01) + $w}]
        lappend centrelines $across
        set length [expr {$length + 8 * $tangent * $across}]
    }
    set outer [expr {$d + 2 * ($turns - 1) * ($w + $s + 0.01) + 2 * $w}]
    return [dict create kind $kind turns $turns w $w s $s d $d outer $outer length $length centrelines $centrelines \
        across $marker]
}

# TopVia2 cuts across a lead, rounded as the PCell rounds them
proc models::spiral::vias_across {w} {
    set x [expr {($w + 0.06) / 1.96 - 0.5}]
    if {abs($x - floor($x) - 0.5) < 1e-6} {
        error "spiral w $w puts the PCell's TopVia2 count on a rounding tie"
    }
    return [expr {max(int(round($x)), 1)}]
}

# complete elliptic integrals of the first and second kind of parameter m, polynomial fits good to 2e-8
proc models::spiral::elliptic {m} {
    set rest [expr {1.0 - $m}]
    set logarithm [expr {log(1.0 / $rest)}]
    set first [expr {1.38629436112 + $rest * (0.09666344259 + $rest * (0.03590092383 + $rest * (0.03742563713 + $rest * 0.01451196212))) \
        + $logarithm * (0.5 + $rest * (0.12498593597 + $rest * (0.06880248576 + $rest * (0.03328355346 + $rest * 0.00441787012))))}]
    set second [expr {1.0 + $rest * (0.44325141463 + $rest * (0.06260601220 + $rest * (0.04757383546 + $rest * 0.01736506451))) \
        + $logarithm * $rest * (0.24998368310 + $rest * (0.09200180037 + $rest * (0.04069697526 + $rest * 0.00526449639)))}]
    return [list $first $second]
}

# each turn as a circle of the same perimeter: self inductance through the geometric mean distance
# of its section, mutual inductance of two coplanar coaxial circles (radii in um, H)
proc models::spiral::loop {radius width thickness} {
    set distance [expr {0.2235 * ($width + $thickness)}]
    return [expr {4e-7 * acos(-1) * $radius * 1e-6 * (log(8 * $radius / $distance) - 2)}]
}

proc models::spiral::coaxial {inner outer} {
    set m [expr {4.0 * $inner * $outer / (($inner + $outer) * ($inner + $outer))}]
    set k [expr {sqrt($m)}]
    lassign [elliptic $m] first second
    return [expr {4e-7 * acos(-1) * sqrt($inner * $outer) * 1e-6 * ((2 / $k - $k) * $first - 2 / $k * $second)}]
}

proc models::spiral::radius {across} {
    return [expr {8 * tan(acos(-1) / 8) * $across / (2 * acos(-1))}]
}

proc models::spiral::coil_inductance {shape thickness} {
    set w [dict get $shape w]
    set radii [lmap across [dict get $shape centrelines] {radius $across}]
    set total 0.0
    foreach one $radii {
        set total [expr {$total + [loop $one $w $thickness]}]
    }
    for {set i 0} {$i < [llength $radii]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $radii]} {incr j} {
            set total [expr {$total + 2 * [coaxial [lindex $radii $i] [lindex $radii $j]]}]
        }
    }
    return $total
}

# capacitance per um of a line over the silicon, Sakurai and Tamaru's fit for a line over a plane (F/um)
proc models::spiral::line_capacitance {width thickness height permittivity} {
    return [expr {$::models::stack::eps0 * $permittivity * 1e-6 \
        * (1.15 * $width / $height + 2.80 * pow($thickness / $height, 0.222))}]
}

# the silicon under an oxide capacitance: the area it stands for under the conductor, split into
# parts (the two ends of a coil or route), each a disc of its area on the substrate grounded at its
# back. A disc of radius a on a slab of depth h and conductivity sigma has the resistance
# atan(2 h / a) / (2 pi sigma a) to the back, which is 1 / (4 sigma a) on a deep slab and
# h / (pi a^2 sigma) on a thin one; the layers count in series, and the capacitance follows the
# conductance by the silicon's permittivity over its conductivity. Returns the area and the
# conductance and capacitance of all parts side by side.
proc models::spiral::silicon {oxide conductor {parts 2}} {
    variable substrate
    set area [expr {$oxide / ($::models::stack::eps0 * [dict get $conductor permittivity] / ([dict get $conductor height] * 1e-6)) * 1e12}]
    set depth [expr {([dict get $substrate epitaxy] + [dict get $substrate bulk]) * 1e-6}]
    set conductivity [expr {$depth * 1e6 / ([dict get $substrate epitaxy] / [dict get $substrate epitaxy_conductivity] \
        + [dict get $substrate bulk] / [dict get $substrate bulk_conductivity])}]
    set radius [expr {sqrt($area / $parts / acos(-1)) * 1e-6}]
    set conductance [expr {$parts * 2 * acos(-1) * $conductivity * $radius / atan(2 * $depth / $radius)}]
    set capacitance [expr {$conductance * $::models::stack::eps0 * [dict get $substrate permittivity] / $conductivity}]
    return [list $area $conductance $capacitance]
}

# the crowding tables of models/crowding.py at a width, gap and frequency, linear between their
# points and from DC up to the first frequency: the resistance over DC and the change of
# inductance per um (H/um)
proc models::spiral::crowding {table w gap frequency} {
    variable prepared
    if {![info exists prepared($table)]} {
        set data [dict get $models::crowding::tables $table]
        set prepared($table) [prepare_table $data $models::crowding::widths $models::crowding::frequencies]
    }
    return [look_up $prepared($table) $table [list $w $gap $frequency]]
}

# a crowding table's axes and its factor and inductance grids, with DC (factor 1, no change of
# inductance) put before its first frequency
proc models::spiral::prepare_table {data widths frequencies} {
    set axes [list $widths [dict get $data gaps] [list 0.0 {*}$frequencies]]
    set tables {}
    foreach name {factor inductance} dc {1.0 0.0} {
        set rows {}
        foreach row [dict get $data $name] {
            lappend rows [lmap column $row {list $dc {*}$column}]
        }
        lappend tables $rows
    }
    return [list $axes {*}$tables]
}

# the factor and the change of inductance of a prepared table at a point {w gap frequency}
proc models::spiral::look_up {prepared table point} {
    lassign $prepared axes factor inductance
    return [list [interpolate $factor $axes $point $table] [interpolate $inductance $axes $point $table]]
}

proc models::spiral::interpolate {values axes point table} {
    if {[llength $axes] == 0} {
        return $values
    }
    set axis [lindex $axes 0]
    set value [lindex $point 0]
    set last [expr {[llength $axis] - 1}]
    if {$last == 0} {
        return [interpolate [lindex $values 0] [lrange $axes 1 end] [lrange $point 1 end] $table]
    }
    if {$value < [lindex $axis 0] - 1e-9 || $value > [lindex $axis end] + 1e-9} {
        error "crowding table $table holds [lindex $axis 0] to [lindex $axis end], not $value"
    }
    set i 0
    while {$i < $last - 1 && $value > [lindex $axis [expr {$i + 1}]]} {
        incr i
    }
    set low [lindex $axis $i]
    set high [lindex $axis [expr {$i + 1}]]
    set share [expr {($value - $low) / double($high - $low)}]
    set a [interpolate [lindex $values $i] [lrange $axes 1 end] [lrange $point 1 end] $table]
    set b [interpolate [lindex $values [expr {$i + 1}]] [lrange $axes 1 end] [lrange $point 1 end] $table]
    return [expr {$a + $share * ($b - $a)}]
}

# leads: the length drawn from the port plane and the pitch of a two-turn coil's pair, where they
# differ from the PCell's (a measured coil's, say)
proc models::spiral::model {stack kind w s d {frequency ""} {leads {}}} {
    variable lead
    if {$frequency eq ""} {
        set frequency $models::spiral::frequency
    }
    set shape [geometry $kind $w $s $d]
    set turns [dict get $shape turns]
    set top [models::stack::conductor $stack TopMetal2]
    set under [models::stack::conductor $stack TopMetal1]
    set via [models::stack::via $stack TopVia2]
    foreach key [dict keys $leads] {
        if {$key ni {length pitch}} {
            error "spiral lead option '$key' is not length or pitch"
        }
        if {![string is double -strict [dict get $leads $key]] || [dict get $leads $key] <= 0} {
            error "spiral lead $key '[dict get $leads $key]' is not a positive number"
        }
    }

    # leads: TopMetal2 pair for one turn, TopMetal1 pair under the turns for two, whose current
    # leaves at the middle of the TopVia2 array under the inner turn, w / 2 short of the drawn end
    if {$turns == 1} {
        set lead_layer $top
        set drawn [expr {[dict exists $leads length] ? [dict get $leads length] : $lead}]
        set lead_length $drawn
        set pitch [expr {[dict exists $leads pitch] ? [dict get $leads pitch] : $w + $s}]
    } else {
        set lead_layer $under
        set drawn [expr {[dict exists $leads length] ? [dict get $leads length] : $lead + 2 * $w + $s}]
        set lead_length [expr {$drawn - $w / 2.0}]
        set pitch [expr {[dict exists $leads pitch] ? [dict get $leads pitch] : 2 * ($w + $s)}]
    }
    if {$pitch <= $w || $lead_length <= 0} {
        error "spiral leads $drawn um long at pitch $pitch do not fit w $w"
    }
    set lead_name [expr {$turns == 1 ? "tm2_leads" : "tm1_leads"}]
    set lead_thickness [dict get $lead_layer thickness]
    set lead_self [models::routes::bar $lead_length $w $lead_thickness]
    set lead_mutual [models::routes::mutual $lead_length $pitch]
    set coil [coil_inductance $shape [dict get $top thickness]]

    # crowding across each turn and between the turns, and between the leads that carry the
    # current out and back (models/crowding.py)
    if {$turns == 1} {
        lassign [crowding tm2_single $w 0 $frequency] top_factor top_change
        set coil_change [expr {$top_change * [dict get $shape length]}]
    } else {
        lassign [crowding tm2_turns $w $s $frequency] top_factor top_change
        set coil_change [expr {$top_change * [dict get $shape length] / 2}]
    }
    lassign [crowding $lead_name $w [expr {$pitch - $w}] $frequency] lead_factor lead_change
    set lead_inductance [expr {2 * ($lead_self - $lead_mutual) + $lead_change * $lead_length}]
    set inductance [expr {$coil + $coil_change + $lead_inductance}]

    # series resistance at the frequency, TopVia2 arrays at the crossing and at both lead joints
    set coil_dc [expr {[dict get $top sheet] * [dict get $shape length] / $w}]
    set lead_dc [expr {2 * [dict get $lead_layer sheet] * $lead_length / $w}]
    set cuts [vias_across $w]
    set joints [expr {$turns == 1 ? 0 : 4}]
    set via_resistance [expr {$joints * [dict get $via resistance] / ($cuts * $cuts)}]
    set bridge_dc 0.0
    set bridge_factor 1.0
    if {$turns > 1} {
        set bridge [expr {2 * ($w / sqrt(2) + $s / 2.0 + $s * 0.4143 + 0.03) + $w}]
        set bridge_dc [expr {[dict get $under sheet] * $bridge / $w}]
        set bridge_factor [lindex [crowding tm1_single $w 0 $frequency] 0]
    }
    set dc [expr {$coil_dc + $lead_dc + $bridge_dc + $via_resistance}]
    set resistance [expr {$coil_dc * $top_factor + $lead_dc * $lead_factor + $bridge_dc * $bridge_factor + $via_resistance}]

    # shunt: the turns as one band over the silicon, split between the two ends
    set band [expr {$turns * $w + ($turns - 1) * $s}]
    set path [expr {[dict get $shape length] / $turns}]
    set per_um [line_capacitance $band [dict get $top thickness] [dict get $top height] [dict get $top permittivity]]
    set oxide [expr {$per_um * $path}]
    set lead_oxide [expr {2 * $lead_length * [line_capacitance $w $lead_thickness [dict get $lead_layer height] [dict get $lead_layer permittivity]]}]
    set oxide [expr {$oxide + $lead_oxide}]
    lassign [silicon $oxide $top] area silicon_conductance silicon_capacitance

    # overlap of the TopMetal1 leads and bridge under TopMetal2 turns, across the coil
    set series_capacitance 0.0
    if {$turns > 1} {
        set gap [expr {[dict get $top height] - [dict get $under height] - [dict get $under thickness]}]
        set overlap [expr {2 * $w * $w + $w * $w * sqrt(2)}]
        set series_capacitance [expr {$::models::stack::eps0 * [dict get $under permittivity] * $overlap * 1e-12 / ($gap * 1e-6)}]
    }

    set result [dict merge $shape [dict create frequency $frequency inductance $inductance coil $coil \
        coil_change $coil_change lead_length $lead_length lead_pitch $pitch lead_inductance $lead_inductance \
        resistance $resistance dc $dc via_resistance $via_resistance crowding $top_factor oxide $oxide area $area silicon_conductance $silicon_conductance \
        silicon_capacitance $silicon_capacitance series_capacitance $series_capacitance cuts $cuts]]

    # two turns: each half runs once round at the mean diameter, coupled to the other by k
    if {$turns > 1} {
        set mean [expr {([lindex [dict get $shape centrelines] 0] + [lindex [dict get $shape centrelines] end]) / 2.0}]
        set half [loop [radius $mean] $w [dict get $top thickness]]
        set coupling [expr {$coil / (2 * $half) - 1}]
        if {$coupling <= 0 || $coupling >= 1} {
            error "spiral $kind w $w s $s d $d: coupling of the halves $coupling is outside 0 to 1"
        }
        dict set result half $half
        dict set result coupling $coupling
    }
    return $result
}

proc models::spiral::quality {model} {
    return [expr {2 * acos(-1) * [dict get $model frequency] * [dict get $model inductance] / [dict get $model resistance]}]
}

# the oxide and substrate network of one spiral, as C and R lines beside its series branch
proc models::spiral::shunt_lines {model name la lb sub} {
    set lines {}
    foreach side {a b} node [list $la $lb] {
        set inner "${name}_$side"
        lappend lines [format "c${name}ox$side %s %s %.4e" $node $inner [expr {[dict get $model oxide] / 2}]] \
            [format "c${name}si$side %s %s %.4e" $inner $sub [expr {[dict get $model silicon_capacitance] / 2}]] \
            [format "r${name}si$side %s %s %.4e" $inner $sub [expr {2 / [dict get $model silicon_conductance]}]]
    }
    if {[dict get $model series_capacitance] > 0} {
        lappend lines [format "c${name}turns %s %s %.4e" $la $lb [dict get $model series_capacitance]]
    }
    return $lines
}

proc models::spiral::instance {model name la lb lc sub} {
    set size [format "w=%.3fe-6 s=%.3fe-6 d=%.3fe-6 nr_r=%d" [dict get $model w] [dict get $model s] [dict get $model d] [dict get $model turns]]
    if {[dict get $model kind] eq "inductor2"} {
        return "x$name $la $lb $sub inductor2 $size"
    }
    return "x$name $la $lc $lb $sub inductor3 $size"
}
