namespace eval models::spiral {
    variable frequency 5e9
    # the parasitic data gives no substrate, so the silicon under a coil is taken as 50 ohm cm,
    # reached through an effective depth of 20 um (this sets its conductance and capacitance per area)
    variable substrate {resistivity 0.5 depth 20.0 permittivity 11.9}
    variable tc1 3.53e-3
    # the PCell's leads run 30 um from the pin boxes to the outer turn
    variable lead 30.0
    variable kinds {inductor2 1 inductor3 2}
    # wider turns need slits at their bends and lead joints (Slt.c), and the PCell's fill
    # blockage may not pass 400 um across (GFil.i)
    variable width_range {2.0 20.0}
    variable space_range {2.1 20.0}
    variable outline_limit 400.0
    variable pcell_grid 0.01
}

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

# the silicon under an oxide capacitance: the area it stands for under the conductor, and that
# area's conductance and capacitance through the substrate's effective depth
proc models::spiral::silicon {oxide conductor} {
    variable substrate
    set area [expr {$oxide / ($::models::stack::eps0 * [dict get $conductor permittivity] / ([dict get $conductor height] * 1e-6)) * 1e12}]
    set depth [expr {[dict get $substrate depth] * 1e-6}]
    return [list $area [expr {$area * 1e-12 / ([dict get $substrate resistivity] * $depth)}] \
        [expr {$area * 1e-12 * $::models::stack::eps0 * [dict get $substrate permittivity] / $depth}]]
}

proc models::spiral::model {stack kind w s d {frequency ""}} {
    variable lead
    if {$frequency eq ""} {
        set frequency $models::spiral::frequency
    }
    set shape [geometry $kind $w $s $d]
    set turns [dict get $shape turns]
    set top [models::stack::conductor $stack TopMetal2]
    set under [models::stack::conductor $stack TopMetal1]
    set via [models::stack::via $stack TopVia2]

    # leads: TopMetal2 pair for one turn, TopMetal1 pair under the outer turn for two
    if {$turns == 1} {
        set lead_layer $top
        set lead_length $lead
        set pitch [expr {$w + $s}]
    } else {
        set lead_layer $under
        set lead_length [expr {$lead + $w + $s}]
        set pitch [expr {2 * ($w + $s)}]
    }
    set lead_thickness [dict get $lead_layer thickness]
    set lead_self [models::routes::bar $lead_length $w $lead_thickness]
    set lead_mutual [models::routes::mutual $lead_length $pitch]
    set coil [coil_inductance $shape [dict get $top thickness]]
    set inductance [expr {$coil + 2 * ($lead_self - $lead_mutual)}]

    # series resistance at the frequency, TopVia2 arrays at the crossing and at both lead joints
    set top_skin [models::stack::skin [dict get $top sheet] [dict get $top thickness] $frequency]
    set lead_skin [models::stack::skin [dict get $lead_layer sheet] $lead_thickness $frequency]
    set coil_dc [expr {[dict get $top sheet] * [dict get $shape length] / $w}]
    set lead_dc [expr {2 * [dict get $lead_layer sheet] * $lead_length / $w}]
    set cuts [vias_across $w]
    set joints [expr {$turns == 1 ? 0 : 4}]
    set via_resistance [expr {$joints * [dict get $via resistance] / ($cuts * $cuts)}]
    set bridge_dc 0.0
    set bridge_skin 1.0
    if {$turns > 1} {
        set bridge [expr {2 * ($w / sqrt(2) + $s / 2.0 + $s * 0.4143 + 0.03) + $w}]
        set bridge_dc [expr {[dict get $under sheet] * $bridge / $w}]
        set bridge_skin [models::stack::skin [dict get $under sheet] [dict get $under thickness] $frequency]
    }
    set dc [expr {$coil_dc + $lead_dc + $bridge_dc + $via_resistance}]
    set resistance [expr {$coil_dc * $top_skin + $lead_dc * $lead_skin + $bridge_dc * $bridge_skin + $via_resistance}]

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
        lead_inductance [expr {2 * ($lead_self - $lead_mutual)}] resistance $resistance dc $dc via_resistance $via_resistance \
        skin $top_skin oxide $oxide area $area silicon_conductance $silicon_conductance \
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
