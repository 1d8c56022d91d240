apply {{} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    foreach file {tiles/tiles.tcl design/rf.tcl design/spice.tcl design/circuit.tcl} {
        uplevel #0 [list source [file join $root $file]]
    }
}}

namespace eval bias {
    # QR's units among Q1's: Q1's emitter count over this ratio
    variable ratio 5
    variable metal_tc 3.53e-3

    # reference core: 1 to 8 junction pair, Vbe/R1 and delta-Vbe/R2 summed in each branch
    variable core {
        qa 4 qb 32
        r1 {1.0 220.61} r2 {1.0 28.22}
        mirror {20 2} cascode_bias {5 2}
        pair {80 2 4} load {10 2} tail {4 4}
        startup_pullup {0.5 110} startup_sense 8 startup_switch {0.5 2}
    }

    # outputs in units of one core branch (w 20 um); QR's 36 carry Q1's current over the ratio
    variable outputs {qr 36 vb2 {2 25} helper 1}

    # the helper's well is its own source, to avoid the body effect that would push QR into saturation
    variable helper {40 0.5 4}
    variable vb2_sink {diode {8 4} sink {8 4} cascode {20 1} resistor {2.0 18.2}}
    # NB's feed and bypass are the ones the LNA's benches stand in (design/circuit.tcl); NB's
    # bypass has a ground port of its own, GNB, for its ground route to the block's ground point
    variable feed $circuit::nb_feed
    variable bypass [list nb $circuit::nb_bypass vb2 {2 5e-12}]
    variable bypass_ground {nb GNB vb2 GND}
}

proc bias::reference_units {sizing} {
    variable ratio
    set units [dict get $sizing units]
    if {$units % $ratio != 0} {
        error "Q1's $units units do not divide by the mirror ratio $ratio"
    }
    return [expr {$units / $ratio}]
}

# Q1's emitter path at DC: the emitter strap, L_e's lead with the lead's return conductor, L_e,
# and L_e's ground route to the block's ground point
proc bias::emitter_path {sizing} {
    set stack [circuit::stack]
    set path [dict create le [dict get [circuit::spiral [dict get $sizing le]] dc]]
    foreach group {lead_le ground_le strap_e} {
        foreach entry [circuit::route_group $sizing $group] {
            dict set path [dict get $entry name] [dict get [models::routes::figures $stack $entry 0] dc]
        }
    }
    return $path
}

proc bias::emitter_resistance {sizing} {
    return [tcl::mathop::+ {*}[dict values [emitter_path $sizing]]]
}

# rsil, whose +3100 ppm/K follows the metal's +3530 ppm/K where rppd's +170 ppm/K would not:
# 7 ohm/sq on the kit's widened w plus 4.5 ohm um at each end
proc bias::copy_size {resistance {w 10.0}} {
    set ends [expr {2 * 4.5 / $w}]
    if {![string is double -strict $resistance] || $resistance <= $ends} {
        error "no rsil of w $w um has '$resistance' ohm"
    }
    set l [tiles::on_grid [expr {($resistance - $ends) * ($w + 0.01) / 7.0}]]
    if {$l < 0.5} {
        error "an rsil of $resistance ohm at w $w um would be $l um long, under the kit's 0.5 um"
    }
    return [list $w $l]
}

proc bias::copy_resistance {size} {
    lassign $size w l
    return [expr {7.0 * $l / ($w + 0.01) + 2 * 4.5 / $w}]
}

proc bias::design {sizing} {
    variable ratio
    variable feed
    set path [emitter_resistance $sizing]
    dict create \
        reference_units [reference_units $sizing] \
        design_current [dict get $sizing current] \
        emitter_path $path \
        copy [copy_size [expr {$ratio * $path}]] \
        feed [circuit::rppd_size $feed] \
        lead [circuit::rppd_size [expr {$ratio * $feed}]]
}
