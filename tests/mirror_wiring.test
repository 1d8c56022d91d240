package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root benches mirror_wiring.tcl]

set sheet {metal1 0.110 metal2 0.088 metal3 0.088 via1 9 via2 9}
set fixture_pins [tiles::pcell::read_pins [file join $root tests fixtures mirror_s_devices.pins] 6]
set small_plan [tiles::mirror::plan {-order DABBAD}]
set small_wiring [tiles::mirror::wiring $small_plan $fixture_pins]

proc painted {shapes layer} {
    set result {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq $layer} {
            lappend result [lindex $shape 1]
        }
    }
    return $result
}

# sheet data

test network-1 {sheet resistance and via resistance come from the kit's ITF file} {
    set itf [models::stack::kit_path]
    set result [tiles::network::sheet $itf]
    lmap layer {metal1 metal2 via1 metal7} {format %.3f [dict get $result $layer]}
} {0.110 0.088 9.000 0.011}

test network-2 {a garbled, incomplete or missing ITF file fails} {
    list [refused {tiles::network::sheet [file join $root tests cases garbled.itf]} "*no positive RPSQ in 'CONDUCTOR Metal1*"] \
        [refused {tiles::network::sheet [file join $root tests cases no_via1.itf]} "*gives no resistance for via1"] \
        [refused {tiles::network::sheet [file join $root tests cases absent.itf]} "couldn't open*"]
} {refused refused refused}

test network-3 {via cut count at each edge of a row of cuts} {
    list [tiles::network::cuts 0.2 0.2] [refused {tiles::network::cuts 0.199 0.2} "*holds no cut"] \
        [refused {tiles::network::cuts 0.2 0.199} "*holds no cut"] \
        [tiles::network::cuts 0.5 0.609] [tiles::network::cuts 0.5 0.61] [tiles::network::cuts 0.61 0.61]
} {1 refused refused 1 2 4}

test network-4 {wire and via resistance} {
    set result [tiles::network::resistors {{wire a b metal1 11 0.5} {via b c via1 3}} $sheet]
    list [format %.4f [lindex $result 0 2]] [lindex $result 1 2]
} {2.4200 3.0}

test network-5 {garbled elements fail} {
    list [refused {tiles::network::resistors {{wire a b metal1 11}} $sheet} "*is not {wire A B LAYER LENGTH WIDTH}"] \
        [refused {tiles::network::resistors {{wire a b poly 1 1}} $sheet} "no resistance for layer 'poly'*"] \
        [refused {tiles::network::resistors {{wire a b metal1 1 0}} $sheet} "wire width 0 is outside*"] \
        [refused {tiles::network::resistors {{wire a b metal1 -1 1}} $sheet} "wire length -1 is outside*"] \
        [refused {tiles::network::resistors {{via a b via1 0}} $sheet} "via cuts 0 is outside*"] \
        [refused {tiles::network::resistors {{strap a b metal1 1 1}} $sheet} "*neither a wire nor a via"]
} {refused refused refused refused refused refused}

# network solution

test network-6 {series and parallel resistors against Ohm's law} {
    set voltages [tiles::network::solve {{g a 1.0} {a b 2.0} {a b 2.0} {b c 3.0}} {c 1e-3 b 1e-3} g]
    lmap node {a b c} {format %.6f [dict get $voltages $node]}
} {0.002000 0.004000 0.007000}

test network-7 {a current in either direction gives the opposite voltage} {
    set up [dict get [tiles::network::solve {{g a 5.0}} {a 2e-3} g] a]
    set down [dict get [tiles::network::solve {{g a 5.0}} {a -2e-3} g] a]
    list $up $down
} {0.01 -0.01}

test network-8 {a floating node, a current into an unknown node and garbled values fail} {
    list [refused {tiles::network::solve {{g a 1.0} {b c 1.0}} {a 1e-3} g} "node ? has no path to the reference node g"] \
        [refused {tiles::network::solve {{a b 1.0}} {a 1e-3} g} "node * has no path to the reference node g"] \
        [refused {tiles::network::solve {{g a 1.0}} {z 1e-3} g} "current into node z, which no resistor reaches"] \
        [refused {tiles::network::solve {{g a one}} {a 1e-3} g} "resistor g to a has the value 'one'"] \
        [refused {tiles::network::solve {{g a -1}} {a 1e-3} g} "resistor g to a has the value '-1'"] \
        [refused {tiles::network::solve {{g a 1}} {a 1e-3x} g} "current into node a is '1e-3x'"]
} {refused refused refused refused refused refused}

