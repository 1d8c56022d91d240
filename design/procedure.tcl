set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tiles tiles.tcl]
source [file join $here rf.tcl]
source [file join $here spice.tcl]
source [file join $here circuit.tcl]

namespace eval procedure {
    variable folder [file join $::root build procedure]
    # Q1's collector current in the plan's budget, and its mirror: five Q1 units for each QR unit
    variable budget 3.5e-3
    variable ratio 5
    variable unit_vce 0.62
    variable emitter_targets {0.10e-9 0.13e-9 0.16e-9 0.20e-9 0.25e-9 0.30e-9 0.40e-9 0.50e-9}
    variable cex_targets {0 50e-15 100e-15 150e-15 200e-15 300e-15 400e-15 600e-15 800e-15}
    variable collector_targets {0.8e-9 0.9e-9 1.0e-9 1.1e-9 1.2e-9 1.3e-9 1.4e-9 1.5e-9}
    variable lm_scales {0.8 0.9 1.0 1.12 1.25}
    variable stability_frequencies {}
    for {set step 0} {$step <= 198} {incr step} {
        lappend stability_frequencies [expr {1e9 + 0.5e9 * $step}]
    }
    variable load_targets {1.0e-9 1.5e-9 2.0e-9}
    variable damping_targets {"" 400 250 200 150}
    # S21 at 5.0 GHz at slow_hot, its least corner, kept 3 dB over its row for the extraction to spend
    variable gain_floor 15.0
    variable zopt_tolerance 0.2
    variable s_tolerance 1e-3
    variable nf_tolerance 0.02
    variable budget_groups {
        Q1 {xq1_} Q2 {xq2_} L_e {(xle\.|rlesi)} L_c {(xlc\.|rlcsi)} L_m {(xlm\.|rlmsi)}
        "bank switch" {rswitch$} routes {rroute_} L_load {(xlload\.|rlloadsi)} damping {xrdamp} L_mo {(xlmo\.|rlmosi)}
    }
    variable bands {4.5e9 5.0e9 5.5e9 6.0e9}
    variable scan_scales {}
    for {set step 0} {$step <= 80} {incr step} {
        lappend scan_scales [expr {0.65 + 0.01 * $step}]
    }
    unset step
}

proc procedure::say {text} {
    puts $text
    flush stdout
}

proc procedure::si {value unit} {
    foreach {scale prefix} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 ""} {
        if {abs($value) < $scale * 1000 || $prefix eq ""} {
            return [format "%.4g %s%s" [expr {$value / $scale}] $prefix $unit]
        }
    }
}

# step 1: a unit Q1 in common emitter at Q1's collector voltage, swept in collector current
proc procedure::unit_points {currents} {
    variable folder
    variable unit_vce
    set jobs {}
    set fits {}
    set index 0
    foreach current $currents {
        set impedances [circuit::fit_impedances [expr {50 * $procedure::budget / $current}]]
        lassign [circuit::noise_control $impedances out qb] control names
        set lines [list "unit npn13G2 at $current A" {*}[spice::header tt] \
            "xq1_0 c1 qb qe 0 npn13G2 Nx=1" "vic c1 mid 0" "vce vcc 0 $unit_vce" "lchoke vcc mid 1" \
            "vnb nb 0 0.8" "lbias nb qb 1" "ve qe 0 0" "cout c1 out 100p" "rload out 0 50 noisy=0" \
            {*}[circuit::noise_source qb] ".control" {*}[circuit::bias_control $current] \
            {*}[circuit::operating_point_control] {*}$control ".endc" ".end"]
        lappend jobs [list [file join $folder unit[incr index]] unit $lines [concat [circuit::operating_point_names] $names]]
        lappend fits $impedances
    }
    set points {}
    foreach figures [spice::run_all $jobs] impedances $fits {
        set correlation [circuit::correlation $figures $impedances]
        lappend points [dict merge $figures [rf::noise_parameters $correlation] [dict create correlation $correlation]]
    }
    return $points
}

proc procedure::step1 {} {
    say "step 1: current density of least NFmin (unit npn13G2 Nx 1, Vce [format %.2f $procedure::unit_vce] V, 5.0 GHz, tt)"
    set currents {}
    for {set k 0} {$k <= 24} {incr k} {
        lappend currents [expr {10e-6 * pow(40.0, $k / 24.0)}]
    }
    set nfmins {}
    foreach current $currents point [unit_points $currents] {
        lappend nfmins [dict get $point nfmin]
        say [format "  Ic %7.2f uA   Jc %6.3f mA/um2   NFmin %.4f dB   fT %6.1f GHz" [expr {$current * 1e6}] \
            [expr {$current * 1e3 / (0.9 * 0.07)}] [dict get $point nfmin] \
            [expr {[dict get $point op_gm] / (2 * acos(-1) * ([dict get $point op_cbe] + [dict get $point op_cbc])) / 1e9}]]
    }
    set best [rf::least $nfmins]
    if {$best == 0 || $best == [llength $nfmins] - 1} {
        error "least NFmin at the end of the sweep, [format %.2f [expr {[lindex $currents $best] * 1e6}]] uA"
    }
    set offset [rf::vertex {*}[lrange $nfmins [expr {$best - 1}] [expr {$best + 1}]]]
    set current [expr {[lindex $currents $best] * pow(40.0, $offset / 24.0)}]
    variable budget
    variable ratio
    set units [expr {$ratio * max(1, round($budget / $current / $ratio))}]
    set point [lindex [unit_points [list $current]] 0]
    say [format "  least NFmin %.4f dB at %.2f uA per emitter (%.3f mA/um2), the sampled least refined by a parabola in log Ic" \
        [dict get $point nfmin] [expr {$current * 1e6}] [expr {$current * 1e3 / (0.9 * 0.07)}]]
    set total [expr {$units * $current}]
    say [format "  Q1: %d emitters (Nx 1 units, a multiple of the mirror ratio %d) for the %.2f mA budget: Ic %.3f mA" \
        $units $ratio [expr {$budget * 1e3}] [expr {$total * 1e3}]]
    say [format "  supply estimate Ic (1 + 1/%d) + 0.15 mA reference + 0.05 mA VB2 network = %.2f mA, under the 6 mA row" \
        $ratio [expr {($total * (1 + 1.0 / $ratio) + 0.2e-3) * 1e3}]]
    return [dict create density $current units $units current $total nfmin [dict get $point nfmin] \
        q2 $circuit::q2 switch_resistance $circuit::switch_resistance routes floorplan]
}

