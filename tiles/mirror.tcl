namespace eval tiles::mirror {
    # PCell substrate rings of neighbours overlap by their 0.5 um Activ width
    variable pitch_base 6.3
    variable strap 0.6
    variable bus 0.8
    variable bus_gap 1.0
    variable ring_gap 1.0
    variable emitter_margin 0.5
    # Via1 box above the reference collector, two cuts high
    variable via_lift 0.4
    variable via_height 0.61
}

# units of a row of A, B and D letters with a dummy at each end, for a mirror or a pair
proc tiles::mirror::row_units {what order} {
    if {![regexp {^[DAB]+$} $order]} {
        error "$what order '$order' holds a letter other than D, A and B"
    }
    set units [split $order {}]
    if {[lindex $units 0] ne "D" || [lindex $units end] ne "D"} {
        error "$what order '$order' must start and end with a dummy"
    }
    return $units
}

proc tiles::mirror::parse_order {order} {
    set units [row_units mirror $order]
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
    variable emitter_margin
    variable via_lift
    variable via_height
    set units [dict get $plan units]
    set shapes {}
    set elements {}
    set boxes {}
    foreach index [indices $units] {
        lappend boxes [dict get $pins $index bbox]
    }
    set row [tiles::union $boxes]
    lassign $row row_left row_bottom row_right row_top

    set out_bottom [expr {$row_top + $bus_gap}]
    set out_top [expr {$out_bottom + $bus}]
    set in_bottom [expr {$out_top + $bus_gap}]
    set in_top [expr {$in_bottom + $bus}]
    set base_top [expr {$row_bottom - $bus_gap}]
    set base_bottom [expr {$base_top - $bus}]

    # the emitter strap widens downwards only, clear of the reference vias above the collector pins
    set emitter_top [lindex [dict get $pins 0 pins E box] 3]
    set emitter_bottom [expr {$row_bottom + $emitter_margin}]
    lappend shapes [tiles::rect metal2 $row_left $emitter_bottom $row_right $emitter_top]

    # a Metal3 plate over the whole row, stitched to the strap by Via2, carries the emitter current in parallel
    set plate_top [expr {$row_top - $emitter_margin}]
    lappend shapes [tiles::rect metal3 $row_left $emitter_bottom $row_right $plate_top] \
        [tiles::rect via2 [expr {$row_left + 0.05}] [expr {$emitter_bottom + 0.05}] \
            [expr {$row_right - 0.05}] [expr {$emitter_top - 0.05}]]

    set output_x {}
    set input_x {}
    set base_x {}
    set emitter_x {}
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
        set c_y [expr {($c_bottom + $c_top) / 2.0}]
        set b_y [expr {($b_bottom + $b_top) / 2.0}]
        lappend emitter_x $index [lindex [tiles::centre $emitter] 0]

        switch $unit {
            D {
                # dummy: collector, base and emitter shorted on Metal1
                lappend shapes [tiles::rect metal1 [expr {min($c_left, $b_left)}] $b_bottom \
                    [expr {max($c_right, $b_right)}] $c_top]
                continue
            }
            A {
                # reference: the current enters the collector from the IN bus through Via1, and the
                # diode link beside the device carries base current only
                set link_left [expr {max($c_right, $b_right) + 0.3}]
                set link_right [expr {$link_left + $strap}]
                set link_x [expr {($link_left + $link_right) / 2.0}]
                set via_bottom [expr {$c_top + $via_lift}]
                set via_top [expr {$via_bottom + $via_height}]
                set via_box [list [expr {$strap_left + 0.05}] $via_bottom [expr {$strap_right - 0.05}] $via_top]
                set via_y [expr {($via_bottom + $via_top) / 2.0}]
                lappend shapes [tiles::rect metal1 $c_left $c_bottom $link_right $c_top] \
                    [tiles::rect metal1 $b_left $b_bottom $link_right $b_top] \
                    [tiles::rect metal1 $link_left $b_bottom $link_right $c_top] \
                    [tiles::rect metal1 $strap_left $c_top $strap_right [expr {$via_top + 0.05}]] \
                    [tiles::rect via1 {*}$via_box] \
                    [tiles::rect metal2 $strap_left [expr {$via_bottom - 0.05}] $strap_right $in_top]
                lappend input_x $index $middle
                lappend elements \
                    [list wire in_bus:$index via_m2:$index metal2 [expr {($in_bottom + $in_top) / 2.0 - $via_y}] $strap] \
                    [list via via_m2:$index via_m1:$index via1 [tiles::network::cuts {*}[tiles::size $via_box]]] \
                    [list wire via_m1:$index c:$index metal1 [expr {$via_y - $c_y}] $strap] \
                    [list wire c:$index link_top:$index metal1 [expr {$link_x - $middle}] [expr {$c_top - $c_bottom}]] \
                    [list wire link_top:$index link_bottom:$index metal1 [expr {$c_y - $b_y}] $strap] \
                    [list wire link_bottom:$index b:$index metal1 [expr {$link_x - $middle}] [expr {$b_top - $b_bottom}]]
            }
            B {
                lappend shapes [tiles::rect metal1 $strap_left $c_top $strap_right $out_bottom]
                lappend output_x $index $middle
            }
        }
        lappend shapes [tiles::rect metal1 $strap_left $base_top $strap_right $b_bottom]
        lappend base_x $index $middle
        lappend elements [list wire b:$index base_bus:$index metal1 [expr {$b_y - ($base_bottom + $base_top) / 2.0}] $strap]
    }

    set out_left [tcl::mathfunc::min {*}[dict values $output_x]]
    set out_right [tcl::mathfunc::max {*}[dict values $output_x]]
    set in_left [tcl::mathfunc::min {*}[dict values $input_x]]
    set in_right [tcl::mathfunc::max {*}[dict values $input_x]]
    set base_left [tcl::mathfunc::min {*}[dict values $base_x]]
    set base_right [tcl::mathfunc::max {*}[dict values $base_x]]
    set half [expr {$strap / 2.0}]
    lappend shapes \
        [tiles::rect metal1 [expr {$out_left - $half}] $out_bottom [expr {$out_right + $half}] $out_top] \
        [tiles::rect metal2 [expr {$in_left - $half}] $in_bottom [expr {$in_right + $half}] $in_top] \
        [tiles::rect metal1 [expr {$base_left - $half}] $base_bottom [expr {$base_right + $half}] $base_top]

    # IN and E are taken at the common centroid, where the labels sit
    set centroid [expr {[lindex [dict get $plan centroid] 0] + [lindex [tiles::centre [dict get $pins 0 pins E box]] 0]}]
    lappend elements {*}[bus_wires in_bus in $input_x $centroid metal2 $bus] \
        {*}[bus_wires base_bus {} $base_x {} metal1 $bus] \
        {*}[bus_wires e e $emitter_x $centroid metal2 [expr {$emitter_top - $emitter_bottom}]] \
        {*}[bus_wires e e $emitter_x $centroid metal3 [expr {$plate_top - $emitter_bottom}]]

    set content [list $row_left $base_bottom $row_right $in_top]
    set inner [tiles::grow $content $ring_gap]
    set labels [list \
        OUT metal1 [list $centroid [expr {($out_bottom + $out_top) / 2.0}]] \
        IN metal2 [list $centroid [expr {($in_bottom + $in_top) / 2.0}]] \
        E metal2 [list $centroid [expr {($emitter_bottom + $emitter_top) / 2.0}]]]
    return [dict create shapes $shapes inner $inner labels $labels elements $elements]
}