# mirror wiring

test wiring-1 {the reference current enters the A collectors apart from the base bus} {
    # only the collector currents flow in the IN net: the bases must all sit at one potential
    set nets [tiles::network::nets [tiles::network::resistors [dict get $small_wiring elements] $sheet] \
        [dict get $small_wiring ports]]
    set voltages [tiles::network::solve [dict get $nets IN] {c:1 -1e-4 c:4 -1e-4} in_bus:in]
    set bases [lmap node {b:1 b:2 b:3 b:4} {dict get $voltages $node}]
    list [expr {[tcl::mathfunc::max {*}$bases] - [tcl::mathfunc::min {*}$bases] < 1e-12}] \
        [expr {[dict get $voltages c:1] < -1e-6}] [dict exists $voltages c:2] [lsort [dict keys $nets]]
} {1 1 0 {E IN OUT}}

test wiring-2 {the emitter elements span the strap and plate as painted, stitched by Via2} {
    # the strap is the lowest Metal2 shape, the plate the only Metal3 one
    set strap {}
    foreach box [painted [dict get $small_wiring shapes] metal2] {
        if {![llength $strap] || [lindex $box 1] < [lindex $strap 1]} {
            set strap $box
        }
    }
    set plate [lindex [painted [dict get $small_wiring shapes] metal3] 0]
    set lengths {metal2 0.0 metal3 0.0}
    set widths {}
    set stitches 0
    foreach element [dict get $small_wiring elements] {
        lassign $element kind a b layer length width
        if {$kind eq "wire" && [string match e:* $a]} {
            dict set lengths $layer [expr {[dict get $lengths $layer] + $length}]
            dict set widths $layer $width
        } elseif {$kind eq "via" && $layer eq "via2" && [string match e:* $a] && [string match e:plate:* $b]} {
            incr stitches
        }
    }
    lassign [tiles::size $strap] strap_length strap_width
    lassign [tiles::size $plate] plate_length plate_width
    # taps run from the first to the last emitter pin centre, one row length less one device
    list [format %.3f [dict get $lengths metal2]] [format %.3f [dict get $lengths metal3]] \
        [format %.3f [expr {$strap_length - 6.7}]] \
        [format %.3f [dict get $widths metal2]] [format %.3f $strap_width] \
        [format %.3f [dict get $widths metal3]] [format %.3f $plate_width] $stitches
} {31.500 31.500 31.500 3.600 3.600 6.110 6.110 7}

test wiring-3 {mirror_s emitter term against a hand calculation with the stitch made perfect} {
    # Via2 of next to no resistance: strap and plate in parallel, 0.088 ohm/sq over 3.6 um and
    # 6.11 um; E fed between the two B units; B units 3.15 um from the feed carry both units of
    # their side, A units 6.3 um further carry one
    set stitched [dict replace $sheet via2 1e-6]
    set per_um [expr {0.088 / (3.6 + 6.11)}]
    set emitter [expr {1e-4 * (1 + 1.0 / 800)}]
    set v_b [expr {3.15 * $per_um * 2 * $emitter}]
    set v_a [expr {$v_b + 6.3 * $per_um * $emitter}]
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set hand [expr {100 * ($v_a - $v_b) / $thermal}]
    set result [tiles::mirror::wiring_error [dict get $small_plan units] [dict get $small_wiring elements] \
        $stitched 1e-4 800 27]
    set emitter_term [dict get $result emitter]
    list [format %.4f $hand] [expr {abs($emitter_term - $hand) < 0.02 * abs($hand)}] \
        [expr {abs(2 * $emitter_term - $hand) < 0.02 * abs($hand)}] \
        [expr {abs(-$emitter_term - $hand) < 0.02 * abs($hand)}]
} {0.0221 1 0 0}