# Q1 (units of Nx 1) with its straps and the bank-to-base route, Q2, Le with its lead and Cex,
# the bias fed through an ideal choke: the two-port from the pi network's middle node to a
# noiseless 50 ohm load at Q2's collector
proc procedure::core_job {design name le cex {extra {}} {impedances {}}} {
    variable folder
    set lines [list "Q1 two-port $name" {*}[spice::header tt] {*}[circuit::transistors $design] \
        {*}[circuit::supplies] {*}[circuit::feed_lines $design] "lchoke vcc c 1" "cout c out 100p" "rload out 0 50 noisy=0"]
    lappend lines {*}[circuit::emitter_lines $design $le]
    if {$cex ne ""} {
        lappend lines {*}[circuit::cmim_lines cex $cex qb qe]
    }
    if {$extra eq ""} {
        set extra [list "lbias nb bj 1"]
    }
    lappend lines {*}$extra
    if {$impedances eq ""} {
        set impedances [circuit::fit_impedances 50]
    }
    lassign [circuit::noise_control $impedances out bj] control names
    lappend lines {*}[circuit::noise_source bj] ".control" {*}[circuit::bias_control [dict get $design current]] \
        {*}[circuit::operating_point_control] {*}$control ".endc" ".end"
    return [list [list [file join $folder $name] core $lines [concat [circuit::operating_point_names] $names]] $impedances]
}

proc procedure::core_result {design figures impedances} {
    set correlation [circuit::correlation $figures $impedances]
    set result [dict merge $figures [rf::noise_parameters $correlation]]
    dict set result correlation $correlation
    dict set result zin [list [dict get $figures zin_re] [dict get $figures zin_im]]

    # small-signal values of the whole of Q1 from one unit
    set units [dict get $design units]
    dict set result gm [expr {$units * [dict get $figures op_gm]}]
    dict set result rpi [expr {1 / ($units * [dict get $figures op_gpi])}]
    dict set result cpi [expr {$units * [dict get $figures op_cbe]}]
    dict set result cmu [expr {$units * [dict get $figures op_cbc]}]
    dict set result rb [expr {([dict get $figures op_rbx] + 1 / [dict get $figures op_gx]) / $units}]
    return $result
}

proc procedure::core_points {design cases} {
    set jobs {}
    set fits {}
    foreach case $cases {
        lassign [core_job $design {*}$case] job impedances
        lappend jobs $job
        lappend fits $impedances
    }
    set results {}
    foreach figures [spice::run_all $jobs] impedances $fits {
        lappend results [core_result $design $figures $impedances]
    }
    return $results
}

proc procedure::core_point {design name le cex {extra {}}} {
    return [lindex [core_points $design [list [list $name $le $cex $extra]]] 0]
}

# Q1 alone in common emitter, its collector held at the cascode's Vce by an ideal source
proc procedure::single_point {design vce} {
    variable folder
    set lines [list "Q1 without Q2" {*}[spice::header tt]]
    for {set unit 0} {$unit < [dict get $design units]} {incr unit} {
        lappend lines "xq1_$unit c1 qb qe 0 npn13G2 Nx=$circuit::q1_nx"
    }
    lappend lines "vic c1 mid 0" [format "vfix top 0 %.4f" $vce] "lfix top mid 1" "cout mid out 100p" \
        "rload out 0 50 noisy=0" "vnb nb 0 0.8" "lbias nb bj 1" {*}[circuit::feed_lines $design] \
        {*}[circuit::emitter_lines $design ""]
    set impedances [circuit::fit_impedances 50]
    lassign [circuit::noise_control $impedances out bj] control names
    lappend lines {*}[circuit::noise_source bj] ".control" {*}[circuit::bias_control [dict get $design current]] \
        {*}[circuit::operating_point_control] {*}$control ".endc" ".end"
    set figures [spice::run [file join $folder single] single $lines [concat [circuit::operating_point_names] $names]]
    return [core_result $design $figures $impedances]
}

proc procedure::step2 {design} {
    set omega [rf::omega $circuit::frequency]
    say "step 2: chain correlation matrix C_A of Q1 from .noise at four source impedances (normalised by 4 k 290 K)"
    say "  Q1 is fed from the pi network's middle node through the floorplan's bank-to-base route and its base strap, its emitters through the emitter strap:"
    say_routes $design {bank_base strap_b strap_e}
    set bare [core_point $design bare "" ""]
    set approximation [rf::correlation_approximation [dict get $bare gm] [dict get $bare rpi] [dict get $bare cpi] \
        [dict get $bare cmu] [dict get $bare rb] $omega]
    say [format "  operating point: gm %.4f S, r_pi %.1f ohm, C_pi %s, C_mu %s, r_b %.3f ohm, Vce %.3f V" \
        [dict get $bare gm] [dict get $bare rpi] [si [dict get $bare cpi] F] [si [dict get $bare cmu] F] \
        [dict get $bare rb] [dict get $bare op_vce]]
    set le_crude [rf::emitter_inductance_approximation [dict get $bare gm] [dict get $bare rb] $omega]
    say [format "  crude L_e = (r_b + 1/(2 gm)) / (w sqrt(gm r_b / 2)) = %s (equation 3.22)" [si $le_crude H]]
    set coil [circuit::spiral_for $le_crude]
    set degenerated [core_point $design crude [dict get $coil geometry] ""]
    set single [single_point $design [dict get $bare op_vce]]
    foreach {label point} [list "Q1 alone" $bare "Q1 alone without Q2, its collector on an ideal source at the same Vce" $single \
        "Q1 with L_e [si [dict get $coil inductance] H] ([dict get $coil geometry])" $degenerated] {
        set correlation [dict get $point correlation]
        say "  $label:"
        say [format "    C_A11 %.4f ohm          r_b + 1/(2 gm) = %.4f ohm (equation 3.14)" \
            [dict get $correlation c11] [dict get $approximation c11]]
        say [format "    C_A22 %.4e S       ((1/r_pi)^2 + w^2 (C_pi + C_mu)^2) / (2 gm) = %.4e S (equation 3.15)" \
            [dict get $correlation c22] [dict get $approximation c22]]
        say [format "    Im C_A12 %.5f        -w (C_pi + C_mu) / (2 gm) = %.5f (equation 3.16)" \
            [lindex [dict get $correlation c12] 1] [dict get $approximation c12i]]
        say [format "    Re C_A12 %.5f, Fmin %.4f dB, Rn %.3f ohm, Yopt %.3f %+.3fj mS, Zsopt %.2f %+.2fj ohm" \
            [lindex [dict get $correlation c12] 0] [dict get $point nfmin] [dict get $point rn] \
            [expr {[lindex [dict get $point yopt] 0] * 1e3}] [expr {[lindex [dict get $point yopt] 1] * 1e3}] \
            {*}[dict get $point zsopt]]
    }
    return [dict merge $design [dict create bare $bare le_crude $le_crude]]
}

