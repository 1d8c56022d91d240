namespace eval tiles::mirror {
    # PCell substrate rings of neighbours overlap by their 0.5 um Activ width
    variable pitch_base 6.3
    variable strap 0.6
    variable bus 0.8
    variable bus_gap 1.0
    variable ring_gap 1.0
}

proc tiles::mirror::parse_order {order} {
    if {![regexp {^[DAB]+$} $order]} {
        error "mirror order '$order' holds a letter other than D, A and B"
    }
    set units [split $order {}]
    if {[lindex $units 0] ne "D" || [lindex $units end] ne "D"} {
        error "mirror order '$order' must start and end with a dummy"
    }
    if {"A" ni $units || "B" ni $units} {
        error "mirror order '$order' needs at least one reference (A) and one output (B) unit"
    }
    return $units
}

proc tiles::mirror::centroid {units role pitch} {
    set sum 0.0
    set count 0
    foreach unit $units index [tiles::mirror::indices $units] {
        if {$unit eq $role} {
            set sum [expr {$sum + $index * $pitch}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

proc tiles::mirror::indices {units} {
    set result {}
    for {set index 0} {$index < [llength $units]} {incr index} {
        lappend result $index
    }
    return $result
}

proc tiles::mirror::plan {arguments} {
    variable pitch_base
    set options [tiles::options mirror $arguments {order DABBAD nx 1}]
    set units [parse_order [dict get $options order]]
    set nx [tiles::integer "npn13G2 Nx" [dict get $options nx] 1 10]
    set pitch [expr {$pitch_base + $tiles::npn_emitter_step * ($nx - 1)}]

    set reference [centroid $units A $pitch]
    set output [centroid $units B $pitch]
    if {abs($reference - $output) > $tiles::grid / 2} {
        error "mirror order '[dict get $options order]' puts the reference centroid at $reference um and the output centroid at $output um"
    }

    set devices {}
    foreach unit $units index [indices $units] {
        lappend devices [tiles::pcell::device npn13G2 [list Nx $nx le 0.9u we 0.07u] [expr {$index * $pitch}] 0]
    }
    set count_a [llength [lsearch -all $units A]]
    set count_b [llength [lsearch -all $units B]]
    return [dict create units $units nx $nx pitch $pitch devices $devices \
        reference $count_a output $count_b centroid [list $reference $output]]
}

# wiring from the pin boxes that the PCell reported
proc tiles::mirror::wiring {plan pins} {
    variable strap
    variable bus
    variable bus_gap
    variable ring_gap
    set units [dict get $plan units]
    set shapes {}
    set boxes {}
    foreach index [indices $units] {
        lappend boxes [dict get $pins $index bbox]
    }
    set row [tiles::union $boxes]
    lassign $row row_left row_bottom row_right row_top

    set out_bottom [expr {$row_top + $bus_gap}]
    set out_top [expr {$out_bottom + $bus}]
    set base_top [expr {$row_bottom - $bus_gap}]
    set base_bottom [expr {$base_top - $bus}]

    set first [dict get $pins 0 pins E box]
    set emitter_bottom [lindex $first 1]
    set emitter_top [lindex $first 3]
    lappend shapes [tiles::rect metal2 $row_left $emitter_bottom $row_right $emitter_top]

    set output_left {}
    set output_right {}
    set base_left {}
    set base_right {}
    foreach unit $units index [indices $units] {
        set collector [dict get $pins $index pins C box]
        set base [dict get $pins $index pins B box]
        set emitter [dict get $pins $index pins E box]
        lassign $collector c_left c_bottom c_right c_top
        lassign $base b_left b_bottom b_right b_top
        lappend shapes [tiles::rect metal1 {*}$collector] [tiles::rect metal1 {*}$base] \
            [tiles::rect metal2 {*}$emitter]
        set middle [lindex [tiles::centre $collector] 0]
        set strap_left [expr {$middle - $strap / 2.0}]
        set strap_right [expr {$middle + $strap / 2.0}]

        switch $unit {
            D {
                # dummy: collector, base and emitter shorted on Metal1
                lappend shapes [tiles::rect metal1 [expr {min($c_left, $b_left)}] $b_bottom \
                    [expr {max($c_right, $b_right)}] $c_top]
            }
            A {
                # reference: diode link on Metal1 beside the device, clear of the emitter strap
                set link_left [expr {max($c_right, $b_right) + 0.3}]
                set link_right [expr {$link_left + $strap}]
                lappend shapes [tiles::rect metal1 $c_left $c_bottom $link_right $c_top] \
                    [tiles::rect metal1 $b_left $b_bottom $link_right $b_top] \
                    [tiles::rect metal1 $link_left $b_bottom $link_right $c_top] \
                    [tiles::rect metal1 $strap_left $base_top $strap_right $b_bottom]
                lappend base_left $strap_left
                lappend base_right $strap_right
            }
            B {
                lappend shapes [tiles::rect metal1 $strap_left $c_top $strap_right $out_bottom] \
                    [tiles::rect metal1 $strap_left $base_top $strap_right $b_bottom]
                lappend output_left $strap_left
                lappend output_right $strap_right
                lappend base_left $strap_left
                lappend base_right $strap_right
            }
        }
    }
    set out_left [tcl::mathfunc::min {*}$output_left]
    set out_right [tcl::mathfunc::max {*}$output_right]
    set in_left [tcl::mathfunc::min {*}$base_left]
    set in_right [tcl::mathfunc::max {*}$base_right]
    lappend shapes [tiles::rect metal1 $out_left $out_bottom $out_right $out_top] \
        [tiles::rect metal1 $in_left $base_bottom $in_right $base_top]

    set content [list $row_left $base_bottom $row_right $out_top]
    set inner [tiles::grow $content $ring_gap]
    set labels [list \
        OUT metal1 [tiles::centre [list $out_left $out_bottom $out_right $out_top]] \
        IN metal1 [tiles::centre [list $in_left $base_bottom $in_right $base_top]] \
        E metal2 [list [expr {$row_left + 0.5}] [expr {($emitter_bottom + $emitter_top) / 2.0}]]]
    return [dict create shapes $shapes inner $inner labels $labels]
}

proc tiles::mirror::draw {cell plan folder {ring_width 1.0}} {
    set devices [tiles::pcell::build $cell [dict get $plan devices] $folder]
    set wiring [wiring $plan [dict get $devices pins]]
    set inner [dict get $wiring inner]

    tiles::begin $cell
    tiles::place $cell $devices
    tiles::paint [dict get $wiring shapes]
    tiles::paint [tiles::ring::shapes $inner $ring_width]
    foreach {name layer point} [dict get $wiring labels] {
        tiles::label $name $layer {*}$point
    }
    tiles::label SUB metal1 {*}[tiles::ring::label_point $inner $ring_width]
}
