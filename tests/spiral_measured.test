package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root benches spiral_measured.tcl]

set measured_stack [models::stack::load [models::stack::kit_path]]
set measured_fixture [file join $root tests fixtures sg13_octagon_l2n0.txt]
set measured_data [spiral_measured::load $measured_fixture]
set measured_model [spiral_measured::predict $measured_stack [dict get $measured_data coil]]
set measured_work [file join $root build test spiral_measured]
file delete -force $measured_work
file mkdir $measured_work

# the comparison table, printed with the test run
puts [lindex [spiral_measured::report $measured_data $measured_model] 0]

# the fixture with one line replaced, dropped or added, written to the work folder
proc measured_edited {name from to} {
    global measured_fixture measured_work
    set channel [open $measured_fixture]
    set text [read $channel]
    close $channel
    if {$from ne "" && [string first $from $text] < 0} {
        error "the fixture holds no '$from'"
    }
    set path [file join $measured_work $name.txt]
    set channel [open $path w]
    puts -nonewline $channel [expr {$from eq "" ? "$text$to\n" : [string map [list $from $to] $text]}]
    close $channel
    return $path
}

proc measured_only {names} {
    return [dict filter $spiral_measured::tolerance script {name limit} {expr {$name in $names}}]
}

test spiral-measured-1 {the model meets the measured coil's L at 5 GHz, its Q at 2 GHz and its self-resonance} {
    spiral_measured::misses $measured_model [dict get $measured_data measured] [measured_only {l_5 q_2 srf}]
} {}

test spiral-measured-2 {the model meets the measured coil's Q at 3 GHz within 10 %} {
    spiral_measured::misses $measured_model [dict get $measured_data measured] [measured_only {q_3}]
} {}

test spiral-measured-3 {the model meets the measured coil's Q at 5 GHz within 10 %} {
    spiral_measured::misses $measured_model [dict get $measured_data measured] [measured_only {q_5}]
} {}

test spiral-measured-4 {with the planted slab-only resistance the copy's check misses L at 5 GHz and Q at 3 and 5 GHz} {
    set copy [file join $measured_work fault]
    file mkdir [file join $copy tests fixtures]
    file copy [file join $root models] [file join $root tiles] [file join $root benches] $copy
    file copy $measured_fixture [file join $copy tests fixtures]
    exec patch -p1 -d $copy -i [file join $root tests faults spiral_slab_only.patch]
    set status [catch {exec tclsh [file join $copy benches spiral_measured.tcl] [file join $copy tests fixtures sg13_octagon_l2n0.txt]} output]
    list $status [lsearch -inline -glob [split $output \n] "the spiral model *"]
} {1 {the spiral model misses the measured coil at l_5, q_3, q_5}}

test spiral-measured-5 {a figure just past its tolerance misses on either side, one just inside does not} {
    set measured [dict get $measured_data measured]
    set result {}
    foreach step {0.001 -0.001} {
        foreach sign {1 -1} {
            set model [dict create]
            dict for {name limit} $spiral_measured::tolerance {
                dict set model $name [expr {[dict get $measured $name] * (1 + $sign * ($limit + $step))}]
            }
            lappend result [spiral_measured::misses $model $measured $spiral_measured::tolerance]
        }
    }
    set result
} {{l_5 q_2 q_3 q_5 srf} {l_5 q_2 q_3 q_5 srf} {} {}}

test spiral-measured-6 {a missing or garbled figure of the model or the measurement fails} {
    set measured [dict get $measured_data measured]
    list [catch {spiral_measured::misses [dict remove $measured q_3] $measured $spiral_measured::tolerance}] \
        [catch {spiral_measured::misses [dict replace $measured srf x] $measured $spiral_measured::tolerance}] \
        [catch {spiral_measured::misses $measured [dict replace $measured l_5 -1.7] $spiral_measured::tolerance}]
} {1 1 1}

test spiral-measured-7 {a missing file, coil, figure or unparsed or garbled line in the measurement fails} {
    list [refused {spiral_measured::load [file join $measured_work absent.txt]} {couldn't open*}] \
        [refused {spiral_measured::load [measured_edited no_coil "coil kind inductor3" "# coil kind inductor3"]} {*gives no coil}] \
        [refused {spiral_measured::load [measured_edited no_q5 "measured 5 l 1.706 r 2.68 q 20.0" "measured 5 l 1.706 r 2.68"]} {*gives no measured q_5}] \
        [refused {spiral_measured::load [measured_edited extra "" "measured 5 l 1.706 then"]} {*unparsed line*}] \
        [refused {spiral_measured::load [measured_edited zero_w "w 12" "w 0"]} {*coil w '0' is not a positive number}] \
        [refused {spiral_measured::load [measured_edited bad_srf "measured srf 25.4" "measured srf x"]} {*srf 'x' is not a positive number}] \
        [refused {spiral_measured::load [measured_edited bad_point "openems 3 q 14.2" "openems 4 q 14.2"]} {*at 4 GHz is not a figure}]
} {refused refused refused refused refused refused refused}

# the bench's one port (LA against LB, the substrate's back floating) against ngspice on the library
# with the shunt lines of models/spiral.tcl, at spiral_l and 5 GHz
test spiral-measured-8 {the bench's port across the leads equals ngspice on the library with the substrate floating} {
    set model [models::spiral::model $measured_stack inductor3 10 2.1 150]
    lassign [spiral_measured::port $model] re im
    set lines [list "spiral_l across its leads, the substrate floating" ".include [file join $root models spiral.lib]" \
        [models::spiral::instance $model l1 la 0 open sub] {*}[models::spiral::shunt_lines $model l1 la 0 sub] \
        "rfloat sub 0 1e15" "i1 0 la dc 0 ac 1" ".control" "ac lin 1 5e9 5e9" "print real(v(la)) imag(v(la))" ".endc" ".end"]
    set deck [file join $measured_work port.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set output [exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1]
    if {![regexp {\nreal\(v\(la\)\) = (\S+)} $output -> spice_re] || ![regexp {\nimag\(v\(la\)\) = (\S+)} $output -> spice_im]} {
        error "ngspice printed no port figures:\n$output"
    }
    list [expr {abs($spice_re / $re - 1) < 1e-3}] [expr {abs($spice_im / $im - 1) < 1e-3}]
} {1 1}

test spiral-measured-9 {the check's last line names every miss} {
    set model [dict replace $measured_model l_5 [expr {[dict get $measured_data measured l_5] * 1.2}] \
        q_3 [dict get $measured_data measured q_3] q_5 [dict get $measured_data measured q_5]]
    lassign [spiral_measured::report $measured_data $model] text wrong
    list [lindex [split $text \n] end] $wrong
} {{the spiral model misses the measured coil at l_5} l_5}