proc procedure::interpolate {xs ys x} {
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {($x - $x0) * ($x - $x1) <= 0} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "$x is outside the samples"
}

# the emitter path's series inductance beside the coil: L_e's lead, Q1's emitter strap and L_e's
# ground route to the block's ground point
proc procedure::emitter_route_inductance {design geometry} {
    set design [dict merge $design [dict create le $geometry]]
    return [expr {[circuit::route_inductance $design lead_le] + [circuit::route_inductance $design strap_e] \
        + [circuit::route_inductance $design ground_le]}]
}

# the route model's figures of the floorplan's route groups, as the benches take them
proc procedure::say_routes {design groups} {
    if {![dict exists $design routes]} {
        say "    (sized without routes)"
        return
    }
    foreach group $groups {
        foreach entry [circuit::route_group $design $group] {
            set figures [models::routes::figures [circuit::stack] $entry]
            say [format "    %-11s %-5s %-9s %6.1f um x %4.1f um: L %6.2f pH, R %.4f ohm at 5.0 GHz (%.4f ohm DC), %s to %s" \
                [dict get $entry name] [dict get $entry kind] [dict get $entry layer] [dict get $entry length] \
                [dict get $entry width] [expr {[dict get $figures inductance] * 1e12}] [dict get $figures resistance] \
                [dict get $figures dc] [dict get $entry from] [dict get $entry to]]
        }
    }
}

# step 3: for each L_e the Cex that puts R_in on R_OPT, and the reactances that are left there
proc procedure::step3 {design} {
    variable emitter_targets
    variable cex_targets
    say "step 3: L_e and Cex so that R_in equals R_OPT (Cex a cap_cmim from Q1's base to its emitter)"
    set coils {}
    set cases {}
    foreach target $emitter_targets {
        set coil [circuit::spiral_for $target]
        lappend coils $coil
        foreach capacitance $cex_targets {
            set side [expr {$capacitance == 0 ? "" : [circuit::cmim_side $capacitance]}]
            lappend cases [list "le[llength $coils]_c[llength $cases]" [dict get $coil geometry] $side]
        }
    }
    set points [core_points $design $cases]
    set omega [rf::omega $circuit::frequency]
    set rows {}
    set index 0
    foreach coil $coils {
        set capacitances {}
        set gaps {}
        set reactances {}
        set optimum {}
        set resistances {}
        foreach capacitance $cex_targets {
            set point [lindex $points $index]
            incr index
            set side [lindex $cases [expr {$index - 1}] 2]
            lappend capacitances [expr {$side eq "" ? 0.0 : [circuit::cmim_capacitance $side] * 1e-12 / 1e-12}]
            lappend gaps [expr {[lindex [dict get $point zin] 0] - [dict get $point ropt]}]
            lappend reactances [lindex [dict get $point zin] 1]
            lappend optimum [dict get $point xopt]
            lappend resistances [dict get $point ropt]
            if {$capacitance == [lindex $cex_targets 0]} {
                set first $point
            }
        }
        set root [rf::zero_crossing $capacitances $gaps]
        set inductance [expr {[dict get $coil inductance] + [emitter_route_inductance $design [dict get $coil geometry]]}]
        set approximate [rf::input_resistance_approximation [dict get $first gm] $inductance [dict get $first cpi]]
        if {$root eq ""} {
            say [format "  L_e %s (%s, Q %.1f): R_in - R_OPT runs from %+.1f to %+.1f ohm, no crossing; gm L_e / C_pi = %.1f ohm (equation 3.20) against R_in %.1f ohm at Cex 0" \
                [si [dict get $coil inductance] H] [dict get $coil geometry] [dict get $coil q] [lindex $gaps 0] [lindex $gaps end] $approximate [lindex [dict get $first zin] 0]]
            continue
        }
        set ropt [interpolate $capacitances $resistances $root]
        set xin [interpolate $capacitances $reactances $root]
        set xopt [interpolate $capacitances $optimum $root]
        say [format "  L_e %s (%s, Q %.1f): Cex %s, R_in = R_OPT = %.1f ohm, X_in %.1f ohm, X_OPT %.1f ohm; gm L_e / C_pi = %.1f ohm at Cex 0 (equation 3.20, R_in %.1f ohm)" \
            [si [dict get $coil inductance] H] [dict get $coil geometry] [dict get $coil q] [si $root F] $ropt $xin $xopt $approximate [lindex [dict get $first zin] 0]]
        lappend rows [dict create coil $coil cex $root ropt $ropt xin $xin xopt $xopt]
    }
    return [dict merge $design [dict create locus $rows]]
}

# both conditions of the noise match at the device, R_in = R_OPT and X_in = X_OPT, by Newton's
# method on the coil's inner diameter (its kind and width held) and on Cex
proc procedure::match_residual {point} {
    return [list [expr {[lindex [dict get $point zin] 0] - [dict get $point ropt]}] \
        [expr {[lindex [dict get $point zin] 1] - [dict get $point xopt]}]]
}

