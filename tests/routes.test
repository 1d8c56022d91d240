package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root tiles tiles.tcl]
source [file join $root design rf.tcl]
source [file join $root design spice.tcl]
source [file join $root design circuit.tcl]

set routes_stack [models::stack::load [models::stack::kit_path]]
set routes_cases [file join $root tests cases]

proc routes_ratio {a b} {
    return [format %.3f [expr {double($a) / $b}]]
}

proc routes_pico {value} {
    return [format %.2f [expr {$value * 1e12}]]
}

proc routes_straight {args} {
    return [models::routes::straight $::routes_stack {*}$args]
}

proc routes_strap {args} {
    return [models::routes::strap $::routes_stack {*}$args]
}

# --- straight bars -------------------------------------------------------------------------------

# 150 um by 10 um on TopMetal2 (3 um thick): 2e-7 x 150e-6 x (ln(300 / 13) + 0.5 + 0.2235 x 13 / 150)
# = 3e-11 x (3.13883 + 0.5 + 0.01937) = 0.10975 nH, the "about 0.11 nH" of the design review's row 13
test routes-1 {the straight bar on TopMetal2 has the hand figure's partial inductance} {
    set bar [routes_straight TopMetal2 150 10]
    list [routes_ratio [dict get $bar self] 1.0975e-10] [expr {abs([dict get $bar self] / 0.11e-9 - 1) < 0.01}] \
        [routes_ratio [expr {[dict get $bar inductance] - [dict get $bar crowding_change]}] 1.0975e-10]
} {1.000 1 1.000}

# the filament formula at the section's mean distance 0.2235 (w + t) is a second form of the bar
test routes-2 {the filament kernel at the section distance agrees with the bar formula} {
    set result {}
    foreach {length width thickness} {150 10 3 20 5 0.49 1000 2 2} {
        set kernel [models::routes::filament $length $length 0 [models::routes::section_distance $width $thickness]]
        lappend result [expr {abs($kernel / [models::routes::bar $length $width $thickness] - 1) < 2e-3}]
    }
    set result
} {1 1 1}

# two thin strips touching edge to edge: ln g = ln w + 2 ln 2 - 3/2, so g = 4 exp(-1.5) w = 0.8925 w;
# far apart g tends to the centre distance
test routes-3 {the strips' mean distance has the closed-form values} {
    list [format %.4f [models::routes::strip_distance 1 1 1]] [format %.4f [models::routes::strip_distance 10 10 10]] \
        [expr {abs([models::routes::strip_distance 2 3 1000] / 1000 - 1) < 1e-6}] \
        [refused {models::routes::strip_distance 10 10 9.9} {*overlap*}]
} {0.8925 8.9252 1 refused}

# a 150 um TopMetal2 pair, 10 um wide and 5 um apart: self 109.75 pH each; the strips' mean distance
# at 15 um centres is 10 exp(0.36447) = 14.397 um, so M = 3e-11 (asinh(10.419) - sqrt(1 + 0.09598^2)
# + 0.09598) = 63.91 pH and the loop with uniform current 2 (109.75 - 63.91) = 91.67 pH; at DC R is
# twice 0.165 ohm. The crowding between the two lines takes inductance off and adds resistance.
test routes-4 {a route with its return path has the hand figure's loop inductance and both leads' resistance} {
    set pair [routes_straight TopMetal2 150 10 {} {spacing 5}]
    list [routes_ratio [dict get $pair mutual] 63.91e-12] \
        [routes_ratio [expr {[dict get $pair inductance] - [dict get $pair crowding_change]}] 91.67e-12] \
        [routes_ratio [dict get $pair dc] 0.330] [dict get $pair solution] \
        [expr {[dict get $pair crowding_change] < 0 && [dict get $pair resistance] > [dict get $pair dc]}]
} {1.000 1.000 1.000 filaments 1}

# TopMetal2: 0.011 ohm/sq x 3 um = 33 nohm m, skin depth sqrt(3.3e-8 / (pi 5e9 4 pi 1e-7)) = 1.293 um,
# x = 3 / (2 x 1.293) = 1.160, x (sinh 2x + sin 2x) / (cosh 2x - cos 2x) = 1.1504, so the slab formula
# gives the 150 um by 10 um bar 0.165 ohm at DC and 0.1898 ohm at 5 GHz. The slab stays as a check on
# a lone line: the filament solution, which also crowds the current to the line's edges, lies above
# it and under twice it. Metal2 (0.49 um, depth 1.478 um) is thinner than its skin depth, is taken as
# a slab, and keeps its DC figure within 0.1 %
test routes-5 {the resistance at 5 GHz follows the hand figure of the skin depth, and the lone line's solution lies above it} {
    set bar [routes_straight TopMetal2 150 10]
    set thin [routes_straight Metal2 100 2]
    lassign [models::routes::resistance $routes_stack TopMetal2 150 10 5e9] dc slab
    list [format %.3f [models::stack::skin_depth 0.011 3.0 5e9]] [format %.4f [dict get $bar dc]] \
        [routes_ratio $slab 0.18982] [expr {[dict get $bar resistance] > $slab && [dict get $bar resistance] < 2 * $slab}] \
        [format %.3f [models::stack::skin_depth 0.088 0.49 5e9]] [dict get $thin solution] \
        [expr {abs([dict get $thin resistance] / [dict get $thin dc] - 1) < 1e-3}]
} {1.293 0.1650 1.000 1 1.478 slab 1}

# --- straps --------------------------------------------------------------------------------------

# an independent double sum over the bar with the kernel 1e-7 / sqrt(d^2 + g^2) per um^2, g the
# section's mean distance, for a current profile along 0 to 1
proc routes_double_sum {length width thickness profile count} {
    set g [models::routes::section_distance $width $thickness]
    set step [expr {double($length) / $count}]
    set currents {}
    for {set i 0} {$i < $count} {incr i} {
        lappend currents [apply $profile [expr {($i + 0.5) / $count}]]
    }
    set total 0.0
    for {set i 0} {$i < $count} {incr i} {
        set ii [lindex $currents $i]
        for {set j 0} {$j < $count} {incr j} {
            set d [expr {($i - $j) * $step}]
            set total [expr {$total + $ii * [lindex $currents $j] / sqrt($d * $d + $g * $g)}]
        }
    }
    return [expr {1e-7 * 1e-6 * $total * $step * $step}]
}