# wires of a straight bus between its taps (index and x pairs), with the port at port_x
proc tiles::mirror::bus_wires {name port taps port_x layer width} {
    set points {}
    dict for {index x} $taps {
        lappend points [list $x $name:$index]
    }
    if {$port ne ""} {
        lappend points [list $port_x $name:$port]
    }
    set points [lsort -real -index 0 $points]
    set result {}
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lappend result [list wire [lindex $first 1] [lindex $second 1] $layer \
            [expr {[lindex $second 0] - [lindex $first 0]}] $width]
    }
    return $result
}

proc tiles::mirror::draw {cell plan folder {ring_width 1.0}} {
    set devices [tiles::pcell::build $cell [dict get $plan devices] $folder]
    check_row $cell $plan $devices
    set wiring [wiring $plan [dict get $devices pins]]
    draw_row $cell $plan $devices $wiring $folder $ring_width
}

# every unit of a row must have the outline that the plan was made for
proc tiles::mirror::check_row {cell plan devices} {
    lassign [tiles::npn_box [dict get $plan nx]] left bottom right top
    foreach index [indices [dict get $plan units]] {
        set offset [expr {$index * [dict get $plan pitch]}]
        tiles::check_box "$cell unit $index" [list [expr {$left + $offset}] $bottom [expr {$right + $offset}] $top] \
            [dict get $devices pins $index bbox]
    }
}