proc procedure::step3_refine {design} {
    set rows [dict get $design locus]
    set inductances [lmap row $rows {dict get $row coil inductance}]
    set gaps [lmap row $rows {expr {[dict get $row xin] - [dict get $row xopt]}}]
    set le [rf::zero_crossing $inductances $gaps]
    if {$le eq ""} {
        error "X_in - X_OPT does not cross zero along the R_in = R_OPT locus"
    }
    set cex [interpolate $inductances [lmap row $rows {dict get $row cex}] $le]
    lassign [dict get [circuit::spiral_for $le] geometry] kind w d
    say [format "  X_in = X_OPT on the locus near L_e %s with Cex %s: refined on %s w %g" [si $le H] [si $cex F] $kind $w]
    for {set iteration 1} {$iteration <= 4} {incr iteration} {
        set side [circuit::cmim_side $cex]
        set cases [list [list n$iteration [list $kind $w $d] $side] \
            [list n${iteration}d [list $kind $w [expr {$d + 1.0}]] $side] \
            [list n${iteration}c [list $kind $w $d] [circuit::cmim_side [expr {$cex + 10e-15}]]]]
        lassign [core_points $design $cases] point by_d by_c
        lassign [match_residual $point] f1 f2
        say [format "    iteration %d: d %.2f um, Cex %s: R_in - R_OPT %+.3f ohm, X_in - X_OPT %+.3f ohm" \
            $iteration $d [si [circuit::cmim_capacitance $side] F] $f1 $f2]
        if {abs($f1) < 0.1 && abs($f2) < 0.1} {
            break
        }
        lassign [match_residual $by_d] a1 a2
        lassign [match_residual $by_c] b1 b2
        set j11 [expr {$a1 - $f1}]
        set j21 [expr {$a2 - $f2}]
        set j12 [expr {($b1 - $f1) / 10.0}]
        set j22 [expr {($b2 - $f2) / 10.0}]
        lassign [rf::solve [list [list $j11 $j12] [list $j21 $j22]] [list [expr {-$f1}] [expr {-$f2}]]] step_d step_c
        set d [expr {round(($d + $step_d) * 100) / 100.0}]
        set cex [expr {max(5e-15, $cex + $step_c * 1e-15)}]
    }
    set side [circuit::cmim_side $cex]
    set point [core_point $design chosen [list $kind $w $d] $side]
    lassign [match_residual $point] f1 f2
    set model [circuit::spiral [list $kind $w $d]]
    say [format "  chosen: L_e %s (%s w %g d %.2f, Q %.1f), Cex %s (cap_cmim %.3f um square)" \
        [si [dict get $model inductance] H] $kind $w $d [models::spiral::quality $model] \
        [si [circuit::cmim_capacitance $side] F] $side]
    say [format "    Z_in %.2f %+.2fj ohm, Z_OPT %.2f %+.2fj ohm (R_in - R_OPT %+.2f, X_in - X_OPT %+.2f ohm), Fmin %.4f dB, Rn %.3f ohm" \
        {*}[dict get $point zin] [dict get $point ropt] [dict get $point xopt] $f1 $f2 [dict get $point nfmin] [dict get $point rn]]
    set path [expr {[dict get $model inductance] + [emitter_route_inductance $design [list $kind $w $d]]}]
    say [format "    L_e's lead, Q1's emitter strap and L_e's ground route add %s (route model), %s in all" \
        [si [expr {$path - [dict get $model inductance]}] H] [si $path H]]
    set approximate [rf::input_resistance_approximation [dict get $point gm] $path \
        [expr {[dict get $point cpi] + [circuit::cmim_capacitance $side]}]]
    say [format "    R_in %.2f ohm against gm L_e / (C_pi + Cex) = %.2f ohm (equation 3.20)" [lindex [dict get $point zin] 0] $approximate]
    return [dict merge $design [dict create le [list $kind $w $d] cex $side device $point]]
}

proc procedure::sp_points {designs corner frequencies} {
    variable folder
    set jobs {}
    set index 0
    foreach design $designs {
        lappend jobs [circuit::sp_job [file join $folder sp[incr index]] $design $corner $frequencies]
    }
    return [lmap figures [spice::run_all $jobs] {circuit::sp_result $figures $frequencies}]
}

proc procedure::noise_points {designs corner} {
    variable folder
    set jobs {}
    set fits {}
    set index 0
    foreach design $designs {
        lassign [circuit::noise_job [file join $folder noise[incr index]] $design $corner] job impedances
        lappend jobs $job
        lappend fits $impedances
    }
    set results {}
    foreach figures [spice::run_all $jobs] impedances $fits {
        set correlation [circuit::correlation $figures [lrange $impedances 0 3]]
        set point [rf::noise_parameters $correlation]
        dict set point correlation $correlation
        dict set point nf [rf::db10 [rf::noise_factor_from_density [dict get $figures noise_5] 50]]
        lassign [lindex $impedances 5] r x
        dict set point nf_complex [rf::db10 [rf::noise_factor_from_density [dict get $figures noise_6] $r]]
        dict set point complex_impedance [lindex $impedances 5]
        dict set point figures $figures
        lappend results $point
    }
    return $results
}

proc procedure::s11_db {point} {
    return [rf::db20 [dict get $point s11]]
}

# a series capacitor and a shunt coil by Newton's method on one reflection at 5 GHz, from the L
# section's values: the coil's inductance and the capacitance are the variables
proc procedure::refine_match {design coil capacitor reflection} {
    set frequency $circuit::frequency
    set geometry [dict get $design $coil]
    set inductance [dict get [circuit::spiral $geometry] inductance]
    set cm [circuit::cmim_capacitance [dict get $design $capacitor]]
    for {set iteration 1} {$iteration <= 6} {incr iteration} {
        set geometry [circuit::spiral_near $geometry $inductance]
        set inductance [dict get [circuit::spiral $geometry] inductance]
        set trial [dict merge $design [dict create $coil $geometry $capacitor [circuit::cmim_side $cm]]]
        set by_l [dict merge $trial [dict create $coil [circuit::spiral_near $geometry [expr {$inductance * 1.02}]]]]
        set step_l [expr {[dict get [circuit::spiral [dict get $by_l $coil]] inductance] - $inductance}]
        set by_c [dict merge $trial [dict create $capacitor [circuit::cmim_side [expr {$cm + 5e-15}]]]]
        lassign [sp_points [list $trial $by_l $by_c] tt [list $frequency]] point point_l point_c
        set s [dict get $point [circuit::key $frequency] $reflection]
        if {[rf::db20 $s] < -40} {
            break
        }
        set sl [rf::div [rf::sub [dict get $point_l [circuit::key $frequency] $reflection] $s] [list [expr {$step_l * 1e9}] 0]]
        set sc [rf::div [rf::sub [dict get $point_c [circuit::key $frequency] $reflection] $s] {5.0 0}]
        lassign [rf::solve [list [list [lindex $sl 0] [lindex $sc 0]] [list [lindex $sl 1] [lindex $sc 1]]] \
            [list [expr {-[lindex $s 0]}] [expr {-[lindex $s 1]}]]] delta_l delta_c
        set inductance [expr {$inductance + $delta_l * 1e-9}]
        set cm [expr {max(10e-15, $cm + $delta_c * 1e-15)}]
    }
    return $trial
}

proc procedure::refine_input {design} {
    return [refine_match $design lm cm s11]
}

proc procedure::refine_output {design} {
    return [refine_match $design lmo cmo s22]
}

# the three corners at 5 GHz with the values held, and the Cm window at tt
# NF at 5.0 GHz at tt and slow_hot
proc procedure::input_noise {design} {
    lassign [noise_points [list $design] tt] tt
    lassign [noise_points [list $design] slow_hot] hot
    return [dict create nf_tt [dict get $tt nf] nfmin_tt [dict get $tt nfmin] nf_slow_hot [dict get $hot nf]]
}