# 110 um by 5 um on Metal2 (0.49 um): the bar has 2.2e-11 x (ln(220 / 5.49) + 0.5 + 0.2235 x 5.49 / 110)
# = 92.44 pH and 0.088 x 22 = 1.936 ohm. Uniform pickup from one end puts one third of each in the
# path by hand (30.81 pH, 0.6453 ohm); the energy sum gives less inductance, because a bar's partial
# inductance grows faster than its length and the current fades along it
test routes-6 {the end-fed strap lies within 10 % of one third of the bar and on the double sum} {
    set strap [routes_strap Metal2 110 5 end {} 1 0 {} {} 0]
    set sum [routes_double_sum 110 5 0.49 {{u} {expr {1.0 - $u}}} 300]
    list [expr {abs([dict get $strap inductance] / 30.81e-12 - 1) < 0.10}] [routes_pico [dict get $strap inductance]] \
        [expr {abs([dict get $strap inductance] / $sum - 1) < 0.03}] [routes_ratio [dict get $strap dc] [expr {1.936 / 3}]]
} {1 28.39 1 1.000}

# fed from the centre: each 55 um half (38.72 pH as a bar) carries half the current, so by the third
# of each half 2 x 38.72 / 3 / 4 = 6.45 pH (the plan's 6 pH); the halves' currents run apart, and
# their mutual term -2 x 1e-7 x 55e-6 x J / 4 with J the double integral of (1 - x)(1 - y) / (x + y)
# over the unit square (0.5907) takes 1.62 pH off: 4.83 pH by hand. R is one twelfth of the bar's
proc routes_unit_integral {count} {
    set total 0.0
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {($i + 0.5) / $count}]
        for {set j 0} {$j < $count} {incr j} {
            set y [expr {($j + 0.5) / $count}]
            set total [expr {$total + (1 - $x) * (1 - $y) / ($x + $y)}]
        }
    }
    return [expr {$total / ($count * $count)}]
}

test routes-7 {the centre-fed strap lies within 15 % of the hand figure with the halves' mutual term} {
    set strap [routes_strap Metal2 110 5 centre {} 1 0 {} {} 0]
    set j [routes_unit_integral 400]
    set hand [expr {2 * 38.72e-12 / 12 - 2 * 1e-7 * 55e-6 * $j / 4}]
    list [format %.3f $j] [routes_pico $hand] [expr {abs([dict get $strap inductance] / $hand - 1) < 0.15}] \
        [routes_pico [dict get $strap inductance]] [routes_ratio [dict get $strap dc] [expr {1.936 / 12}]]
} {0.590 4.83 1 4.29 1.000}

# fed at both ends the largest currents sit apart, so the halves' mutual term is smaller than from
# the centre and the inductance larger; the dissipation is the same twelfth
test routes-8 {a strap fed at both ends has more inductance than from its centre and the same resistance} {
    set centre [routes_strap Metal2 110 5 centre {} 1 0 {} {} 0]
    set both [routes_strap Metal2 110 5 both {} 1 0 {} {} 0]
    set sum [routes_double_sum 110 5 0.49 {{u} {expr {0.5 - $u}}} 300]
    list [expr {[dict get $both inductance] > [dict get $centre inductance]}] \
        [expr {abs([dict get $both inductance] / $sum - 1) < 0.03}] [routes_ratio [dict get $both dc] [dict get $centre dc]]
} {1 1 1.000}

# five rows of 75.6 um by 5 um on Metal2 at 12 um, a TopMetal1 spine 20 um wide across them, taps of
# 420 Via2, Via3 and Via4 cuts and 115 TopVia1 cuts, 100 TopVia2 cuts at the feed. By hand at DC:
# rows 0.088 x 15.12 / 12 / 5 = 0.02218 ohm; spine pieces of 0.018 x 12 / 20 = 0.0108 ohm carrying
# 1/5, 2/5, 2/5 and 1/5 of the current, 0.0108 x 0.4 = 0.00432 ohm; taps (3 x 9 / 420 + 2.2 / 115) / 5
# = 0.01668 ohm; feed 1.1 / 100 = 0.011 ohm: 0.05418 ohm in all
test routes-9 {a strap of rows with a spine has the hand figure's resistance} {
    set strap [routes_strap Metal2 75.6 5 centre {TopVia2 100} 5 12 {layer TopMetal1 width 20} \
        {Via2 420 Via3 420 Via4 420 TopVia1 115} 0]
    list [routes_ratio [dict get $strap dc] 0.05418] [routes_ratio [dict get $strap rows_resistance] 0.02218]
} {1.000 1.000}

test routes-10 {the strap's energy sum has converged at its piece count} {
    set coarse [routes_strap Metal2 110 5 centre {} 1 0 {} {} 0]
    set saved $models::routes::pieces
    set models::routes::pieces 160
    set fine [routes_strap Metal2 110 5 centre {} 1 0 {} {} 0]
    set models::routes::pieces $saved
    expr {abs([dict get $coarse inductance] / [dict get $fine inductance] - 1) < 0.01}
} 1

# --- the one-turn loop against the PCell's estimate -------------------------------------------------

# inductor2 at its defaults: w 2, s 2.1, d 15.48, one turn; its centreline 17.48 um across, its leads
# 30 um long at 4.1 um. The PCell shows lEstim 33.303 pH and rEstim 577.7 mohm at these defaults only
test routes-11 {the one-turn octagon of eight bars with its leads lies within 30 % of the PCell's estimate} {
    set bars [models::routes::octagon_loop 17.48 4.1 30]
    set inductance [models::routes::path_inductance $bars 2 3]
    set resistance [expr {0.011 * [models::routes::path_length $bars] / 2}]
    list [llength $bars] [routes_ratio $inductance 33.303e-12] [routes_ratio $resistance 0.5777] \
        [expr {abs($inductance / 33.303e-12 - 1) < 0.3 && abs($resistance / 0.5777 - 1) < 0.3}] \
        [expr {abs($inductance / 2 / 33.303e-12 - 1) < 0.3 || abs($inductance * 2 / 33.303e-12 - 1) < 0.3}]
} {11 1.182 1.084 1 0}

# the same octagon closed, without leads, against the circle of equal perimeter that the spiral
# model uses (25.37 pH by hand in the spiral model's tests) and the Neumann integral of neumann.py
# (its lower flat is two bars, split where the leads would leave)
test routes-12 {the closed octagon of bars agrees with the spiral model's coil within 5 %} {
    set bars [models::routes::octagon_loop 17.48 0 0]
    set coil [dict get [models::spiral::model $routes_stack inductor2 2 2.1 15.48] coil]
    list [llength $bars] [expr {abs([models::routes::path_inductance $bars 2 3] / $coil - 1) < 0.05}]
} {9 1}