test wiring-3b {with the stitch cut the strap alone carries E, and the kit's Via2 lies between the two} {
    # Via2 of a gigaohm a cut: the 3.6 um Metal2 strap alone, 0.088 ohm/sq
    set cut [dict replace $sheet via2 1e9]
    set per_um [expr {0.088 / 3.6}]
    set emitter [expr {1e-4 * (1 + 1.0 / 800)}]
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set hand [expr {100 * 6.3 * $per_um * $emitter / $thermal}]
    set units [dict get $small_plan units]
    set elements [dict get $small_wiring elements]
    set alone [dict get [tiles::mirror::wiring_error $units $elements $cut 1e-4 800 27] emitter]
    set kit [dict get [tiles::mirror::wiring_error $units $elements $sheet 1e-4 800 27] emitter]
    list [format %.4f $hand] [expr {abs($alone - $hand) < 0.02 * $hand}] \
        [expr {$kit > 0.0221 * 1.02 && $kit < $hand * 0.98}]
} {0.0596 1 1}

test wiring-4 {the terms add up and the base term is only base current} {
    set result [tiles::mirror::wiring_error [dict get $small_plan units] [dict get $small_wiring elements] \
        $sheet 1e-4 800 27]
    list [expr {abs([dict get $result total] - [dict get $result emitter] - [dict get $result base]) < 1e-3}] \
        [expr {abs([dict get $result base]) < 0.01}]
} {1 1}

test wiring-5 {unit current, beta and temperature limits} {
    set units [dict get $small_plan units]
    set elements [dict get $small_wiring elements]
    list [refused {tiles::mirror::wiring_error $units $elements $sheet 0.99e-9 800 27} "unit current * is outside*"] \
        [refused {tiles::mirror::wiring_error $units $elements $sheet 1.01 800 27} "unit current 1.01 is outside*"] \
        [refused {tiles::mirror::wiring_error $units $elements $sheet 1e-4 0.9 27} "beta 0.9 is outside*"] \
        [refused {tiles::mirror::wiring_error $units $elements $sheet 1e-4 800 -56} "temperature -56 is outside*"] \
        [refused {tiles::mirror::wiring_error $units $elements $sheet 1e-4 800 176} "temperature 176 is outside*"]
} {refused refused refused refused refused}

test wiring-6 {a wiring description that is garbled, incomplete or missing fails} {
    set cases [file join $root tests cases]
    list [refused {tiles::mirror::read_description [file join $cases odd.wiring]} "*is not a wiring description"] \
        [refused {tiles::mirror::read_description [file join $cases no_elements.wiring]} "*has no elements"] \
        [refused {tiles::mirror::read_description [file join $cases empty_elements.wiring]} "*has no elements"] \
        [refused {tiles::mirror::read_description [file join $cases bad_units.wiring]} "*holds a letter other than D, A and B"] \
        [refused {tiles::mirror::read_description [file join $cases bad_nx.wiring]} "npn13G2 Nx in * 12 is outside*"] \
        [refused {tiles::mirror::read_description [file join $cases bad_rating.wiring]} "rated current per emitter in * 0.003 is outside*"] \
        [refused {tiles::mirror::read_description [file join $cases bad_ports.wiring]} "*ports 'IN' are not pairs of a name and a node"] \
        [refused {tiles::mirror::read_description [file join $cases absent.wiring]} "couldn't open*"]
} {refused refused refused refused refused refused refused refused}