# step 4: L_c with X_eqv = X_OPT, and as large as the capacitor corners need
proc procedure::step4 {design} {
    variable collector_targets
    variable lm_scales
    set omega [rf::omega $circuit::frequency]
    set device [dict get $design device]
    say "step 4: L_c from Q1's base to NB (NB fed through the bias network's feed resistor and bypassed to its own ground route), and the pi network's first L section"
    say [format "  Q1 with L_e and Cex: Z_in %.2f %+.2fj ohm, Z_OPT %.2f %+.2fj ohm" {*}[dict get $device zin] \
        [dict get $device ropt] [dict get $device xopt]]
    set cases {}
    set coils {}
    foreach target $collector_targets {
        set coil [circuit::spiral_for $target]
        lappend coils $coil
        lappend cases [list lc[llength $coils] [dict get $design le] [dict get $design cex] \
            [circuit::base_coil_lines $design [dict get $coil geometry]]]
    }
    set nodes [core_points $design $cases]
    set candidates {}
    foreach coil $coils node $nodes {
        # the equations take L_c with its lead and the ground route of NB's bypass
        set with [dict merge $design [dict create lc [dict get $coil geometry]]]
        set lc [expr {[dict get $coil inductance] + [circuit::route_inductance $with lead_lc] + [circuit::route_inductance $with ground_nb]}]
        set xeqv [rf::equivalent_reactance [dict get $device zin] $lc $omega]
        set xopt_ideal [rf::equivalent_reactance [list [dict get $device ropt] [dict get $device xopt]] $lc $omega]
        set zn [dict get $node zin]
        say [format "  L_c %s (%s, Q %.1f), %s with its lead and ground route:" [si [dict get $coil inductance] H] [dict get $coil geometry] [dict get $coil q] [si $lc H]]
        say [format "    X_eqv %.2f ohm (equation 3.31 with an ideal L_c), X_OPT %.2f ohm (the same with Z_OPT); simulated node Z %.2f %+.2fj ohm, Z_OPT %.2f %+.2fj ohm, Fmin %.4f dB" \
            $xeqv $xopt_ideal {*}$zn [dict get $node ropt] [dict get $node xopt] [dict get $node nfmin]]
        if {[catch {rf::l_section $zn 50.0 $omega} section]} {
            say "    no L section: $section"
            continue
        }
        say [format "    Q_R = R_p / X_p = %.2f / %.2f = %.3f, R_h = R_p / (Q_R^2 + 1) = %.2f ohm, X_Cm2 = Q_R R_h = %.2f ohm (equations 3.32 to 3.34)" \
            [dict get $section rp] [dict get $section xp] [dict get $section qr] [dict get $section rh] [dict get $section xcm2]]
        say [format "    Q_L = %.3f, X_Cm1 = %.2f ohm, X_Lm = %.2f ohm, C_m = %s, L_m = %s (equations 3.35 to 3.39)" \
            [dict get $section ql] [dict get $section xcm1] [dict get $section xlm] [si [dict get $section cm] F] [si [dict get $section lm] H]]
        if {[catch {
            set lm [circuit::spiral_for [dict get $section lm]]
            set trial [dict merge $design [dict create lc [dict get $coil geometry] lm [dict get $lm geometry] \
                cm [circuit::cmim_side [dict get $section cm]]]]
            set trial [refine_input $trial]
        } message]} {
            say "    skipped: $message"
            continue
        }
        set lm_model [circuit::spiral [dict get $trial lm]]
        say [format "    with spirals, refined on S11 at 5.0 GHz and tt: L_m %s (%s, Q %.1f), C_m %s" [si [dict get $lm_model inductance] H] \
            [dict get $trial lm] [models::spiral::quality $lm_model] [si [circuit::cmim_capacitance [dict get $trial cm]] F]]

        # L_m is also tried off the 5.0 GHz value, since one L_m serves all four bands
        foreach scale $lm_scales {
            if {[catch {
                set variant [dict merge $trial [dict create lm [circuit::spiral_near [dict get $trial lm] \
                    [expr {[dict get $lm_model inductance] * $scale}]]]]
                set windows [band_windows $variant]
            } message]} {
                say [format "    L_m x %.2f skipped: %s" $scale $message]
                continue
            }
            set variant [dict merge $variant [dict create cm [dict get $windows [circuit::key $circuit::frequency] side]]]
            set model [circuit::spiral [dict get $variant lm]]
            set noise [input_noise $variant]
            set worst [tcl::mathfunc::max {*}[lmap row [dict values $windows] {dict get $row worst}]]
            set narrowest [tcl::mathfunc::min {*}[lmap row [dict values $windows] {window_width [dict get $row window10]}]]
            say [format "    L_m %s (%s, Q %.1f): worst band %.2f dB, narrowest -10 dB window %.1f %%; NF at 5.0 GHz tt %.3f dB (NFmin %.3f), slow_hot %.3f dB" \
                [si [dict get $model inductance] H] [dict get $variant lm] [models::spiral::quality $model] $worst [expr {100 * $narrowest}] \
                [dict get $noise nf_tt] [dict get $noise nfmin_tt] [dict get $noise nf_slow_hot]]
            say_windows $windows
            lappend candidates [dict create design $variant figures [dict merge $noise [dict create windows $windows]] section $section]
        }
    }
    lassign [pick_input $candidates] chosen worst
    say [format "  chosen: the L_c and L_m whose narrowest band, each with one C_m over the three corners at or under -10 dB, is widest: %.1f %% of C_m" [expr {100 * $worst}]]
    say "  C_m is the 5.0 GHz band's, [si [circuit::cmim_capacitance [dict get $chosen design cm]] F]; the other bands' values are the bank's starting point"
    return [dict merge [dict get $chosen design] [dict create input [dict get $chosen figures] section [dict get $chosen section]]]
}