# bars at right angles do not couple; antiparallel bars couple negatively
test routes-13 {the mutual term of two filaments follows their angle} {
    list [models::routes::segment_mutual {0 0 10 0} {20 0 20 10}] \
        [expr {[models::routes::segment_mutual {0 0 10 0} {10 5 0 5}] < 0}] \
        [expr {abs([models::routes::segment_mutual {0 0 10 0} {0 5 10 5}] + [models::routes::segment_mutual {0 0 10 0} {10 5 0 5}]) < 1e-20}] \
        [expr {[models::routes::segment_mutual {0 0 10 0} {10 0 20 10}] > 0}]
} {0.0 1 1 1}

# --- vias ----------------------------------------------------------------------------------------

# TopVia2 0.9 um at 1.06 um with 0.5 um enclosure: floor((10 - 1 + 1.06) / 1.96) = 5 a side in a 10 um
# landing; Via2 0.19 um at 0.29 um with 0.05 um: floor(5.19 / 0.48) = 10 by floor(20.19 / 0.48) = 42
test routes-14 {a via array takes the kit's count of cuts and no more} {
    list [models::routes::array_cuts $routes_stack TopVia2 {10 10}] [models::routes::array_cuts $routes_stack Via2 {5 20}] \
        [routes_ratio [lindex [models::routes::via_figures $routes_stack {Via2 420} {5 20}] 1] [expr {9.0 / 420}]] \
        [refused {models::routes::via_figures $routes_stack {TopVia2 26} {10 10}} {*26 TopVia2 cuts do not fit*}] \
        [refused {models::routes::via_figures $routes_stack {Via2 421} {5 20}} {*421 Via2 cuts*}] \
        [refused {models::routes::via_figures $routes_stack {TopVia2 0} {10 10}} {*not a positive integer*}] \
        [refused {models::routes::via_figures $routes_stack {TopVia2} {10 10}} {*not name and cut-count pairs*}] \
        [refused {models::routes::via_figures $routes_stack {Via9 4} {10 10}} {*no via Via9*}]
} {25 420 1.000 refused refused refused refused refused}

# the rise from the top of TopMetal1 to TopMetal2: the 4.8 um oxide holds the 2 um TopMetal1, so
# 2.8 um, as a bar 10 um square
test routes-15 {a via column adds its rise's inductance and its cuts' resistance in series} {
    set with [routes_straight TopMetal2 50 10 {TopVia2 25}]
    set without [routes_straight TopMetal2 50 10]
    list [routes_ratio [expr {[dict get $with inductance] - [dict get $without inductance]}] [models::routes::bar 2.8 10 10]] \
        [routes_ratio [expr {[dict get $with dc] - [dict get $without dc]}] [expr {1.1 / 25}]]
} {1.000 1.000}

# --- accepted ranges -----------------------------------------------------------------------------

test routes-16 {a route just past each accepted width and length is refused, one at the limit passes} {
    list [refused {routes_straight TopMetal2 100 1.99} {*outside 2.0 to 30.0*}] [dict exists [routes_straight TopMetal2 100 2.0] inductance] \
        [refused {routes_straight Metal1 100 0.159} {*outside 0.16*}] [dict exists [routes_straight Metal1 100 0.16] inductance] \
        [refused {routes_straight TopMetal2 100 30.01} {*outside*}] [dict exists [routes_straight TopMetal2 100 30.0] inductance] \
        [refused {routes_straight TopMetal2 9.99 10} {*length 9.99 is outside 10*}] [dict exists [routes_straight TopMetal2 10 10] inductance] \
        [refused {routes_straight TopMetal2 2000.01 10} {*outside*}] \
        [refused {routes_straight Metal9 100 10} {*not one of*}] [refused {routes_straight TopMetal2 1OO 10} {*not a number*}]
} {refused 1 refused 1 refused 1 refused 1 refused refused refused}

# TM2.bR asks 5 um between TopMetal2 lines over 5 um wide that run side by side over 50 um
test routes-17 {a return path just under the kit's space is refused} {
    list [refused {routes_straight TopMetal2 60 10 {} {spacing 4.99}} {*under the kit's 5.0 um*}] \
        [dict exists [routes_straight TopMetal2 60 10 {} {spacing 5.0}] inductance] \
        [dict exists [routes_straight TopMetal2 50 10 {} {spacing 2.0}] inductance] \
        [refused {routes_straight TopMetal2 50 10 {} {spacing 1.99}} {*under the kit's 2.0 um*}] \
        [dict exists [routes_straight TopMetal2 60 5 {} {spacing 2.0}] inductance] \
        [refused {routes_straight TopMetal2 60 10 {} {width 10}} {*gives no spacing*}] \
        [refused {routes_straight TopMetal2 60 10 {} {spacing 5 layer TopMetal1}} {*one plane only*}] \
        [refused {routes_straight TopMetal2 60 10 {} {spacing 5 depth 3}} {*not one of layer, width, spacing*}] \
        [refused {routes_straight TopMetal2 60 10 {} {spacing}} {*key and value pairs*}]
} {refused 1 1 refused 1 refused refused refused refused}

test routes-18 {a strap outside its accepted forms is refused} {
    list [refused {routes_strap Metal2 110 5 middle} {*not one of end, centre, both*}] \
        [refused {routes_strap Metal2 75.6 5 centre {} 4 12 {layer TopMetal1 width 20}} {*odd count*}] \
        [refused {routes_strap Metal2 75.6 5 end {} 5 12 {layer TopMetal1 width 20}} {*joined at their centres*}] \
        [refused {routes_strap Metal2 75.6 5 centre {} 5 5.23 {layer TopMetal1 width 20}} {*row pitch 5.23 is outside*}] \
        [dict exists [routes_strap Metal2 75.6 5 centre {} 5 5.24 {layer TopMetal1 width 20}] inductance] \
        [refused {routes_strap Metal2 75.6 5 centre {} 21 12 {layer TopMetal1 width 20}} {*1 to 19*}] \
        [refused {routes_strap Metal2 75.6 5 centre {} 5 12} {*needs a spine*}] \
        [refused {routes_strap Metal2 75.6 5 centre {} 1 0 {layer TopMetal1 width 20}} {*several rows*}] \
        [refused {routes_strap Metal2 75.6 5 centre {} 5 12 {layer TopMetal1}} {*gives no width*}]
} {refused refused refused refused 1 refused refused refused refused}

# --- descriptions and their elements -------------------------------------------------------------