# the row of a mirror or a pair with its wiring, guard ring and labels
proc tiles::mirror::draw_row {cell plan devices wiring folder ring_width} {
    set inner [dict get $wiring inner]
    tiles::begin $cell
    tiles::place $cell $devices
    tiles::paint [dict get $wiring shapes]
    tiles::paint [tiles::ring::shapes $inner $ring_width]
    foreach {name layer point} [dict get $wiring labels] {
        tiles::label $name $layer {*}$point
    }
    tiles::label SUB metal1 {*}[tiles::ring::label_point $inner $ring_width]

    # what was drawn, for the wiring resistance that extraction leaves out
    set channel [open [file join $folder $cell.wiring] w]
    puts $channel [list units [dict get $plan units] nx [dict get $plan nx] elements [dict get $wiring elements]]
    close $channel
}

# ratio error in percentage points that the drawn wiring adds, with every unit at the given
# collector current; terms: total, emitter (emitter strap alone) and base (collector feed and base bus alone)
proc tiles::mirror::wiring_error {units elements sheet current beta temperature} {
    tiles::number "unit current" $current 1e-9 1
    tiles::number "beta" $beta 1 1e5
    tiles::number "temperature" $temperature -55 175
    set thermal [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
    set reference_count [llength [lsearch -all $units A]]
    set output_count [llength [lsearch -all $units B]]
    set passes 20

    set emitter_resistors {}
    set base_resistors {}
    foreach resistor [tiles::network::resistors $elements $sheet] {
        if {[string match e:* [lindex $resistor 0]]} {
            lappend emitter_resistors $resistor
        } else {
            lappend base_resistors $resistor
        }
    }

    set result [dict create]
    foreach {term nets} {total {emitter base} emitter emitter base base} {
        set collector [dict create]
        foreach unit $units index [indices $units] {
            if {$unit ne "D"} {
                dict set collector $index $current
            }
        }
        set settled 0
        for {set pass 0} {$pass < $passes && !$settled} {incr pass} {
            set emitter_currents [dict create]
            set base_currents [dict create]
            dict for {index value} $collector {
                set base_current [expr {$value / $beta}]
                dict set emitter_currents e:$index [expr {$value + $base_current}]
                dict set base_currents b:$index [expr {-$base_current}]
                if {[lindex $units $index] eq "A"} {
                    dict set base_currents c:$index [expr {-$value}]
                }
            }
            set emitter_voltage [dict create]
            set base_voltage [dict create]
            if {"emitter" in $nets} {
                set emitter_voltage [tiles::network::solve $emitter_resistors $emitter_currents e:e]
            }
            if {"base" in $nets} {
                set base_voltage [tiles::network::solve $base_resistors $base_currents in_bus:in]
            }

            # the reference units together carry the forced current
            set drive [dict create]
            set reference_sum 0.0
            dict for {index value} $collector {
                set vbe 0.0
                if {[dict exists $base_voltage b:$index]} {
                    set vbe [dict get $base_voltage b:$index]
                }
                if {[dict exists $emitter_voltage e:$index]} {
                    set vbe [expr {$vbe - [dict get $emitter_voltage e:$index]}]
                }
                dict set drive $index [expr {exp($vbe / $thermal)}]
                if {[lindex $units $index] eq "A"} {
                    set reference_sum [expr {$reference_sum + [dict get $drive $index]}]
                }
            }
            set settled 1
            dict for {index value} $drive {
                set next [expr {$current * $value * $reference_count / $reference_sum}]
                if {abs($next - [dict get $collector $index]) > 1e-9 * $current} {
                    set settled 0
                }
                dict set collector $index $next
            }
        }
        if {!$settled} {
            error "the wiring solution did not settle in $passes passes"
        }

        set sums {A 0.0 B 0.0}
        dict for {index value} $collector {
            set role [lindex $units $index]
            dict set sums $role [expr {[dict get $sums $role] + $value}]
        }
        dict set result $term [expr {100.0 * (([dict get $sums B] / $output_count) / ([dict get $sums A] / $reference_count) - 1.0)}]
    }
    return $result
}