# every band's C_m held over the three corners: the side whose worst corner S11 is least, and the
# range of sides whose worst corner stays at or under -10 dB and -12 dB
proc procedure::band_windows {design} {
    variable folder
    variable bands
    variable scan_scales
    set cm [circuit::cmim_capacitance [dict get $design cm]]
    set sides [lsort -real -unique [lmap scale $scan_scales {circuit::cmim_side [expr {$cm * $scale}]}]]
    set corners {tt slow_hot fast_cold}
    set jobs [lmap corner $corners {circuit::scan_job [file join $folder scan_$corner] $design $corner $sides $bands}]
    set runs [spice::run_all $jobs 3]
    set result {}
    set point 0
    foreach band $bands {
        set values [lmap run $runs {
            set row {}
            for {set index 0} {$index < [llength $sides]} {incr index} {
                lappend row [dict get $run s11_${index}_$point]
            }
            set row
        }]
        if {[catch {hold_over_corners $values} held]} {
            error "[expr {$band / 1e9}] GHz: $held"
        }
        set best [dict get $held index]
        set windows [lmap range [dict get $held windows] {
            expr {[llength $range] ? [lmap index $range {circuit::cmim_capacitance [lindex $sides $index]}] : {}}
        }]
        set side [lindex $sides $best]
        dict set result [circuit::key $band] [dict create worst [dict get $held worst] side $side \
            cm [circuit::cmim_capacitance $side] corners [lmap row $values {lindex $row $best}] \
            window10 [lindex $windows 0] window12 [lindex $windows 1]]
        incr point
    }
    return $result
}

# one scan per corner, S11 (dB) at each step of C_m: the step whose worst corner is least, and the
# first and last steps whose worst corner is at or under -10 dB and -12 dB
proc procedure::hold_over_corners {values} {
    set count [llength [lindex $values 0]]
    foreach row $values {
        if {[llength $row] != $count || $count < 3} {
            error "the corners' scans have [lmap row $values {llength $row}] steps"
        }
    }
    set worst {}
    for {set index 0} {$index < $count} {incr index} {
        lappend worst [tcl::mathfunc::max {*}[lmap row $values {lindex $row $index}]]
    }
    set best [rf::least $worst]
    if {$best == 0 || $best == $count - 1} {
        error "the least worst corner is at the end of the scan"
    }
    set windows {}
    foreach limit {-10 -12} {
        set inside {}
        set index 0
        foreach value $worst {
            if {$value <= $limit} {
                lappend inside $index
            }
            incr index
        }
        lappend windows [expr {[llength $inside] ? [list [lindex $inside 0] [lindex $inside end]] : {}}]
    }
    return [dict create index $best worst [lindex $worst $best] windows $windows]
}

proc procedure::say_windows {windows} {
    dict for {band row} $windows {
        set text [format "    %.1f GHz: C_m %s held over the corners, S11 tt / slow_hot / fast_cold %s dB, worst %.2f dB" \
            [expr {$band / 1e9}] [si [dict get $row cm] F] [join [lmap v [dict get $row corners] {format %.2f $v}] { / }] \
            [dict get $row worst]]
        foreach key {window10 window12} limit {-10 -12} {
            if {[llength [dict get $row $key]]} {
                append text [format ", %d dB from %s to %s" $limit {*}[lmap c [dict get $row $key] {si $c F}]]
            } else {
                append text ", no side at $limit dB"
            }
        }
        say $text
    }
}

# relative width of a band's C_m window, 0 where none holds the limit
proc procedure::window_width {window} {
    if {[llength $window] == 0} {
        return 0.0
    }
    lassign $window low high
    return [expr {2.0 * ($high - $low) / ($high + $low)}]
}

# the input candidate whose narrowest band, each with one C_m over the three corners at or under
# -10 dB, is widest: a code must hold its band through the cap_cmim and device spread
proc procedure::pick_input {candidates} {
    set narrowest [lmap candidate $candidates {
        tcl::mathfunc::min {*}[lmap row [dict values [dict get $candidate figures windows]] {window_width [dict get $row window10]}]
    }]
    set best [rf::least [lmap value $narrowest {expr {-$value}}]]
    return [list [lindex $candidates $best] [lindex $narrowest $best]]
}

# the output candidate of least worst-band S22 among those with S21 at 5.0 GHz at the floor or over it
proc procedure::pick_output {candidates floor} {
    set eligible {}
    foreach candidate $candidates {
        if {[dict get $candidate s21] >= $floor} {
            lappend eligible $candidate
        }
    }
    if {[llength $eligible] == 0} {
        error "no output match keeps S21 at [format %.1f $floor] dB"
    }
    return [lindex $eligible [rf::least [lmap candidate $eligible {dict get $candidate s22}]]]
}

# step 5: the high-pass L output match from Q2's collector, L_load shunt to VCC, C_mo series, L_mo shunt at RFOUT
proc procedure::step5 {design} {
    variable load_targets
    variable damping_targets
    variable bands
    set omega [rf::omega $circuit::frequency]
    set frequency $circuit::frequency
    say "step 5: output match, L_load from the collector to VCC, then C_mo in series and L_mo from RFOUT to GND"
    set candidates {}
    foreach target $load_targets {
        set coil [circuit::spiral_for $target]
        foreach damping $damping_targets {
            set trial [dict merge $design [dict create lload [dict get $coil geometry]]]
            set label "none"
            if {$damping ne ""} {
                dict set trial damping [circuit::rppd_size $damping]
                set label [format "%.1f ohm" [circuit::rppd_resistance [dict get $trial damping]]]
            }
            lassign [sp_points [list $trial] tt [list $frequency]] point
            set s22 [dict get $point [circuit::key $frequency] s22]
            set port [rf::div [rf::mul {50 0} [rf::add {1 0} $s22]] [rf::sub {1 0} $s22]]
            set node [rf::add $port [list 0 [expr {1 / ($omega * 100e-12)}]]]
            if {[catch {rf::l_section $node 50.0 $omega} section]} {
                say [format "  L_load %s (%s), damping %s: collector node %.2f %+.2fj ohm, no L section: %s" \
                    [si [dict get $coil inductance] H] [dict get $coil geometry] $label {*}$node $section]
                continue
            }
            if {[catch {
                set lmo [circuit::spiral_for [dict get $section lm]]
                set trial [dict merge $trial [dict create cmo [circuit::cmim_side [dict get $section cm]] lmo [dict get $lmo geometry]]]
                set trial [refine_output $trial]
            } message]} {
                say [format "  L_load %s (%s), damping %s: %s" [si [dict get $coil inductance] H] [dict get $coil geometry] $label $message]
                continue
            }
            set point [lindex [sp_points [list $trial] tt $bands] 0]
            set lmo_model [circuit::spiral [dict get $trial lmo]]
            say [format "  L_load %s (%s, Q %.1f), damping %s: collector node %.2f %+.2fj ohm, R_h %.2f ohm, C_mo %s, L_mo %s (equations 3.32 to 3.39)" \
                [si [dict get $coil inductance] H] [dict get $coil geometry] [dict get $coil q] $label {*}$node [dict get $section rh] \
                [si [dict get $section cm] F] [si [dict get $section lm] H]]
            set s21 [lmap band $bands {rf::db20 [dict get $point [circuit::key $band] s21]}]
            set s22 [lmap band $bands {rf::db20 [dict get $point [circuit::key $band] s22]}]
            lassign [sp_points [list $trial] slow_hot [list $frequency]] hot
            set s21_hot [rf::db20 [dict get $hot [circuit::key $frequency] s21]]
            say [format "    refined on S22: C_mo %s, L_mo %s (%s, Q %.1f); S21 %s dB and S22 %s dB at 4.5/5.0/5.5/6.0 GHz; S21 at 5.0 GHz at slow_hot %.2f dB" \
                [si [circuit::cmim_capacitance [dict get $trial cmo]] F] [si [dict get $lmo_model inductance] H] [dict get $trial lmo] \
                [models::spiral::quality $lmo_model] [join [lmap v $s21 {format %.2f $v}] /] [join [lmap v $s22 {format %.2f $v}] /] $s21_hot]
            lappend candidates [dict create design $trial s21 $s21_hot s22 [tcl::mathfunc::max {*}$s22]]
        }
    }
    variable gain_floor
    set chosen [pick_output $candidates $gain_floor]
    say [format "  chosen: the least worst-band S22 (%.2f dB) among the matches with S21 at 5.0 GHz at slow_hot of at least %.1f dB (%.2f dB)" \
        [dict get $chosen s22] $gain_floor [dict get $chosen s21]]
    return [dict get $chosen design]
}