# a route has its series L, its DC R, the pair R_x parallel to L_x that holds its rise of R at the
# frequency (omega L_x = R_x = 2 (R - R_dc), L less (R - R_dc) / omega), and its oxide and silicon
# network at each end; a strap has the four series elements only
test routes-19 {a good description is read and gives the elements of each route and strap} {
    set entries [models::routes::read [file join $routes_cases routes_good.routes]]
    set lines [models::routes::elements $routes_stack $entries]
    set first [models::routes::figures $routes_stack [lindex $entries 0]]
    set omega [expr {2 * acos(-1) * 5e9}]
    set extra [expr {[dict get $first resistance] - [dict get $first dc]}]
    list [llength $entries] [llength $lines] [lrange [lindex $lines 0] 0 2] \
        [expr {[lindex $lines 0 3] == [format %.5e [expr {[dict get $first inductance] - $extra / $omega}]]}] \
        [expr {[lindex $lines 1 3] == [format %.5e [dict get $first dc]]}] [lindex $lines 1 end] \
        [expr {[lindex $lines 2 3] == [format %.5e [expr {2 * $extra}]]}] \
        [expr {[lindex $lines 3 3] == [format %.5e [expr {2 * $extra / $omega}]]}] \
        [lmap line [lrange $lines 1 9] {lindex $line 0}] [lrange [lindex $lines end] 0 2]
} {3 24 {lroute_lead_x ef route_lead_x} 1 1 tc1=0.00353 1 1 {rroute_lead_x rroute_lead_x_x lroute_lead_x_x croute_lead_xoxa croute_lead_xsia rroute_lead_xsia croute_lead_xoxb croute_lead_xsib rroute_lead_xsib} {lroute_strap_x_x route_strap_x_x ef}}

test routes-20 {a garbled or missing description fails} {
    set result {}
    foreach {file pattern} {
        routes_unknown_key.routes {*unknown key 'height'*} routes_no_width.routes {*gives no width*}
        routes_twice.routes {*described twice*} routes_unbalanced.routes {*unparsed*}
        routes_odd.routes {*key without a value*} routes_empty.routes {*describes no route*}
        no_such.routes {*is missing*}
    } {
        lappend result [refused {models::routes::read [file join $routes_cases $file]} $pattern]
    }
    foreach {file pattern} {routes_bad_layer.routes {*not one of*} routes_bad_number.routes {*not a number*}} {
        lappend result [refused {models::routes::elements $routes_stack [models::routes::read [file join $routes_cases $file]]} $pattern]
    }
    lappend result [refused {models::routes::parse "cable x from a to b layer TopMetal2 length 5 width 2"} {*kind 'cable'*}] \
        [refused {models::routes::parse "route x from a to a layer TopMetal2 length 50 width 2"} {*to itself*}] \
        [refused {models::routes::parse "route 1x from a to b layer TopMetal2 length 50 width 2"} {*not a plain word*}] \
        [refused {models::routes::parse "route x from a to b layer TopMetal2 length 50 width 2 width 3"} {*gives width twice*}]
} {refused refused refused refused refused refused refused refused refused refused refused refused refused}

