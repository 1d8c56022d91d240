namespace eval models::stack {
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable eps0 8.8541878e-12
}

proc models::stack::field {path line body key} {
    if {![regexp "(?:^|\\s)$key=(\\S+)" $body -> value] || ![string is double -strict $value] || $value <= 0} {
        error "$path: no positive $key in '$line'"
    }
    # as a double, so that no quotient of two whole figures is truncated
    return [expr {double($value)}]
}

# conductors with their bottom height over the silicon and the permittivity of the oxide beneath,
# and vias, from the kit's ITF stack (listed top down; a conductor sits on the dielectric below it)
proc models::stack::load {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set items {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {$*} $line] || [string match TECHNOLOGY* $line]} {
            continue
        }
        if {![regexp {^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{(.*)\}$} $line -> kind name body]} {
            error "$path: unparsed line '$line'"
        }
        switch $kind {
            DIELECTRIC {
                lappend items [list dielectric $name [field $path $line $body THICKNESS] [field $path $line $body ER]]
            }
            CONDUCTOR {
                lappend items [list conductor $name [field $path $line $body THICKNESS] [field $path $line $body RPSQ]]
            }
            VIA {
                if {![regexp {FROM=(\S+)} $body -> from] || ![regexp {TO=(\S+)} $body -> to]} {
                    error "$path: via without FROM and TO in '$line'"
                }
                lappend items [list via $name $from $to [field $path $line $body AREA] [field $path $line $body RPV]]
            }
        }
    }

    set conductors [dict create]
    set vias [dict create]
    set height 0.0
    set electrical 0.0
    foreach item [lreverse $items] {
        lassign $item kind name
        switch $kind {
            dielectric {
                lassign $item - - thickness permittivity
                set height [expr {$height + $thickness}]
                set electrical [expr {$electrical + $thickness / $permittivity}]
            }
            conductor {
                lassign $item - - thickness sheet
                if {$height <= 0} {
                    error "$path: conductor $name has no dielectric beneath it"
                }
                dict set conductors $name [dict create thickness $thickness sheet $sheet \
                    height $height permittivity [expr {$height / $electrical}]]
            }
            via {
                lassign $item - - from to area resistance
                dict set vias $name [dict create from $from to $to area $area resistance $resistance]
            }
        }
    }
    if {![dict size $conductors]} {
        error "$path names no conductor"
    }
    return [dict create conductors $conductors vias $vias]
}

proc models::stack::conductor {stack name} {
    if {![dict exists $stack conductors $name]} {
        error "the stack has no conductor $name"
    }
    return [dict get $stack conductors $name]
}

proc models::stack::via {stack name} {
    if {![dict exists $stack vias $name]} {
        error "the stack has no via $name"
    }
    return [dict get $stack vias $name]
}

proc models::stack::kit_path {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf]
}

# resistance over DC resistance of a slab of thickness t carrying current on both faces,
# x (sinh 2x + sin 2x) / (cosh 2x - cos 2x) with x = t / 2 delta
proc models::stack::skin {sheet thickness frequency} {
    variable mu0
    if {$frequency <= 0} {
        return 1.0
    }
    set resistivity [expr {$sheet * $thickness * 1e-6}]
    set depth [expr {sqrt($resistivity / (acos(-1) * $frequency * $mu0)) * 1e6}]
    set x [expr {$thickness / (2.0 * $depth)}]
    return [expr {$x * (sinh(2 * $x) + sin(2 * $x)) / (cosh(2 * $x) - cos(2 * $x))}]
}

proc models::stack::skin_depth {sheet thickness frequency} {
    variable mu0
    set resistivity [expr {$sheet * $thickness * 1e-6}]
    return [expr {sqrt($resistivity / (acos(-1) * $frequency * $mu0)) * 1e6}]
}
