source [file join [file dirname [file normalize [info script]]] .. tiles tiles.tcl]

namespace eval mirror_wiring {
    variable emitter_current 0.1e-3
    variable beta 800
    variable temperature 27
}

# the worst element of a mirror or pair cell at its rated current, against the kit's limit
proc mirror_wiring::density_line {cell description} {
    lassign [lindex [tiles::mirror::rated_densities $description] 0] element current density ratio
    lassign $element kind a b layer
    set unit [expr {$kind eq "wire" ? "mA/um" : "mA per cut"}]
    return [format "%s current: rated %.3f mA per emitter, worst %s %s %s-%s at %.3f %s, %.1f %% of the kit's limit" \
        $cell [expr {[dict get $description rating] * 1e3}] $layer $kind $a $b [expr {$density * 1e3}] $unit \
        [expr {100 * $ratio}]]
}

# one line per cell; the unit current is the bench's 0.1 mA per emitter
proc mirror_wiring::report {folder itf cells} {
    variable emitter_current
    variable beta
    variable temperature
    set sheet [tiles::network::sheet $itf]
    set lines {}
    foreach cell $cells {
        set description [tiles::mirror::read_description [file join $folder $cell.wiring]]
        set current [expr {$emitter_current * [dict get $description nx]}]
        set error [tiles::mirror::wiring_error [dict get $description units] [dict get $description elements] \
            $sheet $current $beta $temperature [dict get $description ports] [dict get $description taps]]
        lappend lines [format "%s wiring: emitter %+.3f %%, base and feed %+.3f %%, total %+.3f %% at %.1f mA per unit" \
            $cell [dict get $error emitter] [dict get $error base] [dict get $error total] [expr {$current * 1e3}]]
        lappend lines [density_line $cell $description]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set itf [models::stack::kit_path]
    if {[catch {mirror_wiring::report [file join build pcell] $itf $argv} lines]} {
        puts stderr "mirror wiring calculation failed: $lines"
        exit 1
    }
    if {![llength $lines]} {
        puts stderr "mirror wiring calculation was given no cell"
        exit 1
    }
    puts [join $lines \n]
}