# a second simulation of the elements: ngspice's impedance of a route's L and R at 5 GHz, and its
# resistance at DC (an operating point with 1 A through it) and at 1 kHz
test routes-21 {ngspice sees a route's elements as the model's series L and R, and its DC resistance at DC} {
    set entries [models::routes::parse "route lead_x from a to b layer TopMetal2 length 70 width 20 return {spacing 5} vias {TopVia2 100}"]
    set figures [models::routes::figures $routes_stack [lindex $entries 0]]
    set folder [file join $root build test routes]
    file mkdir $folder
    # the series branch's current is the one in vb, since b's shunt is shorted and a's is beside the branch
    set lines [list "route elements" "iin 0 a dc 1 ac 1" {*}[models::routes::elements $routes_stack $entries] "vb b 0 0" \
        ".control" "op" "let r_dc = v(a) / i(vb)" "print r_dc" "ac lin 1 5e9 5e9" "let z = v(a) / i(vb)" "let z_re = real(z)" \
        "let z_im = imag(z)" "print z_re z_im" "ac lin 1 1e3 1e3" "let z_low = real(v(a) / i(vb))" "print z_low" ".endc" ".end"]
    set deck [file join $folder routes.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set output [exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1]
    foreach name {r_dc z_re z_im z_low} {
        if {![regexp "$name = (\\S+)" $output -> $name]} {
            error "ngspice printed no $name:\n$output"
        }
    }
    list [routes_ratio $z_re [dict get $figures resistance]] \
        [routes_ratio [expr {$z_im / (2 * acos(-1) * 5e9)}] [dict get $figures inductance]] \
        [routes_ratio $r_dc [dict get $figures dc]] [routes_ratio $z_low [dict get $figures dc]] \
        [expr {[dict get $figures resistance] / [dict get $figures dc] > 1.3}]
} {1.000 1.000 1.000 1.000 1}

# --- the floorplan -------------------------------------------------------------------------------

set routes_sizing [dict create units 50 le {inductor2 17 90.42} lc {inductor3 17 151.59} lm {inductor3 10 233.35} \
    lload {inductor3 20 242.17} lmo {inductor3 16 224.32}]
set routes_groups {lead_lm lead_le lead_lc lead_lload lead_lmo ground_le ground_lm ground_nb strap_e strap_b bank_base}

# the ground routes by hand: L_e's lead (17 um) at y 150 with its return on the north, so its ground
# route (20 um) starts 8.5 + 5 + 10 = 23.5 um north of the lead at the core's edge, (0, 173.5): 10 um
# west, a jog counted in the next run, 76.5 um north to y 250 and 25 um east to the ground point
# (15, 250): runs of 86.5 and 25 um. L_m's (10 um) return on the west puts its route's start at x
# 60 - 5 - 5 - 10 = 40: 10 um north and 25 um west, one run of 35 um. L_c's (17 um) return on the
# east puts NB's bypass ground at x 83.5: 215 um north over the core, 68.5 um west and 35 um north
# to the ground point
test routes-22 {the floorplan gives every lead, ground route, strap and the bank route, each a chain from its node to its end} {
    set entries [floorplan::routes $routes_sizing $routes_stack]
    set chains {}
    foreach group $routes_groups {
        set parts [lmap entry $entries {expr {[regexp "^${group}(_\\d+)?$" [dict get $entry name]] ? $entry : [continue]}}]
        lappend chains [list [dict get [lindex $parts 0] from] [dict get [lindex $parts end] to]]
    }
    set expected [lmap group $routes_groups {floorplan::nodes $group}]
    list [llength $entries] [expr {$chains eq $expected}] \
        [lmap entry $entries {expr {[dict get $entry kind] eq "route" ? [format %g [dict get $entry length]] : [continue]}}]
} {19 1 {40 50 20 100 20 40 20 50 150 20 86.5 25 35 215 68.5 35 50}}

# 50 units and 10 QR units over five rows: 12 sites of 6.3 um, 75.6 um; a lead is as wide as its
# spiral's turns, at least 10 um; the two-turn pins on TopMetal1 take as many TopVia2 cuts as the
# lead's square holds, floor((17 - 1 + 1.06) / 1.96) = 8 a side. A lead's part inside the core runs
# alone and carries its length as inside; a part outside runs beside its return at the kit's space
test routes-23 {the floorplan sizes the straps, leads and ground routes and marks their parts inside the core} {
    set entries [floorplan::routes $routes_sizing $routes_stack]
    set byname [dict create]
    foreach entry $entries {
        dict set byname [dict get $entry name] $entry
    }
    list [dict get $byname strap_e length] [dict get $byname lead_lm width] [dict get $byname lead_le_1 width] \
        [dict get $byname lead_lc_2 vias] [dict exists $byname lead_le_2 vias] \
        [dict get $byname lead_le_1 inside] [dict exists $byname lead_le_1 return] [dict get $byname lead_le_2 return] \
        [dict exists $byname lead_le_2 inside] [dict get $byname lead_lmo_2 return] \
        [dict exists $byname ground_nb_1 inside] [dict get $byname ground_nb_3 to] [dict get $byname ground_le_1 width] \
        [refused {floorplan::routes [dict replace $routes_sizing units 52] $routes_stack} {*do not fill 5 rows*}] \
        [lmap entry [floorplan::routes [dict create le {inductor2 20 110.08}] $routes_stack] {dict get $entry name}]
} {75.6 10 17 {TopVia2 64 TopVia2 64} 0 50.0 0 {spacing 2.0} 0 {spacing 5.0} 0 0 20.0 refused {lead_le_1 lead_le_2 ground_le_1 ground_le_2}}

# the least gap: L_e's marker 20 um from the core (NB's ground route 5 um from L_c's lead inside the
# core is at its limit too). Each moved just past its limit fails, and at the limit passes: L_c's
# pins 0.01 um north put its marker 19.99 um from the core; L_mo's lead 2.095 um west puts its
# return (8 + 2 + 16 um west of the lead's centre line, at x 221.905) 19.99 um from L_c's marker
# (x 201.915); L_e's lead taken 18.51 um further into the core puts it 4.99 um from NB's ground
# route (x 73.5), which runs beside it over more than 50 um, where TM2.bR asks 5 um
test routes-24 {the floorplan's check finds the least gap and refuses a marker, lead or ground route past its limit} {
    set least [floorplan::check $routes_sizing $routes_stack]
    set saved $floorplan::spirals
    set result [list $least]
    # a marker: L_c's pins 0.01 um north of 20 um from the core
    dict set floorplan::spirals lc pins {60 -19.99}
    dict set floorplan::spirals lc path {{60 100} {60 -19.99}}
    lappend result [refused {floorplan::check $routes_sizing $routes_stack} {*the marker of lc is 19.99 um from core, under the 20.0 um*}]
    set floorplan::spirals $saved
    # a lead against another spiral's marker
    dict set floorplan::spirals lmo path {{247.905 0} {247.905 -50} {400 -50} {400 -70}}
    lappend result [refused {floorplan::check $routes_sizing $routes_stack} {*the lead of lmo, part 1 is 19.99 um from the marker of lc, under the 20.0 um*}]
    dict set floorplan::spirals lmo path {{247.915 0} {247.915 -50} {400 -50} {400 -70}}
    lappend result [format %.2f [lindex [floorplan::check $routes_sizing $routes_stack] 2]]
    set floorplan::spirals $saved
    # a lead against another spiral's ground route
    dict set floorplan::spirals le path {{68.51 150} {-20 150}}
    lappend result [refused {floorplan::check $routes_sizing $routes_stack} {*the lead of le, part 1 is 4.99 um from the ground route ground_nb, run 1, under the 5.0 um*}]
    dict set floorplan::spirals le path {{68.5 150} {-20 150}}
    lappend result [string is list [floorplan::check $routes_sizing $routes_stack]]
    set floorplan::spirals $saved
    lappend result [floorplan::gap {0 0 10 10} {30 0 40 10}] [floorplan::gap {30 0 40 10} {0 0 10 10}] \
        [floorplan::gap {0 0 10 10} {5 5 20 20}]
} {{le core 20} refused refused 20.00 refused 1 20 20 -5}

test routes-25 {a floorplan route group that does not exist fails} {
    list [refused {floorplan::nodes lead_lx} {*no route group*}] [refused {floorplan::nodes strap_c} {*no route group*}] \
        [floorplan::nodes lead_le] [floorplan::nodes bank_base] [floorplan::nodes ground_nb] \
        [refused {floorplan::nodes ground_lx} {*no route group*}]
} {refused refused {ef le_pin} {bj bf} {nb_gnd 0} refused}

# a lead or ground route that is missing or garbled fails, and so does one that ends elsewhere
test routes-31 {a missing or garbled lead or ground route fails} {
    set saved_spirals $floorplan::spirals
    set saved_grounds $floorplan::grounds
    set result {}
    foreach {key value pattern} {
        path {{50 x} {-20 150}} {*lead of le point '50 x' is not two numbers*}
        path {{50 150}} {*lead of le has no path of two points*}
        path {{50 160} {-20 150}} {*bends between*}
        path {{50 150} {-30 150}} {*ends at {-30 150}, not at its pins*}
        return below {*runs 'below', not left or right*}
        path "\{50 150" {*no path*}
    } {
        dict set floorplan::spirals le $key $value
        lappend result [refused {floorplan::check $routes_sizing $routes_stack} $pattern]
        set floorplan::spirals $saved_spirals
    }
    dict unset floorplan::spirals le path
    lappend result [refused {floorplan::routes $routes_sizing $routes_stack} {*lead of le gives no path*}]
    set floorplan::spirals $saved_spirals
    foreach {value pattern} {
        {x -10 y} {*not axis and value pairs*}
        {x -10 z 250 x 15} {*moves along 'z'*}
        {x -10 y 250 x 16} {*ends at {16 250}, not at the ground point*}
        {x -10 y 2S0 x 15} {*moves y to '2S0', not a number*}
    } {
        dict set floorplan::grounds ground_le moves $value
        lappend result [refused {floorplan::routes $routes_sizing $routes_stack} $pattern]
        set floorplan::grounds $saved_grounds
    }
    dict unset floorplan::grounds ground_le moves
    lappend result [refused {floorplan::check $routes_sizing $routes_stack} {*ground route ground_le gives no moves*}]
    set floorplan::grounds $saved_grounds
    # a ground route of one 10 um jog, under its 20 um width
    set saved_point $floorplan::ground_point
    set floorplan::ground_point {-10 173.5}
    dict set floorplan::grounds ground_le moves {x -10}
    lappend result [refused {floorplan::routes $routes_sizing $routes_stack} {*ground route ground_le is shorter than its width*}]
    set floorplan::ground_point $saved_point
    set floorplan::grounds $saved_grounds
    set result
} {refused refused refused refused refused refused refused refused refused refused refused refused refused}

# the in-core length: each lead's inside summed over its parts is the floorplan's length of it
# inside the core's outline (L_e's lead 50 um, L_c's 100 um, L_load's 40 um); the ground routes are
# drawn in lna, over the core, and have none; the route model drops the shunt over that length
test routes-32 {the route descriptions' in-core length is the floorplan's, and the shunt covers the rest only} {
    set entries [floorplan::routes $routes_sizing $routes_stack]
    set result {}
    foreach group {lead_le lead_lc lead_lload lead_lm lead_lmo ground_le ground_nb} {
        set total 0.0
        foreach entry $entries {
            if {[regexp "^${group}(_\\d+)?$" [dict get $entry name]] && [dict exists $entry inside]} {
                set total [expr {$total + [dict get $entry inside]}]
            }
        }
        if {[regexp {^lead_(.+)$} $group -> name]} {
            lappend result [format %g $total] [expr {abs($total - [floorplan::inside_length $name]) < 1e-9}]
        } else {
            lappend result [format %g $total]
        }
    }
    set whole [routes_straight TopMetal2 100 17 {} {} 5e9 100]
    set half [routes_straight TopMetal2 100 17 {} {} 5e9 50]
    set none [routes_straight TopMetal2 100 17]
    lappend result [dict get $whole oxide] [routes_ratio [dict get $half oxide] [expr {[dict get $none oxide] / 2}]] \
        [llength [models::routes::elements $routes_stack [models::routes::parse "route x from a to b layer TopMetal2 length 100 width 17 inside 100"]]] \
        [refused {routes_straight TopMetal2 100 17 {} {} 5e9 100.01} {*inside the core*outside*}]
} {50 1 100 1 40 1 0 1 0 1 0 0 0.0 1.000 4 refused}

# the benches' netlist: a design sized with routes carries the floorplan's elements, one without
# them a short in each route's place
# 147 um by 18 um of TopMetal2 (3 um thick, 11.63 um over the silicon, 4.177 the oxide's mean
# permittivity): 8.854e-12 x 4.177 x 1e-6 x (1.15 x 18 / 11.63 + 2.80 x (3 / 11.63)^0.222)
# = 3.6984e-17 x 3.8526 F/um, 20.94 fF over the length, split between the two ends
test routes-29 {a route's oxide capacitance follows the hand figure of the line-capacitance fit} {
    set lead [routes_straight TopMetal2 147 18 {} {spacing 5}]
    set lines [models::routes::elements $routes_stack [models::routes::parse "route x from a to b layer TopMetal2 length 147 width 18 return {spacing 5}"]]
    list [routes_ratio [dict get $lead oxide] 20.94e-15] [lindex [lsearch -inline $lines croute_xoxa*] 3] \
        [expr {[dict get $lead silicon_capacitance] > 0 && [dict get $lead silicon_conductance] > 0}]
} {1.000 1.0472e-14 1}

test routes-26 {a design with routes gives the benches the route model's elements, one without gives shorts} {
    set with [dict merge $routes_sizing [dict create routes floorplan]]
    list [llength [circuit::route_lines $with lead_lmo]] [lindex [circuit::route_lines $with strap_e] 0] \
        [circuit::route_lines $routes_sizing lead_lmo] \
        [refused {circuit::route_lines [dict create routes floorplan units 50] lead_le} {*no route lead_le*}]
} {30 {lroute_strap_e qe route_strap_e 2.98783e-12} {{vroute_lead_lmo rfout lmo_pin 0}} refused}

# the committed route table is what its generator writes from the committed sizing
source [file join $root design route_table.tcl]

test routes-27 {the route table in doc/ equals the generator's output on the committed sizing} {
    set channel [open [file join $root doc route_table.md]]
    set committed [read $channel]
    close $channel
    set written [route_table [circuit::read_sizing [file join $root design sizing.tcl]]]
    list [expr {$committed eq $written}] [refused {circuit::read_sizing [file join $routes_cases no_such_sizing.tcl]} {*no_such_sizing*}]
} {1 refused}

test routes-28 {the floorplan's least gap is found in either order, and a gap past the clearance, a garbled gap or no marker fails} {
    list [floorplan::least {{a b 30} {c d 25}} 20] [floorplan::least {{c d 25} {a b 30}} 20] \
        [floorplan::least {{a b 20.0} {c d 20.01}} 20] \
        [refused {floorplan::least {{a b 30} {c d 19.99}} 20} {*marker of c is 19.99 um from d*}] \
        [refused {floorplan::least {{a b x}} 20} {*not a number*}] [refused {floorplan::least {} 20} {*no spiral marker*}] \
        [refused {floorplan::check {units 50} $routes_stack} {*no spiral marker*}] \
        [floorplan::least {{a b 21 20} {c d 5.5 5}} 20] [floorplan::least {{c d 5.5 5} {a b 21 20}} 20] \
        [floorplan::least {{a b 30} {c d 25 2}} 20] [floorplan::least {{c d 25 2} {a b 30}} 20] \
        [refused {floorplan::least {{a b 30} {c d 4.99 5.0}} 20} {*marker of c is 4.99 um from d, under the 5.0 um*}] \
        [refused {floorplan::least {{a b 30 x}} 20} {*least gap 'x'*not a number*}]
} {{c d 25} {c d 25} {a b 20.0} refused refused refused refused {c d 5.5} {c d 5.5} {a b 30} {a b 30} refused refused}

# names the elements make from route names must not meet
test routes-30 {routes whose element or node names would meet are refused} {
    set route {layer TopMetal2 length 50 width 10}
    list [refused {models::routes::elements $routes_stack [models::routes::parse "route x from a to b $route\nroute x_a from c to d $route"]} {*node route_x_a stands for two things*}] \
        [refused {models::routes::elements $routes_stack [models::routes::parse "route x from a to b $route\nroute xsia from c to d $route"]} {*rroute_xsia is written twice*}] \
        [refused {models::routes::elements $routes_stack [models::routes::parse "route x from a to route_y $route\nroute y from c to d $route"]} {*node route_y stands for two things*}] \
        [llength [models::routes::elements $routes_stack [models::routes::parse "route x from a to b $route\nroute y from b to c $route"]]]
} {refused refused refused 20}

# --- the filament solution of the routes ---------------------------------------------------------

# an own two-dimensional filament solution, sharing no code with models/crowding.py: the section
# meshed into nx by ny filaments, each with its DC resistance per length and the partial inductances
# per length -2e-7 ln d between filaments (0.2235 (a + b) for a filament with itself), solved for one
# strip carrying the current or a strip and an equal return carrying it back, on the quarter of the
# mesh that the section's symmetry leaves. A constant added to ln d moves every filament's voltage
# alike, so lengths in um serve. Returns the resistance over DC and the resistance per um of one strip.
proc routes_gauss {matrix vector} {
    set n [llength $vector]
    set a {}
    foreach row $matrix value $vector {
        lappend a [concat $row [list $value]]
    }
    for {set c 0} {$c < $n} {incr c} {
        set best $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $best $c])} {
                set best $r
            }
        }
        set swap [lindex $a $c]
        lset a $c [lindex $a $best]
        lset a $best $swap
        set pivot [lindex $a $c $c]
        if {$pivot == 0} {
            error "the filament system is singular"
        }
        set top [lindex $a $c]
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set row [lindex $a $r]
            set f [expr {[lindex $row $c] / $pivot}]
            set new [lrange $row 0 $c]
            for {set k [expr {$c + 1}]} {$k <= $n} {incr k} {
                lappend new [expr {[lindex $row $k] - $f * [lindex $top $k]}]
            }
            lset a $r $new
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set row [lindex $a $r]
        set sum [lindex $row $n]
        for {set k [expr {$r + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $row $k] * [lindex $x $k]}]
        }
        lset x $r [expr {$sum / [lindex $row $r]}]
    }
    return $x
}

