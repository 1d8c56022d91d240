namespace eval tiles {
    variable root [file dirname [file normalize [info script]]]
    variable grid 0.005
    # the SG13_dev npn13G2 PCell grows towards +x by this much per extra emitter
    variable npn_emitter_step 1.85
    variable npn_box_nx1 {-3.35 -3.33 3.35 3.78}
    variable layers {metal1 metal2 metal3 metal4 metal5 metal6 metal7 via1 via2 via3 via4 via5 psc psd}
}

proc tiles::on_grid {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc tiles::number {what value minimum maximum} {
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    if {$value < $minimum || $value > $maximum} {
        error "$what $value is outside $minimum to $maximum"
    }
    return $value
}

# a size that must already lie on the grid, where rounding would draw another size than asked for
proc tiles::grid_number {what value minimum maximum} {
    variable grid
    number $what $value $minimum $maximum
    if {abs($value - [on_grid $value]) > 1e-6} {
        error "$what $value is off the [expr {round($grid * 1000)}] nm grid"
    }
    return $value
}

proc tiles::integer {what value minimum maximum} {
    if {![string is integer -strict $value]} {
        error "$what '$value' is not an integer"
    }
    return [number $what $value $minimum $maximum]
}

proc tiles::options {what arguments defaults} {
    if {[llength $arguments] % 2} {
        error "$what: options '$arguments' are not name and value pairs"
    }
    set result $defaults
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {$name ne "-$key" || ![dict exists $defaults $key]} {
            error "$what: unknown option '$name', expected one of [join [lmap k [dict keys $defaults] {string cat - $k}] {, }]"
        }
        dict set result $key $value
    }
    return $result
}

proc tiles::rect {layer x1 y1 x2 y2} {
    variable layers
    if {$layer ni $layers} {
        error "layer '$layer' is not one the tiles paint"
    }
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is double -strict $value]} {
            error "rectangle on $layer has a coordinate '$value' that is not a number"
        }
    }
    set box [list [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]]
    lassign $box left bottom right top
    if {$right <= $left || $top <= $bottom} {
        error "rectangle on $layer has no area: $box"
    }
    return [list $layer $box]
}

proc tiles::grow {box margin} {
    lassign $box left bottom right top
    return [list [on_grid [expr {$left - $margin}]] [on_grid [expr {$bottom - $margin}]] \
        [on_grid [expr {$right + $margin}]] [on_grid [expr {$top + $margin}]]]
}

proc tiles::union {boxes} {
    set first [lindex $boxes 0]
    lassign $first left bottom right top
    foreach box [lrange $boxes 1 end] {
        lassign $box l b r t
        set left [expr {min($left, $l)}]
        set bottom [expr {min($bottom, $b)}]
        set right [expr {max($right, $r)}]
        set top [expr {max($top, $t)}]
    }
    return [list $left $bottom $right $top]
}

# outline of an npn13G2 PCell (its substrate ring) placed at the origin
proc tiles::npn_box {nx} {
    variable npn_emitter_step
    variable npn_box_nx1
    lassign $npn_box_nx1 left bottom right top
    return [list $left $bottom [on_grid [expr {$right + $npn_emitter_step * ($nx - 1)}]] $top]
}

# the PCell must draw the outline that the plan was made for
proc tiles::check_box {what expected reported} {
    foreach a $expected b $reported {
        if {abs($a - $b) > $tiles::grid / 2} {
            error "$what: the PCell drew the box {$reported}, the plan expects {$expected}"
        }
    }
}

proc tiles::size {box} {
    lassign $box left bottom right top
    return [list [expr {$right - $left}] [expr {$top - $bottom}]]
}

proc tiles::centre {box} {
    lassign $box left bottom right top
    return [list [expr {($left + $right) / 2.0}] [expr {($bottom + $top) / 2.0}]]
}

# magic side

proc tiles::begin {cell} {
    magic::drc off
    magic::snap internal
    magic::gds readonly true
    magic::gds rescale false
    magic::load $cell -silent
    magic::select top cell
    magic::erase *
}

proc tiles::place {cell devices} {
    magic::gds read [dict get $devices gds]
    magic::load $cell -silent
    magic::box 0 0 0 0
    magic::getcell [dict get $devices cell] child 0 0 parent 0 0
}

proc tiles::paint {shapes} {
    foreach shape $shapes {
        lassign $shape layer box
        lassign $box left bottom right top
        magic::box ${left}um ${bottom}um ${right}um ${top}um
        magic::paint $layer
    }
}

proc tiles::label {name layer x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    magic::box ${x}um ${y}um ${x}um ${y}um
    magic::label $name FreeSans 0.2um 0 0 0 c $layer
}

proc tiles::finish {cell gds} {
    magic::select top cell
    magic::port makeall
    file mkdir [file dirname $gds]
    magic::gds write $gds
}

source [file join [file dirname $tiles::root] models stack.tcl]
source [file join [file dirname $tiles::root] models routes.tcl]
source [file join [file dirname $tiles::root] models spiral.tcl]
source [file join $tiles::root pcell.tcl]
source [file join $tiles::root network.tcl]
source [file join $tiles::root ring.tcl]
source [file join $tiles::root mirror.tcl]
source [file join $tiles::root pair.tcl]
source [file join $tiles::root rppd.tcl]
source [file join $tiles::root cmim.tcl]
source [file join $tiles::root spiral.tcl]
