package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root tiles tiles.tcl]

set spiral_stack [models::stack::load [models::stack::kit_path]]
set spiral_python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

proc spiral_model {kind w s d} {
    return [models::spiral::model $::spiral_stack $kind $w $s $d]
}

proc spiral_neumann {args} {
    global spiral_python root
    return [exec $spiral_python [file join $root tests cases neumann.py] {*}$args]
}

proc spiral_ratio {a b} {
    return [format %.3f [expr {double($a) / $b}]]
}

# series branch of the SPICE library at 5 GHz, and at DC with 1 A through it, one instance per geometry
proc spiral_spice {geometries} {
    global root
    set folder [file join $root build test spiral_model]
    file mkdir $folder
    set lines [list "spiral library against the Tcl model" ".include [file join $root models spiral.lib]"]
    set index 0
    foreach geometry $geometries {
        lassign $geometry kind w s d
        set size [format "w=%.3fu s=%.3fu d=%.3fu" $w $s $d]
        if {$kind eq "inductor2"} {
            lappend lines "x$index n$index 0 0 inductor2 $size nr_r=1"
        } else {
            lappend lines "x$index n$index open$index 0 0 inductor3 $size nr_r=2"
        }
        lappend lines "i$index 0 n$index dc 1 ac 1"
        incr index
    }
    lappend lines ".control" "op"
    for {set i 0} {$i < $index} {incr i} {
        lappend lines "let dc$i = v(n$i)" "print dc$i"
    }
    lappend lines "ac lin 1 5e9 5e9"
    for {set i 0} {$i < $index} {incr i} {
        lappend lines "let l$i = imag(v(n$i)) / (2 * pi * 5e9)" "let r$i = real(v(n$i))" "print l$i r$i"
    }
    lappend lines ".endc" ".end"
    set deck [file join $folder library.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set output [exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1]
    set result {}
    for {set i 0} {$i < $index} {incr i} {
        if {![regexp "\nl$i = (\\S+)" $output -> l] || ![regexp "\nr$i = (\\S+)" $output -> r]
            || ![regexp "\ndc$i = (\\S+)" $output -> dc]} {
            error "ngspice printed no figures for instance $i:\n$output"
        }
        lappend result [list $l $r $dc]
    }
    return $result
}

test spiral-model-1 {the coil inductance agrees with a Neumann integral over the octagons within 5 %} {
    set kit [spiral_model inductor2 2 2.1 15.48]
    set large [spiral_model inductor3 10 2.1 150]
    set small [spiral_model inductor2 8 2.1 44]
    list [expr {abs([dict get $kit coil] / [spiral_neumann 15.48 2 2.1 1 3 4 2 256] - 1) < 0.05}] \
        [expr {abs([dict get $small coil] / [spiral_neumann 44 8 2.1 1 3 4 2 256] - 1) < 0.05}] \
        [expr {abs([dict get $large coil] / [spiral_neumann 150 10 2.1 2 3 4 2 256] - 1) < 0.05}]
} {1 1 1}

test spiral-model-2 {between its pins the model lies within 25 % of the PCell's estimate at the kit's default geometries} {
    set one [spiral_model inductor2 2 2.1 15.48]
    set two [spiral_model inductor3 2 2.1 25.84]
    list [spiral_ratio [dict get $one inductance] 33.303e-12] [spiral_ratio [dict get $two inductance] 221.5e-12]
} {1.192 0.940}

# inductor2 at w 2, s 2.1, d 15.48: centreline 17.48 um across, perimeter 57.93 um, radius 9.220 um,
# section mean distance 0.2235 x 5 = 1.1175 um, so 4 pi 1e-7 x 9.220e-6 x (ln 66.00 - 2) = 25.37 pH;
# leads 30 um at 4.1 um pitch: self 18.15 pH, mutual 10.90 pH, pair 14.5 pH, at DC where the current
# is uniform
test spiral-model-3 {by hand the kit's default one-turn coil has 25.4 pH and its leads 14.5 pH at DC} {
    set model [models::spiral::model $spiral_stack inductor2 2 2.1 15.48 0]
    list [spiral_ratio [dict get $model coil] 25.37e-12] [spiral_ratio [dict get $model lead_inductance] 14.5e-12]
} {1.000 0.999}

# TopMetal2: 0.011 ohm/sq x 3 um is 33 nohm m, skin depth sqrt(3.3e-8 / (pi 5e9 4 pi 1e-7)) = 1.293 um;
# the slab with both faces, x = 1.160, gives Re[(1+j) x coth((1+j) x)] = 1.152
test spiral-model-4 {the skin effect in TopMetal2 at 5 GHz matches the hand figures} {
    list [format %.3f [models::stack::skin_depth 0.011 3.0 5e9]] [format %.3f [models::stack::skin 0.011 3.0 5e9]] \
        [format %.3f [models::stack::skin 0.011 3.0 0]]
} {1.293 1.151 1.000}

# spiral_l by hand at 5 GHz: TopMetal2 coil 8 tan(22.5) x (160 + 184.22) um = 1140.6 um, 0.011 x
# 114.06 = 1.2547 ohm at DC, times 1.5339 from 'crowding.py solve turns 10 2.1 3 0.011 5e9' (a node
# of the table) = 1.9246 ohm; TopMetal1 leads 2 x 47.1 um (30 + 1.5 w + s from the pins to the
# middle of the arrays) at 0.018 x 9.42 = 0.1696 ohm, times 1.2614 between the table's lead gaps of
# 14 and 20 um at the 14.2 um gap = 0.2139 ohm; the bridge 2 (7.071 + 1.05 + 0.870 + 0.03) + 10 =
# 28.04 um at 0.018 x 2.804 = 0.0505 ohm, times 1.2054 for a lone 10 um TopMetal1 strip = 0.0608
# ohm; four arrays of 25 TopVia2 cuts at 1.1 ohm, 0.176 ohm; 2.3753 ohm in all. With 1.251 nH
# (Neumann), -35.1 pH of crowding (-6.1465e-14 H/um over the 570.3 um pair) and 32.7 pH of leads,
# Q = 2 pi 5e9 x 1.2486e-9 / 2.3753 = 16.5
test spiral-model-5 {spiral_l's series resistance and quality factor agree with the hand figures} {
    set model [spiral_model inductor3 10 2.1 150]
    list [spiral_ratio [dict get $model resistance] 2.3753] \
        [expr {abs([models::spiral::quality $model] / 16.5 - 1) < 0.05}]
} {1.000 1}

# the branches give their crowded R and L at 5 GHz and their DC resistance at DC (design review row 51)
test spiral-model-6 {the SPICE series branches equal the Tcl model from the least to the greatest geometry, at 5 GHz and at DC} {
    set geometries {
        {inductor2 2 2.1 14.76} {inductor2 8 2.1 44} {inductor2 20 20 299.98}
        {inductor3 2 2.1 25.84} {inductor3 10 2.1 150} {inductor3 20 2.1 255.76}
    }
    set result {}
    foreach geometry $geometries figures [spiral_spice $geometries] {
        set model [spiral_model {*}$geometry]
        lassign $figures l r dc
        lappend result [expr {abs($l / [dict get $model inductance] - 1) < 1e-3 && abs($r / [dict get $model resistance] - 1) < 1e-3
            && abs($dc / [dict get $model dc] - 1) < 1e-4 && [dict get $model resistance] > [dict get $model dc]}]
    }
    set result
} {1 1 1 1 1 1}

test spiral-model-7 {the library's stack figures are the kit's} {
    set channel [open [file join $root models spiral.lib]]
    set text [read $channel]
    close $channel
    set top [models::stack::conductor $spiral_stack TopMetal2]
    set under [models::stack::conductor $spiral_stack TopMetal1]
    set via [models::stack::via $spiral_stack TopVia2]
    set result {}
    foreach {name value} [list spiral_tm2_t [dict get $top thickness] spiral_tm2_rs [dict get $top sheet] \
            spiral_tm1_t [dict get $under thickness] spiral_tm1_rs [dict get $under sheet] \
            spiral_tv2_r [dict get $via resistance] spiral_lead $models::spiral::lead spiral_tc1 $models::spiral::tc1 \
            spiral_f $models::spiral::frequency] {
        lappend result [expr {[regexp "\n\\.param $name = (\\S+)\n" $text -> found] && $found == $value}]
    }
    set result
} {1 1 1 1 1 1 1 1}

test spiral-model-8 {a size just past each limit, off the PCell's step or on a via rounding tie is refused} {
    list [refused {models::spiral::geometry inductor2 1.99 2.1 44} "spiral w 1.99 is outside*"] \
        [refused {models::spiral::geometry inductor2 20.01 2.1 100} "spiral w 20.01 is outside*"] \
        [refused {models::spiral::geometry inductor2 8 2.095 44} "spiral s 2.095 is outside*"] \
        [refused {models::spiral::geometry inductor2 8 20.005 100} "spiral s 20.005 is outside*"] \
        [refused {models::spiral::geometry inductor2 2 2.1 14.75} "spiral d 14.75 is under the PCell's least 14.76*"] \
        [refused {models::spiral::geometry inductor3 2 2.1 25.83} "spiral d 25.83 is under the PCell's least 25.84*"] \
        [refused {models::spiral::geometry inductor2 8 2.1 323.99} "spiral d 323.99 makes the inductor marker 400.01 um across*"] \
        [refused {models::spiral::geometry inductor3 20 2.1 255.77} "spiral d 255.77 makes the inductor marker 400.01 um across*"] \
        [refused {models::spiral::geometry inductor3 20 20 219.96} "spiral d 219.96 is under the PCell's least 253.24*"] \
        [refused {models::spiral::geometry inductor2 8.005 2.1 44} "spiral w 8.005 is off the 10 nm step*"] \
        [refused {models::spiral::geometry inductor2 8 2.102 44} "spiral s 2.102 is off the 5 nm step*"] \
        [refused {models::spiral::geometry inductor2 8 2.1 44.005} "spiral d 44.005 is off the 10 nm step*"] \
        [refused {models::spiral::geometry inductor2 3.86 2.1 44} "*rounding tie"] \
        [refused {models::spiral::geometry inductor4 8 2.1 44} "spiral kind 'inductor4'*"] \
        [refused {models::spiral::geometry inductor2 8x 2.1 44} "spiral w '8x' is not a number"]
} {refused refused refused refused refused refused refused refused refused refused refused refused refused refused refused}

test spiral-model-9 {the least and greatest sizes are accepted} {
    list [dict get [models::spiral::geometry inductor2 2 2.1 14.76] d] \
        [format %.2f [dict get [models::spiral::geometry inductor3 20 2.1 255.76] across]] \
        [format %.2f [dict get [models::spiral::geometry inductor2 8 2.1 323.98] across]] [dict get [models::spiral::geometry inductor3 2 20 104.86] s]
} {14.76 400.00 400.00 20}

test spiral-model-10 {a missing, garbled or incomplete stack file fails} {
    list [refused {models::stack::load [file join $root tests cases absent.itf]} "couldn't open*"] \
        [refused {models::stack::load [file join $root tests cases garbled.itf]} "*no positive RPSQ*"] \
        [refused {models::stack::load [file join $root tests cases unknown_record.itf]} "*unparsed line 'DIELECTRIK*"] \
        [refused {models::stack::load [file join $root tests cases no_dielectric.itf]} "*conductor TopMetal2 has no dielectric beneath it"] \
        [refused {models::spiral::model [models::stack::load [file join $root tests cases no_topmetal2.itf]] inductor2 8 2.1 44} "the stack has no conductor TopMetal2"]
} {refused refused refused refused refused}

test spiral-model-11 {the stack puts TopMetal2 11.63 um and TopMetal1 6.83 um over the silicon} {
    list [format %.2f [dict get [models::stack::conductor $spiral_stack TopMetal2] height]] \
        [format %.2f [dict get [models::stack::conductor $spiral_stack TopMetal1] height]]
} {11.63 6.83}

test spiral-model-12 {the shunt network splits the oxide between the ends and puts the turn capacitance only across a two-turn coil} {
    set one [models::spiral::shunt_lines [spiral_model inductor2 8 2.1 44] l1 LA LB SUB]
    set two [models::spiral::shunt_lines [spiral_model inductor3 10 2.1 150] l1 LA LB SUB]
    list [llength $one] [llength $two] [lindex $one 0] [lindex $two end]
} {6 7 {cl1oxa LA l1_a 1.2302e-14} {cl1turns LA LB 4.5699e-15}}

test spiral-model-13 {the Neumann integral refuses garbled sizes} {
    list [catch {spiral_neumann 44 8 2.1 1} message] [catch {spiral_neumann 44 8 x 1 3} message] \
        [catch {spiral_neumann 44 -8 2.1 1 3} message]
} {1 1 1}

# spiral_l's silicon under one end, by hand from the stack: the end's oxide, 51.64 fF under TopMetal2
# at 11.63 um in permittivity 4.177, stands for 51.64e-15 x 11.63e-6 / (4.177 x 8.854e-12) = 16239
# um2, a disc of radius 71.90 um; 3.75 um of epitaxy at 5 S/m over 280 um of bulk at 2 S/m are
# 283.75 um at 283.75 / (0.75 + 140) = 2.0160 S/m; atan(2 x 283.75 / 71.90) = 1.4447, so the end's
# resistance to the back is 1.4447 / (2 pi x 2.0160 x 71.90e-6) = 1586.3 ohm, 0.6304 mS, and its
# capacitance 0.6304e-3 x 11.9 x 8.854e-12 / 2.0160 = 32.95 fF
test spiral-model-14 {the silicon under one end of spiral_l agrees with the hand figures from the stack} {
    set model [spiral_model inductor3 10 2.1 150]
    list [spiral_ratio [expr {[dict get $model oxide] / 2}] 51.64e-15] \
        [spiral_ratio [expr {[dict get $model silicon_conductance] / 2}] 0.6304e-3] \
        [spiral_ratio [expr {[dict get $model silicon_capacitance] / 2}] 32.95e-15]
} {1.000 1.000 1.000}

test spiral-model-15 {the model at DC carries no crowding, and a frequency past the crowding tables is refused} {
    set model [models::spiral::model $spiral_stack inductor3 10 2.1 150 0]
    list [expr {abs([dict get $model resistance] / [dict get $model dc] - 1) < 1e-12}] [dict get $model coil_change] \
        [refused {models::spiral::model $spiral_stack inductor3 10 2.1 150 40e9} {crowding table tm2_turns holds*}]
} {1 0.0 refused}