proc routes_filaments {w t gap sheet frequency nx ny} {
    set rho [expr {$sheet * $t}]
    set a [expr {double($w) / $nx}]
    set b [expr {double($t) / $ny}]
    set self [expr {0.2235 * ($a + $b)}]
    set omega [expr {2 * acos(-1) * $frequency}]
    set pair [expr {$gap > 0}]
    # the quarter: the right half of a lone strip's width, or the whole right strip of a pair, above
    # the middle of the thickness
    set cells {}
    set across [expr {$pair ? $nx : $nx / 2}]
    for {set i 0} {$i < $across} {incr i} {
        for {set j 0} {$j < $ny / 2} {incr j} {
            set x [expr {$pair ? $gap / 2.0 + ($i + 0.5) * $a : ($i + 0.5) * $a}]
            lappend cells [list $x [expr {($j + 0.5) * $b}]]
        }
    }
    set mirror [expr {$pair ? -1.0 : 1.0}]
    set n [llength $cells]
    set resistive {}
    set reactive {}
    for {set p 0} {$p < $n} {incr p} {
        lassign [lindex $cells $p] xp yp
        set re {}
        set im {}
        for {set q 0} {$q < $n} {incr q} {
            lassign [lindex $cells $q] xq yq
            set sum 0.0
            foreach {x y sign} [list $xq $yq 1.0 $xq [expr {-$yq}] 1.0 [expr {-$xq}] $yq $mirror [expr {-$xq}] [expr {-$yq}] $mirror] {
                set d [expr {hypot($xp - $x, $yp - $y)}]
                if {$d == 0} {
                    set d $self
                }
                set sum [expr {$sum - $sign * 2e-7 * log($d)}]
            }
            lappend re [expr {$p == $q ? $rho / ($a * $b) : 0.0}]
            lappend im [expr {$omega * $sum * 1e-6}]
        }
        lappend resistive $re
        lappend reactive $im
    }
    # per um: (R + jX) i = 1 on every filament of the quarter, as real and imaginary halves
    set matrix {}
    set vector {}
    foreach re $resistive im $reactive {
        lappend matrix [concat $re [lmap value $im {expr {-$value}}]]
        lappend vector 1.0
    }
    foreach re $resistive im $reactive {
        lappend matrix [concat $im $re]
        lappend vector 0.0
    }
    set solved [routes_gauss $matrix $vector]
    set real 0.0
    set imaginary 0.0
    for {set p 0} {$p < $n} {incr p} {
        set real [expr {$real + [lindex $solved $p]}]
        set imaginary [expr {$imaginary + [lindex $solved [expr {$p + $n}]]}]
    }
    # the quarter carries a quarter of a lone strip's current, a half of one strip of a pair
    set share [expr {$pair ? 2.0 : 4.0}]
    set real [expr {$share * $real}]
    set imaginary [expr {$share * $imaginary}]
    set resistance [expr {$real / ($real * $real + $imaginary * $imaginary)}]
    return [list [expr {$resistance / ($rho / ($w * $t))}] $resistance]
}