test wiring-6b {a description written by draw_row reads back, and its density line names the worst element} {
    set plan [tiles::mirror::plan {-order DABBAD}]
    set wiring [tiles::mirror::wiring $plan $fixture_pins]
    set path [file join $root build test mirror_s_fixture.wiring]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [list units [dict get $plan units] nx 1 rating [dict get $plan rating] \
        ports [dict get $wiring ports] taps [dict get $wiring taps] elements [dict get $wiring elements]]
    close $channel
    mirror_wiring::density_line mirror_s [tiles::mirror::read_description $path]
} {mirror_s current: rated 0.100 mA per emitter, worst metal1 wire via_m1:1-c:1 at 0.170 mA/um, 17.0 % of the kit's limit}

test wiring-7 {E fed at one end gives the error that a hand calculation predicts, negative} {
    # the strap current falls along the row, so the emitter potential is concave in x and the outer
    # A units (1 and 4) average lower than the inner B units (2 and 3)
    set taps {0 0.0 1 6.3 2 12.6 3 18.9 4 25.2 5 31.5}
    set elements [concat [tiles::mirror::bus_wires e e $taps -2.85 metal2 3.6] [tiles::mirror::bus_wires e e $taps -2.85 metal3 6.11]]
    foreach element [dict get $small_wiring elements] {
        if {![string match e:* [lindex $element 1]]} {
            lappend elements $element
        }
    }
    set result [tiles::mirror::wiring_error [dict get $small_plan units] $elements $sheet 1e-4 800 27]
    set per_um [expr {0.088 / (3.6 + 6.11)}]
    set emitter [expr {1e-4 * (1 + 1.0 / 800)}]
    set voltage {}
    set flowing [expr {4 * $emitter}]
    set sum 0.0
    set previous -2.85
    foreach index {1 2 3 4} x {6.3 12.6 18.9 25.2} {
        set sum [expr {$sum + ($x - $previous) * $per_um * $flowing}]
        dict set voltage $index $sum
        set flowing [expr {$flowing - $emitter}]
        set previous $x
    }
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set hand [expr {-100 * ([dict get $voltage 2] + [dict get $voltage 3] - [dict get $voltage 1] - [dict get $voltage 4]) / (2 * $thermal)}]
    list [format %.4f $hand] [expr {abs([dict get $result emitter] - $hand) < 0.02 * abs($hand)}] \
        [expr {abs([dict get $result emitter] - 2 * $hand) < 0.02 * abs($hand)}]
} {-0.0221 1 0}

test wiring-8 {a description without its base network fails} {
    set elements {}
    foreach element [dict get $small_wiring elements] {
        if {[string match e:* [lindex $element 1]]} {
            lappend elements $element
        }
    }
    refused {tiles::mirror::wiring_error [dict get $small_plan units] $elements $sheet 1e-4 800 27} "port IN names node in_bus:in, which no element reaches"
} refused

test wiring-9 {a strap so resistive that the solution swings fails instead of giving a figure} {
    # 1 mA through 5 kohm drops 5 V, far past what the exp(Vbe / VT) update can follow
    set units {D A B D}
    set elements {{wire e:1 e:e metal1 1 1} {wire e:2 e:e metal1 50000 1}
        {wire b:1 in_bus:in metal1 1 1} {wire b:2 in_bus:in metal1 1 1} {wire c:1 in_bus:in metal1 1 1}}
    refused {tiles::mirror::wiring_error $units $elements {metal1 0.1} 1e-3 800 27 {IN in_bus:in E e:e}} "*did not settle in 20 passes"
} refused

# klayout runs at once

test pcell-race-2 {every klayout run is given a temporary folder of its own under its build folder} {
    set folder [file join $root build test stub]
    file delete -force $folder
    file mkdir $folder
    set record [file join $folder record]
    set saved [list $::env(PATH) [info exists ::env(STUB_RECORD)]]
    set ::env(PATH) "[file join $root tests cases stub_klayout]:$::env(PATH)"
    set ::env(STUB_RECORD) $record
    set devices [list [tiles::pcell::device npn13G2 {Nx 1} 0 0]]
    set status [catch {
        tiles::pcell::build stub_a $devices $folder
        tiles::pcell::build stub_b $devices $folder
    } message]
    set ::env(PATH) [lindex $saved 0]
    unset ::env(STUB_RECORD)
    if {$status} {
        error $message
    }
    set channel [open $record]
    set used [split [string trim [read $channel]] \n]
    close $channel
    set base [file normalize [file join $folder tmp]]
    list [llength $used] [llength [lsort -unique $used]] \
        [lmap path $used {string equal [file dirname $path] $base}] [lmap path $used {file exists $path}]
} {2 2 {1 1} {0 0}}

test pcell-race-1 {eight PCell writers at once each finish with their own GDS} {
    set folder [file join $root build test race]
    file delete -force $folder
    set pipes {}
    foreach name {race_a race_b race_c race_d race_e race_f race_g race_h} {
        lappend pipes [open |[list tclsh [file join $root tests cases pcell_child.tcl] $root $name $folder 2>@1] r]
    }
    set results {}
    foreach pipe $pipes {
        set output [read $pipe]
        if {[catch {close $pipe} message]} {
            lappend results "failed: $output $message"
        } else {
            lappend results [string trim $output]
        }
    }
    list [lsort -unique $results] [llength [glob -nocomplain -directory $folder *_devices.gds]] \
        [glob -nocomplain -directory [file join $folder tmp] *]
} {{{-3.350 -3.330 5.200 3.780}} 8 {}}
