package require tcltest 2.5
namespace import -force tcltest::test

# current ratings: the kit's DC limits, nets, densities and the tiles' refusals

source [file join $root benches mirror_wiring.tcl]

set current_cases [file join $root tests cases]
set current_folder [file join $root build test current]
file mkdir $current_folder
set current_fixture_pins [tiles::pcell::read_pins [file join $root tests fixtures mirror_s_devices.pins] 6]

# a copy of the good case with one edit, for a garbled input
proc current_variant {name from to} {
    global current_cases current_folder
    set channel [open [file join $current_cases current_good.lef]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "current_good.lef holds no '$from'"
    }
    set path [file join $current_folder $name.lef]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test current-1 {the kit's tech LEF gives each layer's limit, per um of width on metals and per cut on vias} {
    set limits [tiles::network::current_limits [tiles::network::lef_path]]
    lmap layer {metal1 metal2 metal5 metal6 metal7 via1 via4 via5 via6} {format %g [dict get $limits $layer]}
} {0.001 0.002 0.002 0.015 0.016 0.0004 0.0004 0.0014 0.01}

test current-2 {the test case reads as the kit does, its trailing comment on Metal4 included} {
    set case [tiles::network::current_limits [file join $current_cases current_good.lef]]
    set kit [tiles::network::current_limits [tiles::network::lef_path]]
    list [llength [dict keys $case]] [expr {$case eq $kit}]
} {13 1}

test current-3 {a garbled, repeated, missing or misplaced density and a missing file fail} {
    list [refused {tiles::network::current_limits [current_variant word "AVERAGE 1 ;" "AVERAGE one ;"]} \
            "*unparsed current density line 'DCCURRENTDENSITY AVERAGE one ;'"] \
        [refused {tiles::network::current_limits [current_variant peak "AVERAGE 1 ;" "PEAK 1 ;"]} \
            "*unparsed current density line 'DCCURRENTDENSITY PEAK 1 ;'"] \
        [refused {tiles::network::current_limits [current_variant zero "AVERAGE 1 ;" "AVERAGE 0 ;"]} \
            "*unparsed current density line*"] \
        [refused {tiles::network::current_limits [current_variant twice "END Metal2" "  DCCURRENTDENSITY AVERAGE 3 ;\nEND Metal2"]} \
            "*gives Metal2 a second current density"] \
        [refused {tiles::network::current_limits [current_variant missing "  DCCURRENTDENSITY AVERAGE 10 ;\n" ""]} \
            "*gives no current density for TopVia2"] \
        [refused {tiles::network::current_limits [current_variant outside "VERSION 5.8 ;" "VERSION 5.8 ;\nDCCURRENTDENSITY AVERAGE 1 ;"]} \
            "*unparsed current density line*"] \
        [refused {tiles::network::current_limits [file join $current_cases absent.lef]} "couldn't open*"]
} {refused refused refused refused refused refused refused}

test current-4 {nets: a port on no element, two ports joined and a piece without a port fail} {
    set resistors {{a b 1.0} {b c 1.0} {x y 1.0}}
    list [refused {tiles::network::nets $resistors {P a Q z}} "port Q names node z, which no element reaches"] \
        [refused {tiles::network::nets $resistors {P a Q c R x}} "ports P and Q are joined by the wiring"] \
        [refused {tiles::network::nets $resistors {P a}} "node x reaches no port"] \
        [dict map {port list} [tiles::network::nets $resistors {P c R y}] {llength $list}]
} {refused refused refused {P 2 R 1}}

test current-5 {densities: two paths of unequal width, the worst first in both orders of the elements} {
    # 1 mA into a, to port g through 1 um of Metal1 0.5 um wide (0.2 ohm) and 1 um of Metal2 2 um
    # wide (0.05 ohm): 0.2 mA in the first, 0.4 mA/um, 40 % of 1 mA/um; 0.8 mA in the second,
    # 0.4 mA/um, 20 % of 2 mA/um; then 1 mA through 4 Via1 cuts, 0.25 mA a cut, 62.5 % of 0.4 mA
    set sheet {metal1 0.1 metal2 0.1 via1 9}
    set limits {metal1 1e-3 metal2 2e-3 via1 4e-4}
    set one {{wire g a metal1 1 0.5} {wire g a metal2 1 2}}
    set two {{wire g a metal2 1 2} {wire g a metal1 1 0.5}}
    set result {}
    foreach elements [list $one $two [concat $one {{via a s via1 4}}]] {
        set ports {P g}
        set currents {a 1e-3}
        if {[llength $elements] == 3} {
            set currents {s 1e-3}
        }
        set rows [tiles::network::densities $elements $sheet $limits $currents $ports]
        lappend result [lmap row $rows {list [lindex $row 0 3] [format %.3f [lindex $row 3]]}]
    }
    set result
} {{{metal1 0.400} {metal2 0.200}} {{metal1 0.400} {metal2 0.200}} {{via1 0.625} {metal1 0.400} {metal2 0.200}}}

test current-6 {a density just past the kit's limit is refused and one just inside passes} {
    # 1 um of Metal1 0.1 um wide carries one unit's collector current: 1 mA/um at 0.1 mA
    set wiring {elements {{wire c:1 c:in metal1 1 0.1}} taps {{1 c c:1 1.0}} ports {IN c:in}}
    list [refused {tiles::mirror::check_current {D A D} $wiring 1.01e-4 100} \
            "a rated current of 0.101 mA per unit puts 101 % of the kit's limit in wire c:1 c:in metal1 1 0.1"] \
        [format %.3f [lindex [tiles::mirror::check_current {D A D} $wiring 0.99e-4 100] 0 3]]
} {refused 0.990}

test current-7 {mirror_s worst density against a hand calculation} {
    # the worst element is a reference collector strap of Metal1 0.6 um wide: its unit's 0.1 mA and
    # half of the four units' base currents at beta 100, (0.1 + 4 x 0.001 / 2) / 0.6 = 0.170 mA/um
    set plan [tiles::mirror::plan {-order DABBAD}]
    set wiring [tiles::mirror::wiring $plan $current_fixture_pins]
    set rows [tiles::mirror::check_current [dict get $plan units] $wiring [dict get $plan rating] 100]
    lassign [lindex $rows 0] element current density ratio
    set hand [expr {(0.1 + 4 * 0.001 / 2) / 0.6}]
    list [format %.3f $hand] [lrange $element 3 end] [expr {abs($ratio - $hand) < 0.02 * $hand}] \
        [expr {abs($ratio - 2 * $hand) < 0.02 * $hand}]
} {0.170 {metal1 0.825 0.6} 1 0}

test current-8 {ratings out of range, and one just past what an Nx 1 collector pin carries, are refused} {
    # the 1.85 um pin takes a strap up to its own length; the reference strap carries its unit's
    # current and half of four base currents at beta 100: 1.81 mA x 1.02 = 1.846 mA fits, 1.82 mA does not
    set fits [tiles::mirror::plan {-order DABBAD -rating 1.81}]
    set past [tiles::mirror::plan {-order DABBAD -rating 1.82}]
    set rows [tiles::mirror::check_current [dict get $fits units] [tiles::mirror::wiring $fits $current_fixture_pins] \
        [dict get $fits rating] 100]
    list [refused {tiles::mirror::plan {-rating 0.0009}} "rated current per emitter (mA) 0.0009 is outside*"] \
        [refused {tiles::mirror::plan {-rating 2.01}} "rated current per emitter (mA) 2.01 is outside*"] \
        [refused {tiles::pair::plan {-rating x}} "rated current per emitter (mA) 'x' is not a number"] \
        [expr {[lindex $rows 0 3] < 1.0}] \
        [refused {tiles::mirror::wiring $past $current_fixture_pins} \
            "a collector current of 1.856 mA needs a 1.86 um strap, wider than the 1.850 um collector pin of Nx 1"] \
        [refused {tiles::pair::wiring [tiles::pair::plan {-order DABBAD -rating 1.86}] $current_fixture_pins} \
            "a collector current of 1.860 mA needs a 1.87 um strap*"]
} {refused refused refused 1 refused refused}

test current-9 {strap width: its own current or the pin's Metal1 beside it, whichever needs more, and the step above} {
    # pin 2 um by 0.24 um at 1 mA/um: 1.2 mA needs 1.21 um; 0.5 mA leaves the pin's ends carrying
    # the rest, so the strap covers 2 x (1 - 2 x 0.24 / 0.5) = 0.08 of it and the 0.6 um floor wins
    set pin {0 0 2 0.24}
    list [format %.2f [tiles::mirror::strap_width 1.2e-3 $pin 1e-3 1]] \
        [format %.2f [tiles::mirror::strap_width 0.5e-3 $pin 1e-3 1]] \
        [format %.2f [tiles::mirror::strap_width 1.99e-3 $pin 1e-3 1]] \
        [refused {tiles::mirror::strap_width 2.0e-3 $pin 1e-3 1} "*needs a 2.01 um strap, wider than the 2.000 um collector pin of Nx 1"]
} {1.21 0.60 2.00 refused}

test current-10 {the reference units spread through the output units, mirrored about the row's centre} {
    list [tiles::mirror::interleave 1 2] [tiles::mirror::interleave 2 4] [tiles::mirror::interleave 10 50] \
        [refused {tiles::mirror::interleave 3 4} "3 reference units do not spread evenly among 4 output units"] \
        [refused {tiles::mirror::interleave 4 5} "4 reference units do not spread evenly among 5 output units"] \
        [refused {tiles::mirror::interleave 0 5} "reference units 0 is outside*"] \
        [refused {tiles::mirror::interleave 2 x} "output units 'x' is not*"] \
        [string equal [tiles::mirror::interleave 10 50] [string reverse [tiles::mirror::interleave 10 50]]]
} {DBABD DBABBABD DBBBABBBBBABBBBBABBBBBABBBBBABBBBABBBBBABBBBBABBBBBABBBBBABBBD refused refused refused refused 1}

test current-11 {split ports: own nets for the output group's base and emitter, on their own layers} {
    set plan [tiles::mirror::plan {-order DABBAD -split 1}]
    set wiring [tiles::mirror::wiring $plan $current_fixture_pins]
    set nets [tiles::network::nets [tiles::network::resistors [dict get $wiring elements] \
        [tiles::network::sheet [models::stack::kit_path]]] [dict get $wiring ports]]
    set layers {}
    foreach {name layer point} [dict get $wiring labels] {
        lappend layers $name $layer
    }
    set rows [tiles::mirror::check_current [dict get $plan units] $wiring [dict get $plan rating] 100]
    list [lsort [dict keys $nets]] $layers [expr {[lindex $rows 0 3] < 1.0}]
} {{BO BR EO ER IN OUT} {OUT metal1 IN metal2 BO metal1 BR metal2 EO metal3 ER metal4} 1}

test current-12 {split wiring error: the reference units' emitters pass two via layers and the Metal4 strap} {
    set plan [tiles::mirror::plan {-order DABBAD -split 1}]
    set wiring [tiles::mirror::wiring $plan $current_fixture_pins]
    set sheet [tiles::network::sheet [models::stack::kit_path]]
    set result [tiles::mirror::wiring_error [dict get $plan units] [dict get $wiring elements] $sheet 1e-4 800 27 \
        [dict get $wiring ports] [dict get $wiring taps]]
    # the reference units' emitters sit higher, so the output carries more: a positive emitter term
    list [expr {[dict get $result emitter] > 0.1}] [expr {abs([dict get $result total] - [dict get $result emitter] - [dict get $result base]) < 1e-3}]
} {1 1}

test current-13 {at Nx 10 the fixed emitter strap sets the greatest rating, and a rating past it is refused} {
    # the PCell's pins of mirror_nx10; the collector straps would take 1.81 mA per emitter, but the
    # 3.6 um Metal2 emitter strap beside the port carries two units' emitter currents
    set pins [tiles::pcell::read_pins [file join $root tests fixtures mirror_nx10_devices.pins] 6]
    set result {}
    foreach kind {mirror pair} {
        set fits [tiles::${kind}::plan {-order DABBAD -nx 10 -rating 0.1}]
        set rows [tiles::mirror::check_current [dict get $fits units] [tiles::${kind}::wiring $fits $pins] 1e-3 100]
        lappend result [expr {[lindex $rows 0 3] < 1.0}] \
            [refused {tiles::${kind}::wiring [tiles::${kind}::plan {-order DABBAD -nx 10 -rating 1.81}] $pins} \
                "a rated current of 18.100 mA per unit puts 237 % of the kit's limit in wire e:2 e:e metal2 *"]
    }
    set result
} {1 refused 1 refused}