# the lone 150 um by 10 um TopMetal2 bar and the same bar with its return 5 um beside it, at 5 GHz:
# the own solution (24 by 8 and 20 by 6 filaments) against the route model within 3 %, and the route
# model against a review's separate solution (1.38 times DC alone, 0.541 ohm for the pair, and 0.435 ohm
# for L_c's lead of an earlier floorplan, 147 um by 17 um with its return 5 um away and its two TopVia2
# arrays of 64 cuts) within 5 %
test routes-33 {the route model's crowding agrees with an own filament solution and with a review's figures} {
    set lone [routes_straight TopMetal2 150 10]
    set pair [routes_straight TopMetal2 150 10 {} {spacing 5}]
    lassign [routes_filaments 10 3 0 0.011 5e9 24 8] lone_factor
    lassign [routes_filaments 10 3 5 0.011 5e9 20 6] pair_factor pair_strip
    set model_lone [expr {[dict get $lone resistance] / [dict get $lone dc]}]
    set model_pair [expr {[dict get $pair resistance] / [dict get $pair dc]}]
    list [format %.2f $lone_factor] [format %.2f $pair_factor] \
        [expr {abs($model_lone / $lone_factor - 1) < 0.03}] [expr {abs($model_pair / $pair_factor - 1) < 0.03}] \
        [expr {abs(2 * $pair_strip * 150 / [dict get $pair resistance] - 1) < 0.03}] \
        [expr {abs($model_lone / 1.38 - 1) < 0.05}] [expr {abs([dict get $pair resistance] / 0.541 - 1) < 0.05}] \
        [expr {abs([dict get [routes_straight TopMetal2 147 17 {TopVia2 64 TopVia2 64} {spacing 5}] resistance] / 0.435 - 1) < 0.05}]
} {1.39 1.67 1 1 1 1 1 1}

