package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root design procedure.tcl]

proc parallel {a b} {
    return [rf::div [rf::mul $a $b] [rf::add $a $b]]
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# a chain correlation matrix and its noise factor at four source impedances
set sample_matrix [dict create c11 6.9 c22 4.4e-4 c12 {0.003 -0.036}]
set sample_impedances {{50 0} {200 0} {100 100} {50 -50}}
proc sample_points {matrix impedances} {
    return [lmap z $impedances {list {*}$z [rf::noise_factor $matrix $z]}]
}

test procedure-1 {the fit recovers a correlation matrix from four source impedances} -body {
    set fit [rf::correlation_fit [sample_points $sample_matrix $sample_impedances]]
    list [near [dict get $fit c11] 6.9 1e-9] [near [dict get $fit c22] 4.4e-4 1e-12] \
        [near [lindex [dict get $fit c12] 0] 0.003 1e-12] [near [lindex [dict get $fit c12] 1] -0.036 1e-12]
} -result {1 1 1 1}

test procedure-2 {the fit needs exactly four samples, each {R X F} with numbers} -body {
    set points [sample_points $sample_matrix $sample_impedances]
    list [refused {rf::correlation_fit [lrange $points 0 2]} "*exactly four*"] \
        [refused {rf::correlation_fit [lreplace $points 1 1 {200 0 nan}]} "*not a number*"] \
        [refused {rf::correlation_fit [lreplace $points 1 1 {200 0}]} "*not {R X F}*"] \
        [refused {rf::correlation_fit [lreplace $points 1 1 {200 0 0.9}]} "*physical noise factor*"] \
        [refused {rf::correlation_fit [lreplace $points 1 1 {200 0 abc}]} "*not a number*"]
} -result {refused refused refused refused refused}

test procedure-3 {four samples of no passive two-port are refused} -body {
    set negative [dict create c11 6.9 c22 -1e-5 c12 {0 0}]
    refused {rf::correlation_fit [sample_points $negative $sample_impedances]} "*no physical correlation matrix*"
} -result refused

# hand figures: Gopt = sqrt(C22/C11 - (Im C12/C11)^2), Bopt = Im C12 / C11, Fmin = 1 + 2 (Re C12 + C11 Gopt)
test procedure-4 {noise parameters against equations 2.22 to 2.26 by hand} -body {
    set parameters [rf::noise_parameters $sample_matrix]
    set gopt [expr {sqrt(4.4e-4 / 6.9 - pow(-0.036 / 6.9, 2))}]
    list [near [lindex [dict get $parameters yopt] 0] $gopt 1e-12] \
        [near [lindex [dict get $parameters yopt] 1] [expr {-0.036 / 6.9}] 1e-12] \
        [near [dict get $parameters fmin] [expr {1 + 2 * (0.003 + 6.9 * $gopt)}] 1e-12] \
        [near [dict get $parameters rn] 6.9 1e-12]
} -result {1 1 1 1}

test procedure-5 {the noise factor is least at Zsopt and rises on every side of it} -body {
    set parameters [rf::noise_parameters $sample_matrix]
    lassign [dict get $parameters zsopt] r x
    set fmin [rf::noise_factor $sample_matrix [list $r $x]]
    set rises {}
    foreach {dr dx} {1 0 -1 0 0 1 0 -1} {
        lappend rises [expr {[rf::noise_factor $sample_matrix [list [expr {$r + $dr}] [expr {$x + $dx}]]] > $fmin}]
    }
    list [near $fmin [dict get $parameters fmin] 1e-12] $rises
} -result {1 {1 1 1 1}}

# 4 k 290 K 50 ohm of noise at 50 ohm is a noise factor of exactly 2
test procedure-6 {the noise factor takes its source at 290 K} -body {
    set density [expr {4 * 1.380649e-23 * 290.0 * 50}]
    list [near [rf::noise_factor_from_density $density 50] 2.0 1e-12] \
        [refused {rf::noise_factor_from_density -1e-20 50} "*not a physical noise*"] \
        [refused {rf::noise_factor_from_density 1e-20 0} "*not a physical noise*"] \
        [refused {rf::noise_factor_from_density nan 50} "*not a number*"]
} -result {1 refused refused refused}

# equation 3.14 by hand: 5 + 1 / (2 0.1) = 10 ohm; 3.15 and 3.16 with 1 / r_pi = 1 mS and
# w (C_pi + C_mu) = 10 mS
test procedure-7 {the approximations of equations 3.14 to 3.16, 3.20 and 3.22} -body {
    set omega [rf::omega 5e9]
    set c [expr {0.01 / $omega}]
    set a [rf::correlation_approximation 0.1 1000 [expr {$c * 0.8}] [expr {$c * 0.2}] 5 $omega]
    list [near [dict get $a c11] 10.0 1e-12] [near [dict get $a c22] [expr {(1e-6 + 1e-4) / 0.2}] 1e-15] \
        [near [dict get $a c12i] -0.05 1e-12] [near [rf::input_resistance_approximation 0.1 1e-9 100e-15] 1000.0 1e-9] \
        [near [rf::emitter_inductance_approximation 0.1 5 $omega] [expr {10.0 / ($omega * sqrt(0.25))}] 1e-18]
} -result {1 1 1 1 1}

test procedure-8 {X_eqv of equation 3.31 is the reactance of Z_in in parallel with L_c} -body {
    set omega [rf::omega 5e9]
    set zin {51.7 -74.2}
    set exact [lindex [parallel $zin [list 0 [expr {$omega * 1.3e-9}]]] 1]
    list [near [rf::equivalent_reactance $zin 1.3e-9 $omega] $exact 1e-9] \
        [near [rf::equivalent_reactance $zin 1e-15 $omega] [expr {$omega * 1e-15}] 1e-9] \
        [near [rf::equivalent_reactance $zin 1e3 $omega] -74.2 1e-6]
} -result {1 1 1}

# the reference thesis, section 3.4, equations 3.42 to 3.49: R_p 166 ohm, X_Lc 35 ohm at 5 GHz give
# Q_R 4.74, R_h 7.1 ohm, X_Cm2 33.7 ohm, Q_L 2.46, X_Cm1 17.5 ohm, X_Lm 20.3 ohm, C_m 622 fF, L_m 646 pH
test procedure-9 {the L section against the thesis's worked example, within its rounding} -body {
    set omega [rf::omega 5e9]
    set node [parallel {166 0} {0 35}]
    set section [rf::l_section $node 50.0 $omega]
    set result {}
    foreach {key value} {qr 4.74 rh 7.1 xcm2 33.7 ql 2.46 xcm1 17.5 xlm 20.3 cm 622e-15 lm 646e-12} {
        lappend result [expr {abs([dict get $section $key] / $value - 1) < 0.01}]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test procedure-10 {the L section needs a node resistance just under the source's} -body {
    set omega [rf::omega 5e9]
    list [dict exists [rf::l_section {49.999 60} 50.0 $omega] cm] \
        [refused {rf::l_section {50.001 60} 50.0 $omega} "*node resistance under it*"] \
        [refused {rf::l_section {20 -5} 50.0 $omega} "*capacitive*"] \
        [refused {rf::l_section {20 x} 50.0 $omega} "*not a finite complex*"]
} -result {1 refused refused refused}

# a 50 ohm series resistor between 50 ohm ports: S11 = S22 = 1/3, S21 = S12 = 2/3; with the source
# EMF 1 V the port-1 drive has V1 = 2/3, I1 = 1/150, V2 = 1/3, I2 = -1/150
proc series_drives {} {
    set forward [dict create v1 {0.666666666667 0} i1 [list [expr {1 / 150.0}] 0] v2 {0.333333333333 0} i2 [list [expr {-1 / 150.0}] 0]]
    set reverse [dict create v1 {0.333333333333 0} i1 [list [expr {-1 / 150.0}] 0] v2 {0.666666666667 0} i2 [list [expr {1 / 150.0}] 0]]
    return [list $forward $reverse]
}

test procedure-11 {S-parameters from port voltages and currents by hand} -body {
    set s [rf::s_from_ports {*}[series_drives]]
    lmap key {s11 s21 s12 s22} {format %.4f [lindex [dict get $s $key] 0]}
} -result {0.3333 0.6667 0.6667 0.3333}

test procedure-12 {port drives that are not one incident wave, or lack a current, are refused} -body {
    lassign [series_drives] forward reverse
    list [refused {rf::s_from_ports $forward $forward} "*not one incident wave*"] \
        [refused {rf::s_from_ports [dict remove $forward i2] $reverse} "*has no i2*"] \
        [refused {rf::s_from_ports [dict replace $forward v2 {x 0}] $reverse} "*not a finite complex*"]
} -result {refused refused refused}

proc shifted {s key amount} {
    dict set s $key [rf::add [dict get $s $key] [list $amount 0]]
    return $s
}

test procedure-13 {the S-parameter check holds at its tolerance and fails just past it, on every entry} -body {
    set s [rf::s_from_ports {*}[series_drives]]
    set result {}
    foreach key {s11 s21 s12 s22} {
        lappend result [expr {[procedure::s_check $s [shifted $s $key 0.999e-3]] < 1e-3}] \
            [refused {procedure::s_check $s [shifted $s $key -1.001e-3]} "*differ by*"]
    }
    set result
} -result {1 refused 1 refused 1 refused 1 refused}

test procedure-14 {the S-parameter check fails on swapped ports and on a doubled gain} -body {
    set s [dict create s11 {0.1 0.05} s21 {5.1 -2.6} s12 {0.0004 0.0001} s22 {0.02 0.01}]
    set swapped [dict replace $s s21 [dict get $s s12] s12 [dict get $s s21]]
    set doubled [dict replace $s s21 [rf::mul [dict get $s s21] {2 0}]]
    list [refused {procedure::s_check $s $swapped} "*differ by*"] [refused {procedure::s_check $s $doubled} "*differ by*"] \
        [refused {procedure::s_check $s [dict remove $s s22]} "*no s22*"]
} -result {refused refused refused}

test procedure-15 {the NF check holds at 0.02 dB and fails just past it, either way} -body {
    list [near [procedure::nf_check 1.3519 1.3320] 0.0199 1e-9] [near [procedure::nf_check 1.3320 1.3519] -0.0199 1e-9] \
        [refused {procedure::nf_check 1.3521 1.3320} "*outside*"] [refused {procedure::nf_check 1.3320 1.3521} "*outside*"]
} -result {1 1 refused refused}

test procedure-16 {the Z_OPT check holds at 0.2 dB and fails just past it, either way} -body {
    list [near [procedure::zopt_check 1.0 1.199] 0.199 1e-9] [near [procedure::zopt_check 1.199 1.0] -0.199 1e-9] \
        [refused {procedure::zopt_check 1.0 1.201} "*outside*"] [refused {procedure::zopt_check 1.201 1.0} "*outside*"]
} -result {1 1 refused refused}

test procedure-17 {the least value is picked in both orders, the first of equal ones} -body {
    list [rf::least {0.30 0.29}] [rf::least {0.29 0.30}] [rf::least {0.5 0.3 0.3}] \
        [refused {rf::least {}} "*no values*"] [refused {rf::least {0.3 nan}} "*not a number*"]
} -result {1 0 1 refused refused}

test procedure-18 {the parabola's vertex leans towards the lower neighbour, in both orders} -body {
    list [rf::vertex 2.0 1.0 2.0] [expr {[rf::vertex 3.0 1.0 2.0] > 0}] [expr {[rf::vertex 2.0 1.0 3.0] < 0}] \
        [refused {rf::vertex 1.0 2.0 1.0} "*no minimum*"] [refused {rf::vertex 1.0 1.1 5.0} "*not the least*"] \
        [refused {rf::vertex 1.0 x 2.0} "*not a number*"]
} -result {0.0 1 1 refused refused refused}

test procedure-19 {a zero crossing in either direction, none, and garbled samples} -body {
    list [rf::zero_crossing {0 1 2} {-1 -0.5 0.5}] [rf::zero_crossing {0 1 2} {1 0.5 -0.5}] [rf::zero_crossing {0 1} {1 2}] \
        [refused {rf::zero_crossing {0 1} {1}} "*one value each*"] [refused {rf::zero_crossing {0 1} {1 x}} "*not a number*"]
} -result {1.5 1.5 {} refused refused}

test procedure-20 {figures are read from the output, and a missing, doubled or garbled one fails} -body {
    set text "noise_1 = 1.5e-19\nzin_re = 51.7\nDoing analysis\ns11 = 0.1,-0.2\n"
    list [spice::figures $text {noise_1 zin_re s11}] \
        [refused {spice::figures $text {noise_1 noise_2}} "*noise_2 is missing*"] \
        [refused {spice::figures "$text\nnoise_1 = 2e-19" {noise_1}} "*printed twice*"] \
        [refused {spice::figures "noise_1 = nan" {noise_1}} "*not a finite number*"] \
        [refused {spice::figures "noise_1 = 1e-19x" {noise_1}} "*not a finite number*"]
} -result {{noise_1 1.5e-19 zin_re 51.7 s11 {0.1 -0.2}} refused refused refused refused}

test procedure-21 {a run that ngspice fails on, or that has no ngspice, fails} -body {
    set folder [file join $root build test procedure]
    set broken [refused {spice::run $folder broken {"broken deck" "r1 a 0" ".end"} {x}} "*"]
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set missing [refused {spice::run $folder missing {"deck" "r1 a 0 1" ".end"} {x}} "*ngspice failed*"]
    set ::env(PATH) $saved
    list $broken $missing
} -result {refused refused}

# a noiseless 50 ohm source into a 50 ohm shunt resistor at 85 C: the resistor's noise referred to
# the source is 4 k 358.15 K 50 ohm, so F = 1 + 358.15 / 290 = 2.2350 (3.493 dB), where a source
# taken at the circuit temperature would read F = 2 (3.010 dB)
test procedure-22 {the noise figure at 85 C by hand} -body {
    set folder [file join $root build test procedure]
    set lines [list "shunt resistor at 85 C" ".temp 85" "vs src 0 dc 0 ac 1" "rs src in 50 noisy=0" "rshunt in 0 50" \
        "g1 0 out in 0 0.01" "rload out 0 50 noisy=0" ".control" "set sqrnoise" "set numdgt = 15" \
        "noise v(out) vs lin 1 5e9 5e9" "let noise_1 = inoise_spectrum" "print noise_1" ".endc" ".end"]
    set figures [spice::run $folder hot $lines {noise_1}]
    set f [rf::noise_factor_from_density [dict get $figures noise_1] 50]
    list [format %.4f $f] [format %.3f [rf::db10 $f]]
} -result {2.2350 3.493}

# the correlation fit on a passive two-port whose noise factor is known in closed form: 300 ohm
# series, 2 kohm shunt, at 27 C: e = v_300 + (Zs + 300) i_2k, F = 1 + (T/T0) (300 + |Zs + 300|^2 / 2000) / Rs,
# so C11 = (T/T0) 345 ohm, C22 = (T/T0) / 2000 S and C12 = (T/T0) 0.15
test procedure-23 {the fit and the source impedances of the benches on a passive two-port by hand} -body {
    set folder [file join $root build test procedure]
    set impedances [concat [circuit::fit_impedances 50] {{50 0}}]
    if {[lsearch -exact [lrange $impedances 0 3] {50.0 0.0}] >= 0} {
        error "the fit holds 50 ohm itself"
    }
    lassign [circuit::noise_control $impedances out in] control names
    set lines [list "passive two-port" ".temp 27" "r1 in x 300" "r2 x 0 2k" "g1 0 out x 0 0.01" "rload out 0 50 noisy=0" \
        {*}[circuit::noise_source in] ".control" {*}$control ".endc" ".end"]
    set figures [spice::run $folder passive $lines $names]
    set fit [circuit::correlation $figures [lrange $impedances 0 3]]
    set ratio [expr {300.15 / 290.0}]
    set hand [expr {1 + $ratio * (300 + 350.0 * 350.0 / 2000) / 50}]
    list [near [rf::noise_factor $fit {50 0}] $hand 1e-4] \
        [near [rf::noise_factor_from_density [dict get $figures noise_5] 50] $hand 1e-4] \
        [near [dict get $fit c11] [expr {$ratio * 345}] 1e-3] [near [dict get $fit c22] [expr {$ratio / 2000}] 1e-8] \
        [near [lindex [dict get $fit c12] 0] [expr {$ratio * 0.15}] 1e-5]
} -result {1 1 1 1 1}

test procedure-24 {cap_cmim and rppd sizes by hand, and sizes the tiles cannot draw} -body {
    list [format %.4f [expr {[circuit::cmim_capacitance 20] * 1e15}]] [circuit::cmim_side 603.2e-15] \
        [refused {circuit::cmim_side 1e-15} "*outside*"] [refused {circuit::cmim_side -1} "*no cmim side*"] \
        [format %.2f [circuit::rppd_resistance {2.0 2.315}]] [circuit::rppd_size 335] \
        [refused {circuit::rppd_size 30} "*no rppd segment*"]
} -result {603.2000 20.000 refused refused 335.05 {2.0 2.315} refused}

test procedure-25 {the spiral search meets its target, refuses what the tile cannot draw, keeps a width} -body {
    set coil [circuit::spiral_for 1.3e-9]
    lassign [dict get $coil geometry] kind w d
    set near [circuit::spiral_near [dict get $coil geometry] 1.35e-9]
    list [near [dict get $coil inductance] 1.3e-9 0.002e-9] [expr {[lrange $near 0 1] eq [list $kind $w]}] \
        [refused {circuit::spiral_for 20e-9} "*no spiral the tile draws*"] [circuit::diameter_for inductor3 $w 20e-9]
} -result {1 1 refused {}}

test procedure-26 {the noise budget groups a run's device shares and fails on none} -body {
    set text "onoise_q.xq1_0.qnpn13g2 = 1e-18\nonoise_q.xq1_0.qnpn13g2_ic = 9e-19\nonoise_r.xlc.ra = 2e-18\nonoise_rlcsia = 1e-18\nonoise_rswitch = 5e-19\nonoise_r.x9.r1 = 1e-19\nonoise_spectrum = 4.6e-18"
    set shares [circuit::budget_groups $text $procedure::budget_groups]
    list [dict get $shares Q1] [format %.3g [dict get $shares L_c]] [dict get $shares "bank switch"] [dict get $shares rest] \
        [refused {circuit::budget_groups "nothing here" $procedure::budget_groups} "*no device*"] \
        [refused {circuit::budget_groups "onoise_rswitch = x" $procedure::budget_groups} "*not a finite*"]
} -result {1e-18 3e-18 5e-19 1e-19 refused refused}

test procedure-27 {a sizing file without a part, or with a garbled line, is refused} -body {
    set folder [file join $root build test procedure]
    file mkdir $folder
    set good [circuit::read_sizing [file join $root design sizing.tcl]]
    set channel [open [file join $folder partial.tcl] w]
    puts $channel "units 50\ncurrent 3.5e-3"
    close $channel
    set channel [open [file join $folder garbled.tcl] w]
    puts $channel "units 50 51\n"
    close $channel
    list [dict get $good units] [refused {circuit::read_sizing [file join $folder partial.tcl]} "*has no*"] \
        [refused {circuit::read_sizing [file join $folder garbled.tcl]} "*not a key and a value*"] \
        [refused {circuit::read_sizing [file join $folder absent.tcl]} "*couldn't open*"]
} -result {50 refused refused refused}

# (F - 1) scales with the source temperature: 3.01 dB (F = 2) taken at 358.15 K is F = 2.2350 at 290 K
test procedure-28 {a noise factor referred from the circuit temperature to 290 K} -body {
    list [format %.4f [rf::refer_noise_factor 2.0 358.15]] [format %.4f [rf::refer_noise_factor 1.5 290.0]] \
        [refused {rf::refer_noise_factor 0.9 300} "*not physical*"] [refused {rf::refer_noise_factor 1.5 x} "*not a number*"]
} -result {2.2350 1.5000 refused refused}

test procedure-29 {the committed LNA schematics are those that their generator writes from the sizing} -body {
    set folder [file join $root build test schematic]
    file delete -force $folder
    exec tclsh [file join $root xschem lna_schematic.tcl] [file join $root design sizing.tcl] $folder
    set same {}
    foreach file {lna_core.sch lna_core.sym lna_test.sch} {
        set channel [open [file join $folder $file]]
        set written [read $channel]
        close $channel
        set channel [open [file join $root xschem $file]]
        set committed [read $channel]
        close $channel
        lappend same [expr {$written eq $committed}]
    }
    set same
} -result {1 1 1}

test procedure-30 {the schematic generator refuses a sizing that lacks a part} -body {
    set folder [file join $root build test schematic]
    file mkdir $folder
    set channel [open [file join $folder partial.tcl] w]
    puts $channel "units 50\ncurrent 3.5e-3"
    close $channel
    list [catch {exec tclsh [file join $root xschem lna_schematic.tcl] [file join $folder partial.tcl] $folder} message] \
        [string match "*has no*" $message]
} -result {1 1}

source [file join $root design verify.tcl]

test procedure-31 {the netlist check holds at 0.01 dB and fails just past it, either way} -body {
    set recorded {tt {nf 1.352 s21 15.150}}
    list [verify::compare $recorded {tt {nf 1.3619 s21 15.1401}}] \
        [llength [verify::compare $recorded {tt {nf 1.3621 s21 15.150}}]] \
        [llength [verify::compare $recorded {tt {nf 1.352 s21 15.1399}}]]
} -result {{} 1 1}

proc input_candidate {name windows} {
    set rows {}
    foreach band {4.5e+09 5e+09 6e+09} window $windows {
        dict set rows $band [dict create window10 $window]
    }
    return [dict create name $name figures [dict create windows $rows]]
}

test procedure-32 {the input pick takes the candidate whose narrowest window is widest, in both orders} -body {
    set a [input_candidate a {{450 530} {350 480} {300 420}}]
    set b [input_candidate b {{600 618} {480 520} {330 375}}]
    set c [input_candidate c {{440 540} {} {300 420}}]
    list [dict get [lindex [procedure::pick_input [list $a $b $c]] 0] name] \
        [dict get [lindex [procedure::pick_input [list $c $b $a]] 0] name] [format %.4f [lindex [procedure::pick_input [list $b $c]] 1]] \
        [format %.4f [procedure::window_width {400 500}]] [procedure::window_width {}] \
        [refused {procedure::pick_input {}} "*no values*"]
} -result {a a 0.0296 0.2222 0.0 refused}

test procedure-33 {the output pick keeps S21 at its floor, refuses just under it, and takes the least S22 in both orders} -body {
    set a [dict create name a s21 15.0 s22 -10.7]
    set b [dict create name b s21 14.999 s22 -14.0]
    set c [dict create name c s21 16.9 s22 -6.5]
    list [dict get [procedure::pick_output [list $a $b $c] 15.0] name] [dict get [procedure::pick_output [list $c $b $a] 15.0] name] \
        [dict get [procedure::pick_output [list $c $a] 15.0] name] [refused {procedure::pick_output [list $b] 15.0} "*no output match*"]
} -result {a a a refused}

test procedure-34 {the linear solve, and a singular, short or garbled system} -body {
    list [lmap v [rf::solve {{2 1} {1 3}} {3 5}] {format %.4f $v}] [refused {rf::solve {{1 2} {2 4}} {1 2}} "*singular*"] \
        [refused {rf::solve {{1 2}} {1 2}} "*rows*"] [refused {rf::solve {{1 2} {3 x}} {1 2}} "*not a number*"] \
        [refused {rf::solve {{0 0} {0 0}} {1 2}} "*singular*"]
} -result {{0.8000 1.4000} refused refused refused refused}

# F at a source with a reactance sees the sign of Im(C_A12), F at 50 ohm does not
test procedure-35 {a fit with the sign of Im C_A12 flipped passes at 50 ohm and fails at the complex held-out source} -body {
    set points [sample_points $sample_matrix [circuit::fit_impedances 50]]
    set fit [rf::correlation_fit $points]
    set flipped [dict replace $fit c12 [list [lindex [dict get $fit c12] 0] [expr {-[lindex [dict get $fit c12] 1]}]]]
    set true50 [rf::db10 [rf::noise_factor $sample_matrix {50 0}]]
    set true75 [rf::db10 [rf::noise_factor $sample_matrix {75 25}]]
    list [expr {abs([procedure::nf_check $true50 [rf::db10 [rf::noise_factor $flipped {50 0}]]]) < 1e-9}] \
        [refused {procedure::nf_check $true75 [rf::db10 [rf::noise_factor $flipped {75 25}]]} "*outside*"] \
        [expr {abs([procedure::nf_check $true75 [rf::db10 [rf::noise_factor $fit {75 25}]]]) < 1e-9}]
} -result {1 refused 1}

test procedure-36 {holding C_m over the corners picks the least worst corner, in both orders of the corners} -body {
    set tt {-8 -14 -20 -13 -9.999}
    set hot {-9 -10 -12.5 -16 -12}
    list [procedure::hold_over_corners [list $tt $hot]] [dict get [procedure::hold_over_corners [list $hot $tt]] index]
} -result {{index 3 worst -13 windows {{1 3} {2 3}}} 3}

test procedure-37 {a best step at the end of the scan, unequal scans and garbled values fail} -body {
    list [refused {procedure::hold_over_corners {{-20 -15 -10} {-19 -14 -9}}} "*end of the scan*"] \
        [refused {procedure::hold_over_corners {{-20 -15 -10} {-19 -14}}} "*steps*"] \
        [refused {procedure::hold_over_corners {{-9 -15 -10} {-9 x -9}}} "*"]
} -result {refused refused refused}

# S11 = S22 = 0 and S21 = S12 = 0.5: delta = -0.25, K = (1 + 0.0625) / (2 0.25) = 2.125,
# mu = 1 / (0 + 0.25) = 4; S11 = S22 = 0.5 with S21 = 10 and S12 = 0.05 give delta = -0.25 and
# K = (1 - 0.25 - 0.25 + 0.0625) / (2 0.5) = 0.5625
test procedure-38 {stability factors by hand, and S-parameters without a loop or an entry} -body {
    set passive [rf::stability {s11 {0 0} s21 {0.5 0} s12 {0.5 0} s22 {0 0}}]
    set active [rf::stability {s11 {0.5 0} s21 {10 0} s12 {0.05 0} s22 {0.5 0}}]
    list [format %.4f [dict get $passive k]] [format %.4f [dict get $passive delta]] [format %.4f [dict get $passive mu]] \
        [format %.4f [dict get $active k]] [refused {rf::stability {s11 {0 0} s21 {1 0} s12 {0 0} s22 {0 0}}} "*unbounded*"] \
        [refused {rf::stability {s11 {0 0} s21 {1 0} s12 {0.1 0}}} "*no s22*"]
} -result {2.1250 0.2500 4.0000 0.5625 refused refused}

test procedure-39 {a failing run among several fails them all, and its reason reaches the caller} -body {
    set folder [file join $root build test procedure]
    set good [list "good deck" "r1 a 0 1" "v1 a 0 1" ".control" "op" "let x = v(a)" "print x" ".endc" ".end"]
    set bad [list "bad deck" "r1 a 0" ".end"]
    set jobs [list [list [file join $folder all1] run $good {x}] [list [file join $folder all2] run $bad {x}] \
        [list [file join $folder all3] run $good {x}]]
    list [dict get [lindex [spice::run_all [list [lindex $jobs 0]]] 0] x] [refused {spice::run_all $jobs 2} "*all2*"]
} -result {1.0 refused}