# step 6: NF with the source at the derived Z_OPT against the derived Fmin, for Q1 with L_e and
# Cex and for the whole amplifier at RFIN
proc procedure::zopt_check {fmin nf} {
    variable zopt_tolerance
    set gap [expr {$nf - $fmin}]
    if {abs($gap) > $zopt_tolerance} {
        error [format "NF at Z_OPT %.4f dB against Fmin %.4f dB: %+.4f dB, outside %.2f dB" $nf $fmin $gap $zopt_tolerance]
    }
    return $gap
}

proc procedure::step6 {design} {
    variable folder
    say "step 6: NF with the source at the derived Z_OPT against the derived Fmin (within [format %.1f $procedure::zopt_tolerance] dB)"
    set device [core_point $design device [dict get $design le] [dict get $design cex]]
    set zsopt [dict get $device zsopt]
    lassign [core_job $design zopt [dict get $design le] [dict get $design cex] {} [list $zsopt]] job
    set figures [spice::run {*}$job]
    set nf [rf::db10 [rf::noise_factor_from_density [dict get $figures noise_1] [lindex $zsopt 0]]]
    set gap [zopt_check [dict get $device nfmin] $nf]
    say [format "  Q1 with L_e and Cex: Zsopt %.2f %+.2fj ohm, NF there %.4f dB, Fmin %.4f dB (%+.4f dB)" {*}$zsopt $nf [dict get $device nfmin] $gap]

    lassign [noise_points [list $design] tt] whole
    set zsopt [dict get $whole zsopt]
    lassign [circuit::noise_job [file join $folder zopt_amplifier] $design tt [list $zsopt]] job impedances
    set figures [spice::run {*}$job]
    set nf [rf::db10 [rf::noise_factor_from_density [dict get $figures noise_1] [lindex $zsopt 0]]]
    set gap [zopt_check [dict get $whole nfmin] $nf]
    say [format "  amplifier at RFIN: Zsopt %.2f %+.2fj ohm, NF there %.4f dB, Fmin %.4f dB (%+.4f dB); NF at 50 ohm %.4f dB" \
        {*}$zsopt $nf [dict get $whole nfmin] $gap [dict get $whole nf]]
    return [dict merge $design [dict create amplifier_noise $whole]]
}

# step 7: the two independent checks at 5.0 GHz
proc procedure::s_check {sp ports} {
    variable s_tolerance
    lassign [rf::s_distance $sp $ports] worst entries
    if {$worst > $s_tolerance} {
        error [format "S-parameters from .sp and from port voltages and currents differ by %.3g, over %.3g (%s)" \
            $worst $s_tolerance $entries]
    }
    return $worst
}

proc procedure::nf_check {noise fitted} {
    variable nf_tolerance
    set gap [expr {$noise - $fitted}]
    if {abs($gap) > $nf_tolerance} {
        error [format "NF from .noise at 50 ohm %.4f dB against %.4f dB from C_A: %+.4f dB, outside %.3f dB" \
            $noise $fitted $gap $nf_tolerance]
    }
    return $gap
}

proc procedure::step7 {design} {
    variable folder
    set frequency $circuit::frequency
    say "step 7: independent checks at 5.0 GHz"
    lassign [sp_points [list $design] tt [list $frequency]] sp
    set sp [dict get $sp [circuit::key $frequency]]
    set ports [circuit::ports_result [spice::run {*}[circuit::ports_job [file join $folder ports] $design tt]]]
    set worst [s_check $sp $ports]
    foreach key {s11 s21 s12 s22} {
        say [format "  %s: .sp %.5f %+.5fj, port voltages and currents %.5f %+.5fj (%.2f dB)" $key \
            {*}[dict get $sp $key] {*}[dict get $ports $key] [rf::db20 [dict get $sp $key]]]
    }
    say [format "  worst distance %.2e, within %.0e" $worst $procedure::s_tolerance]

    set whole [dict get $design amplifier_noise]
    set fitted [rf::db10 [rf::noise_factor [dict get $whole correlation] {50 0}]]
    set gap [nf_check [dict get $whole nf] $fitted]
    say [format "  NF at 50 ohm: .noise %.4f dB, from C_A fitted at four other impedances %.4f dB (%+.4f dB, within %.2f dB)" \
        [dict get $whole nf] $fitted $gap $procedure::nf_tolerance]

    # 50 ohm cannot see the sign of Im(C_A12), so a fifth source with a reactance is held out too
    set complex [dict get $whole complex_impedance]
    set fitted [rf::db10 [rf::noise_factor [dict get $whole correlation] $complex]]
    set gap [nf_check [dict get $whole nf_complex] $fitted]
    say [format "  NF at %.0f %+.0fj ohm: .noise %.4f dB, from the same C_A %.4f dB (%+.4f dB)" {*}$complex \
        [dict get $whole nf_complex] $fitted $gap]
    set temperature [expr {[dict get $spice::corners tt temperature] + 273.15}]
    set referred [rf::db10 [rf::refer_noise_factor [expr {pow(10, [dict get $sp sp_nf] / 10)}] $temperature]]
    set gap [nf_check [dict get $whole nf] $referred]
    say [format "  NF at 50 ohm from ngspice's .sp noise analysis %.4f dB, whose source is at the circuit's %.2f K; referred to 290 K %.4f dB (%+.4f dB against .noise)" \
        [dict get $sp sp_nf] $temperature $referred $gap]
    return $design
}