# at DC the solution is the DC resistance exactly and the uniform-current inductance; the committed
# tables hold crowding.py's own figure at their nodes (w 10 um, 5 um gap, 5 GHz on TopMetal2; w 10 um
# alone on TopMetal1)
proc routes_solve {args} {
    global root
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    return [exec env OPENBLAS_NUM_THREADS=1 $python [file join $root models crowding.py] solve {*}$args]
}

test routes-34 {the route model's crowding is nothing at DC and the tables hold the solver's figures at their nodes} {
    set result {}
    foreach back {{} {spacing 5}} {
        set dc [routes_straight TopMetal2 150 10 {} $back 0]
        lappend result [expr {[dict get $dc resistance] == [dict get $dc dc]}] [dict get $dc crowding_change]
    }
    foreach {table case w gap t sheet} {tm2_route_leads leads 10 5 3 0.011 tm1_route_single single 10 0 2 0.018} {
        set output [routes_solve $case $w $gap $t $sheet 5e9]
        regexp {factor (\S+)} $output -> factor
        regexp {inductance (\S+)} $output -> change
        lassign [models::routes::crowding $table $w $gap 5e9] table_factor table_change
        lappend result [expr {abs($table_factor / $factor - 1) < 1e-6}] [expr {abs($table_change / $change - 1) < 1e-5}]
    }
    set result
} {1 0.0 1 0.0 1 1 1 1}

test routes-35 {a route outside the filament tables is refused} {
    list [refused {routes_straight TopMetal2 60 10 {} {spacing 41}} {*holds 2 to 40, not 41*}] \
        [dict exists [routes_straight TopMetal2 60 10 {} {spacing 40}] inductance] \
        [refused {routes_straight TopMetal2 60 10 {} {spacing 5} 20.1e9} {*holds 0.0 to 2e+10, not 20.1e9*}] \
        [dict exists [routes_straight TopMetal2 60 10 {} {spacing 5} 20e9] inductance] \
        [refused {routes_straight TopMetal2 60 10 {} {spacing 5 width 12}} {*12 um return beside a 10 um*equal widths*}] \
        [refused {models::routes::crowding tm2_route_single x 0 5e9} {*no point at 'x'*}] \
        [refused {models::routes::crowding tm3_route_single 10 0 5e9} {*no route crowding table*}]
} {refused 1 refused 1 refused refused refused}

# Q1's emitter path at DC in the benches' netlist (strap, L_e's lead, L_e and its ground route) with
# 1 A through it, against the hand sum of its DC resistances: the strap's 0.05418 ohm (routes-9); the
# lead's 50 um alone and its 20 um with the return, 0.011 x (50 + 2 x 20) / 17 = 0.058235 ohm; the
# ground route's 86.5 + 25 um at 20 um, 0.011 x 111.5 / 20 = 0.061325 ohm; and L_e's DC resistance
test routes-36 {the netlist's DC emitter path is the hand sum of its DC resistances} {
    set design [dict merge $routes_sizing [dict create routes floorplan]]
    set le [dict get [circuit::spiral [dict get $design le]] dc]
    set lines [list "emitter path at DC" {*}[spice::header tt] "iin 0 qe dc 1" {*}[circuit::route_lines $design strap_e] \
        {*}[circuit::emitter_lines $design [dict get $design le]] \
        ".control" "op" "let r_path = v(qe)" "print r_path" ".endc" ".end"]
    set path [dict get [spice::run [file join $root build test routes emitter] emitter $lines r_path] r_path]
    set hand [expr {0.05418 + 0.058235 + 0.061325 + $le}]
    list [routes_ratio $path $hand] [expr {abs($path - $hand) < 2e-4}]
} {1.000 1}


# the route table's loops by hand: Q1's emitter path is L_e's series branch and the route model's
# strap_e, lead_le and ground_le pieces, summed; a loop over a group the sizing lacks fails
test routes-37 {the route table's loop is the sum of its pieces, and a missing group fails} {
    set design [dict merge $routes_sizing [dict create routes floorplan]]
    lassign [route_loop $design {strap_e lead_le ground_le} le] inductance resistance dc names
    set model [circuit::spiral [dict get $design le]]
    set hand_l [dict get $model inductance]
    set hand_r [dict get $model resistance]
    foreach group {strap_e lead_le ground_le} {
        foreach entry [circuit::route_group $design $group] {
            set figures [models::routes::figures $routes_stack $entry]
            set hand_l [expr {$hand_l + [dict get $figures inductance]}]
            set hand_r [expr {$hand_r + [dict get $figures resistance]}]
        }
    }
    list [routes_ratio $inductance $hand_l] [routes_ratio $resistance $hand_r] [llength $names] \
        [expr {$inductance > [dict get $model inductance] + 50e-12}] \
        [refused {route_loop [dict create routes floorplan units 50 le {inductor2 17 90.42}] {lead_lc} le} {*no route lead_lc*}]
} {1.000 1.000 6 1 refused}

# one route's series elements: 0.3 ohm at DC and 0.5 ohm and 100 pH at 5 GHz give L 100 pH less
# 0.2 / omega, R_x 0.4 ohm and L_x 0.4 / omega; a route without crowding, or at DC, is L and R_dc;
# an R at the frequency under its DC figure, a crowding term as large as the inductance, and
# a garbled figure fail
test routes-38 {a route's series elements split its crowding from its DC resistance, and impossible figures fail} {
    set omega [expr {2 * acos(-1) * 5e9}]
    set lines [models::routes::series_lines x a b 100e-12 0.5 0.3 5e9]
    list [llength $lines] [expr {[lindex $lines 0 3] == [format %.5e [expr {100e-12 - 0.2 / $omega}]]}] \
        [lindex $lines 1 3] [lindex $lines 2 3] [expr {[lindex $lines 3 3] == [format %.5e [expr {0.4 / $omega}]]}] \
        [llength [models::routes::series_lines x a b 100e-12 0.3 0.3 5e9]] [lindex [models::routes::series_lines x a b 100e-12 0.3 0.3 0] 1 3] \
        [refused {models::routes::series_lines x a b 100e-12 0.29 0.3 5e9} {*under its 0.3 ohm at DC*}] \
        [refused {models::routes::series_lines x a b 6e-12 0.5 0.3 5e9} {*leaves no series inductance*}] \
        [catch {models::routes::series_lines x a b 100e-12 O.5 0.3 5e9}]
} {4 1 3.00000e-01 4.00000e-01 1 2 3.00000e-01 refused refused 1}
