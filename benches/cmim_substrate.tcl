# PLUS and MINUS of a cmim cell to the substrate and to DUM, read from the netlist that
# `signoff extract` writes, and MINUS to the substrate against a hand figure from the kit's ITF
# stack and the drawn geometry (Sakurai's line over a plane: area 1.15 w / h and fringe
# 2.80 (t / h)^0.222 per unit length, both times the oxide's permittivity)

source [file join [file dirname [file normalize [info script]]] .. tiles tiles.tcl]

namespace eval cmim_substrate {
    # the hand figure ignores the shielding by the neighbouring dummies and the Metal4 ring under
    # the plate's margin, so it is held to 35 %, which a doubled or halved figure still fails
    variable tolerance 0.35
    variable epsilon0 8.854e-18
}

# capacitances between the ports and the substrate, in F, from a flat extracted netlist
proc cmim_substrate::read_extracted {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set inside 0
    set found 0
    set result [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match c* $first]} {
            if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]] || [lindex $words 3] < 0} {
                error "$path: unparsed capacitor line '[string trim $line]'"
            }
            lassign $words - a b value
            set key [join [lsort [list [string map {untied_substrate SUB} $a] [string map {untied_substrate SUB} $b]]] -]
            dict set result $key [expr {[expr {[dict exists $result $key] ? [dict get $result $key] : 0.0}] + $value}]
        }
    }
    if {$found != 1} {
        error "$path holds no subcircuit $cell"
    }
    foreach key {MINUS-SUB PLUS-SUB DUM-MINUS DUM-PLUS} {
        if {![dict exists $result $key]} {
            error "$path gives $cell no capacitance $key"
        }
    }
    return $result
}

# line of width w, length l, thickness t at height h over the silicon, in F
proc cmim_substrate::line {width length thickness height permittivity} {
    variable epsilon0
    foreach {name value} [list width $width length $length thickness $thickness height $height permittivity $permittivity] {
        tiles::number "line $name" $value 1e-6 1e6
    }
    set per_um [expr {$epsilon0 * $permittivity * (1.15 * $width / $height + 2.80 * pow($thickness / $height, 0.222))}]
    return [expr {$per_um * $length}]
}

# square bottom plate on Metal5 (area over h, fringe along half the perimeter each way) and the
# Metal4 lead from its lower edge to the lead's end
proc cmim_substrate::hand {plan stack} {
    variable epsilon0
    set drawn [tiles::cmim::shapes $plan]
    set mim [tiles::cmim::mim_box $plan [tiles::cmim::unit_at $plan 1 1]]
    lassign [tiles::size [tiles::grow $mim $tiles::cmim::metal5_margin]] width height
    set metal5 [models::stack::conductor $stack Metal5]
    set metal4 [models::stack::conductor $stack Metal4]
    set plate [expr {$epsilon0 * [dict get $metal5 permittivity] * (1.15 * $width * $height / [dict get $metal5 height]
        + 2.80 * pow([dict get $metal5 thickness] / [dict get $metal5 height], 0.222) * ($width + $height))}]
    lassign [tiles::size [dict get $drawn lead]] lead_width lead_length
    set lead [line $lead_width $lead_length [dict get $metal4 thickness] [dict get $metal4 height] [dict get $metal4 permittivity]]
    return [expr {$plate + $lead}]
}

proc cmim_substrate::agrees {hand extracted} {
    variable tolerance
    foreach {name value} [list hand $hand extracted $extracted] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name figure '$value' is not a positive number"
        }
    }
    return [expr {abs($extracted - $hand) <= $tolerance * $hand}]
}

proc cmim_substrate::report {cells arguments} {
    set stack [models::stack::load [models::stack::kit_path]]
    set lines {}
    set failed {}
    foreach cell $cells {
        if {![dict exists $arguments $cell]} {
            error "no plan for $cell"
        }
        set plan [tiles::cmim::plan [dict get $arguments $cell]]
        set figures [read_extracted [file join build extracted $cell.spice] $cell]
        set hand [hand $plan $stack]
        set minus [dict get $figures MINUS-SUB]
        # the plan's nominal is in pF
        set capacitance [expr {[dict get $plan nominal] * 1e-12}]
        lappend lines [format "%s: PLUS to substrate %.2f fF, MINUS to substrate %.2f fF (hand %.2f fF), PLUS to DUM %.2f fF, MINUS to DUM %.2f fF, against %.1f fF between the plates" \
            $cell [expr {[dict get $figures PLUS-SUB] * 1e15}] [expr {$minus * 1e15}] [expr {$hand * 1e15}] \
            [expr {[dict get $figures DUM-PLUS] * 1e15}] [expr {[dict get $figures DUM-MINUS] * 1e15}] [expr {$capacitance * 1e15}]]
        if {![agrees $hand $minus]} {
            lappend failed $cell
        }
    }
    return [list $lines $failed]
}

# the plan of each cell, read from its cell script
proc cmim_substrate::cell_arguments {cell} {
    set path [file join cells $cell.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {tiles::cmim::plan \{([^\}]*)\}} $text -> arguments]} {
        error "$path holds no cmim plan"
    }
    return $arguments
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh benches/cmim_substrate.tcl CELL..."
        exit 1
    }
    if {[catch {
        set arguments [dict create]
        foreach cell $argv {
            dict set arguments $cell [cmim_substrate::cell_arguments $cell]
        }
        cmim_substrate::report $argv $arguments
    } result]} {
        puts stderr "cmim substrate check failed: $result"
        exit 1
    }
    lassign $result lines failed
    puts [join $lines \n]
    if {[llength $failed]} {
        puts "cmim substrate hand figure disagrees with extraction: [join $failed {, }]"
        exit 1
    }
}