# step 8: the NF budget at 5.0 GHz, each part's share of the noise factor
proc procedure::step8 {design} {
    variable folder
    variable budget_groups
    say "step 8: NF budget at 5.0 GHz, tt, 50 ohm source at 290 K"
    set job [circuit::budget_job [file join $folder budget] $design tt]
    set figures [spice::run {*}$job]
    set channel [open [file join [lindex $job 0] budget.log]]
    set text [read $channel]
    close $channel
    set shares [circuit::budget_groups $text $budget_groups]
    set total [dict get $figures onoise_spectrum]
    set sum [tcl::mathop::+ {*}[dict values $shares]]
    if {abs($sum / $total - 1) > 1e-3} {
        error "the parts' shares add up to [format %.6g $sum], not the output noise [format %.6g $total]"
    }
    set excess [expr {[rf::noise_factor_from_density [dict get $figures inoise_spectrum] 50] - 1}]
    say [format "  NF %.3f dB (F - 1 = %.4f)" [rf::db10 [expr {1 + $excess}]] $excess]
    set budget {}
    foreach label [dict keys $shares] {
        set part [expr {$excess * [dict get $shares $label] / $total}]
        dict set budget $label $part
        say [format "  %-12s F share %.4f (%4.1f %%), NF without it %.3f dB" $label $part [expr {100 * $part / $excess}] \
            [rf::db10 [expr {1 + $excess - $part}]]]
    }

    # second simulation of one share: the switch term made noiseless in the procedure's own circuit
    set quiet [dict merge [dict remove $design netlist] [dict create quiet_switch 1]]
    lassign [noise_points [list $quiet] tt] noise
    set without [rf::db10 [expr {1 + $excess - [dict get $budget "bank switch"]}]]
    set gap [nf_check [dict get $noise nf] $without]
    say [format "  check: NF with the switch term noiseless %.4f dB against %.4f dB from its share (%+.4f dB)" \
        [dict get $noise nf] $without $gap]
    return [dict merge $design [dict create budget $budget]]
}

# the sized amplifier at the three corners, every band's C_m free at tt
proc procedure::summary {design} {
    variable bands
    set frequency $circuit::frequency
    say "summary at 5.0 GHz (schematic level, NB biased for the design current by a source behind the feed resistor, the switch term as 0.5 ohm)"
    foreach corner {tt slow_hot fast_cold} {
        lassign [sp_points [list $design] $corner [list $frequency]] sp
        set sp [dict get $sp [circuit::key $frequency]]
        lassign [noise_points [list $design] $corner] noise
        set row [dict create nf [dict get $noise nf] nfmin [dict get $noise nfmin] s21 [rf::db20 [dict get $sp s21]] \
            s11 [rf::db20 [dict get $sp s11]] s22 [rf::db20 [dict get $sp s22]]]
        dict set design figures $corner $row
        say [format "  %-9s NF %.3f dB (NFmin %.3f), S21 %.2f dB, S11 %.2f dB, S22 %.2f dB" $corner {*}[dict values $row]]
    }
    variable stability_frequencies
    foreach corner {tt slow_hot fast_cold} {
        lassign [sp_points [list $design] $corner $stability_frequencies] sweep
        set factors [lmap frequency $stability_frequencies {rf::stability [dict get $sweep [circuit::key $frequency]]}]
        set k [tcl::mathfunc::min {*}[lmap f $factors {dict get $f k}]]
        set mu [tcl::mathfunc::min {*}[lmap f $factors {dict get $f mu}]]
        set delta [tcl::mathfunc::max {*}[lmap f $factors {dict get $f delta}]]
        dict set design stability $corner [dict create k $k mu $mu delta $delta]
        say [format "  %-9s stability from 1 to 100 GHz: least K %.2f, least mu %.3f, greatest |delta| %.3f%s" $corner $k $mu $delta \
            [expr {$k > 1 && $delta < 1 ? ", unconditionally stable" : ", NOT unconditionally stable"}]]
    }

    if {![dict exists $design netlist]} {
        say "  routes of the floorplan at the chosen sizes (route model):"
        say_routes $design {lead_lm ground_lm bank_base strap_b strap_e lead_lc ground_nb lead_le ground_le lead_lload lead_lmo}
        set least [floorplan::check $design [circuit::stack]]
        say [format "  floorplan: every spiral's marker clear of the core and of the others, every lead and ground route clear of the other spirals' markers, leads and ground routes; the least gap over its limit %.2f um (%s to %s)" \
            [lindex $least 2] [lindex $least 0] [lindex $least 1]]
    }

    # a netlist holds its C_m, so the band table is the procedure's alone
    if {[dict exists $design netlist]} {
        return $design
    }
    say "  each band with one C_m over the three corners:"
    set windows [band_windows $design]
    dict set design windows $windows
    say_windows $windows
    return $design
}

# the sizing that the schematics are written from
proc procedure::write_sizing {design file} {
    set sizing {}
    foreach key {q2 switch_resistance routes density units current le cex lc lm cm lload damping cmo lmo figures} {
        dict set sizing $key [dict get $design $key]
    }
    set lines [list "# generated by design/procedure.tcl (make procedure), read by xschem/lna_schematic.tcl"]
    dict for {key value} $sizing {
        lappend lines [list $key $value]
    }
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

proc procedure::save {design step} {
    variable folder
    file mkdir $folder
    set channel [open [file join $folder step$step.dict] w]
    puts $channel $design
    close $channel
    return $design
}

proc procedure::restore {step} {
    variable folder
    set channel [open [file join $folder step$step.dict]]
    set design [read $channel]
    close $channel
    return $design
}

# every step in order, or from a step on with the design that an earlier run saved
proc procedure::main {arguments} {
    set first 1
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--from"} {
        set first [lindex $arguments 1]
    } elseif {[llength $arguments] != 0} {
        error "usage: tclsh design/procedure.tcl ?--from STEP?"
    }
    set steps {1 step1 2 step2 3 step3 4 step3_refine 5 step4 6 step5 7 step6 8 step7 9 step8 10 summary}
    set design [expr {$first > 1 ? [restore [expr {$first - 1}]] : {}}]
    foreach {number step} $steps {
        if {$number < $first} {
            continue
        }
        set design [save [expr {$number == 1 ? [step1] : [$step $design]}] $number]
    }
    write_sizing $design [file join $::here sizing.tcl]
    return $design
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    procedure::main $argv
}
