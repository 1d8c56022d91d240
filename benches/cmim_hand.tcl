source [file join [file dirname [file normalize [info script]]] mirror_hand.tcl]

namespace eval cmim_hand {
    # cap_cmim in the kit's model library: area term at typical and a perimeter term that no corner moves
    variable area_density 1.5e-15
    variable perimeter_density 40e-18
    variable tolerance 0.01
    variable cells {
        cmim_s {units 4 w 20 l 20 figure c_error_s}
        cmim_l {units 16 w 20 l 20 figure c_error_l}
    }
    variable command {signoff sim signoff/tiles.toml cmim --schematic --corner tt}
}

proc cmim_hand::finite {value} {
    return [mirror_hand::finite $value]
}

proc cmim_hand::positive {what value} {
    if {![finite $value] || $value <= 0} {
        error "$what '$value' is not a positive number"
    }
    return $value
}

# capacitance of the active units and its error against the drawn area times the typical density
proc cmim_hand::hand {units w l} {
    variable area_density
    variable perimeter_density
    if {![string is integer -strict $units] || $units < 1} {
        error "unit count '$units' is not a positive integer"
    }
    positive "unit w" $w
    positive "unit l" $l
    set nominal [expr {$units * $w * $l * $area_density}]
    set capacitance [expr {$nominal + $units * 2 * ($w + $l) * $perimeter_density}]
    return [dict create nominal $nominal capacitance $capacitance error [expr {100.0 * ($capacitance / $nominal - 1.0)}]]
}

proc cmim_hand::figures {text names} {
    return [mirror_hand::figures $text $names]
}

proc cmim_hand::disagreements {rows tolerance} {
    return [mirror_hand::disagreements $rows $tolerance]
}

proc cmim_hand::run {command} {
    return [mirror_hand::run $command]
}

# hand figures against the bench on the schematic netlists at tt
proc cmim_hand::compare_cells {output} {
    variable cells
    set names {}
    dict for {cell row} $cells {
        lappend names [dict get $row figure]
    }
    set bench [figures $output $names]
    set rows [dict create]
    dict for {cell row} $cells {
        set figure [hand [dict get $row units] [dict get $row w] [dict get $row l]]
        dict set rows $cell [dict create hand [dict get $figure error] bench [dict get $bench [dict get $row figure]]]
    }
    return $rows
}
