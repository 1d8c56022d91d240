namespace eval rf {
    variable boltzmann 1.380649e-23
    # noise figure is defined for a source at 290 K, whatever the circuit temperature
    variable reference_temperature 290.0
    variable z0 50.0
}

# complex numbers as {re im}

proc rf::complex {value} {
    if {[llength $value] == 1} {
        lappend value 0.0
    }
    if {[llength $value] != 2} {
        error "'$value' is not a complex number"
    }
    foreach part $value {
        if {![string is double -strict $part] || $part != $part || abs($part) > 1e300} {
            error "'$value' is not a finite complex number"
        }
    }
    return [lmap part $value {expr {double($part)}}]
}

proc rf::add {a b} {
    lassign [complex $a] ar ai
    lassign [complex $b] br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc rf::sub {a b} {
    lassign [complex $a] ar ai
    lassign [complex $b] br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc rf::mul {a b} {
    lassign [complex $a] ar ai
    lassign [complex $b] br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc rf::div {a b} {
    lassign [complex $a] ar ai
    lassign [complex $b] br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division of $a by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc rf::magnitude {a} {
    lassign [complex $a] ar ai
    return [expr {hypot($ar, $ai)}]
}

proc rf::conj {a} {
    lassign [complex $a] ar ai
    return [list $ar [expr {-$ai}]]
}

proc rf::db10 {x} {
    if {![string is double -strict $x] || $x <= 0} {
        error "no decibels of '$x'"
    }
    return [expr {10 * log10($x)}]
}

proc rf::db20 {a} {
    return [expr {20 * log10([magnitude $a])}]
}

proc rf::omega {frequency} {
    return [expr {2 * acos(-1) * $frequency}]
}

proc rf::solve {matrix vector} {
    set size [llength $vector]
    if {[llength $matrix] != $size} {
        error "a $size-element vector against [llength $matrix] rows"
    }
    set rows {}
    set scale 0.0
    foreach row $matrix value $vector {
        if {[llength $row] != $size} {
            error "row '$row' does not have $size elements"
        }
        foreach element [concat $row [list $value]] {
            if {![string is double -strict $element] || $element != $element} {
                error "row '$row' holds '$element', which is not a number"
            }
        }
        foreach element $row {
            set scale [expr {max($scale, abs($element))}]
        }
        lappend rows [lmap element [concat $row [list $value]] {expr {double($element)}}]
    }
    if {[catch {tiles::network::eliminate $rows [expr {1e-12 * $scale}]} result]} {
        error "the system is singular"
    }
    return $result
}

# noise factor at a source impedance from the equivalent input noise (V^2/Hz, referred to
# the source's open-circuit voltage, the source itself noiseless)
proc rf::noise_factor_from_density {density resistance} {
    variable boltzmann
    variable reference_temperature
    foreach value [list $density $resistance] {
        if {![string is double -strict $value] || $value != $value} {
            error "noise density '$density' at '$resistance' ohm is not a number"
        }
    }
    if {$density < 0 || $resistance <= 0} {
        error "noise density $density at $resistance ohm is not a physical noise"
    }
    return [expr {1 + $density / (4 * $boltzmann * $reference_temperature * $resistance)}]
}

# a noise factor whose source was taken at another temperature, referred to 290 K
proc rf::refer_noise_factor {factor temperature} {
    variable reference_temperature
    foreach value [list $factor $temperature] {
        if {![string is double -strict $value] || $value != $value} {
            error "'$value' is not a number"
        }
    }
    if {$factor < 1 || $temperature <= 0} {
        error "noise factor $factor at $temperature K is not physical"
    }
    return [expr {1 + ($factor - 1) * $temperature / $reference_temperature}]
}

# chain correlation matrix C_A, normalised by 4 k T0: each sample is {R X F}, and
# (F - 1) R = C11 + |Zs|^2 C22 + 2 R Re(C12) + 2 X Im(C12)
proc rf::correlation_fit {samples} {
    if {[llength $samples] != 4} {
        error "the correlation matrix needs exactly four source impedances, got [llength $samples]"
    }
    set matrix {}
    set vector {}
    foreach sample $samples {
        if {[llength $sample] != 3} {
            error "sample '$sample' is not {R X F}"
        }
        lassign $sample r x f
        foreach value $sample {
            if {![string is double -strict $value] || $value != $value} {
                error "sample '$sample' holds a value that is not a number"
            }
        }
        if {$r <= 0 || $f < 1} {
            error "sample '$sample' is not a passive source with a physical noise factor"
        }
        lappend matrix [list 1.0 [expr {$r * $r + $x * $x}] [expr {2 * $r}] [expr {2 * $x}]]
        lappend vector [expr {($f - 1) * $r}]
    }
    lassign [solve $matrix $vector] c11 c22 c12r c12i
    if {$c11 <= 0 || $c22 <= 0 || $c11 * $c22 < $c12i * $c12i} {
        error "the four samples give no physical correlation matrix (C11 $c11, C22 $c22, Im C12 $c12i)"
    }
    return [dict create c11 $c11 c22 $c22 c12 [list $c12r $c12i]]
}

proc rf::noise_factor {correlation impedance} {
    lassign [complex $impedance] r x
    if {$r <= 0} {
        error "source impedance $impedance has no resistance"
    }
    lassign [dict get $correlation c12] c12r c12i
    set c11 [dict get $correlation c11]
    set c22 [dict get $correlation c22]
    return [expr {1 + ($c11 + ($r * $r + $x * $x) * $c22 + 2 * $r * $c12r + 2 * $x * $c12i) / $r}]
}

# Fmin, Rn and the optimum source impedance (the reference thesis, section 2.4, equations 2.22 to 2.26)
proc rf::noise_parameters {correlation} {
    set c11 [dict get $correlation c11]
    set c22 [dict get $correlation c22]
    lassign [dict get $correlation c12] c12r c12i
    set gopt [expr {sqrt($c22 / $c11 - pow($c12i / $c11, 2))}]
    set bopt [expr {$c12i / $c11}]
    set source [div {1 0} [list $gopt $bopt]]
    set fmin [expr {1 + 2 * ($c12r + $c11 * $gopt)}]
    return [dict create fmin $fmin nfmin [db10 $fmin] rn $c11 yopt [list $gopt $bopt] zsopt $source \
        ropt [lindex $source 0] xopt [expr {-[lindex $source 1]}]]
}

# equations 3.14 to 3.16: the bare device, C_mu and L_e neglected
proc rf::correlation_approximation {gm rpi cpi cmu rb omega} {
    set c11 [expr {$rb + 1 / (2.0 * $gm)}]
    set c22 [expr {(pow(1.0 / $rpi, 2) + pow($omega * ($cpi + $cmu), 2)) / (2 * $gm)}]
    set c12i [expr {-$omega * ($cpi + $cmu) / (2 * $gm)}]
    return [dict create c11 $c11 c22 $c22 c12i $c12i]
}

# equation 3.20 and the crude L_e of equation 3.22
proc rf::input_resistance_approximation {gm le cpi} {
    return [expr {$gm * $le / $cpi}]
}

proc rf::emitter_inductance_approximation {gm rb omega} {
    return [expr {($rb + 1 / (2.0 * $gm)) / ($omega * sqrt($gm * $rb / 2))}]
}

# X_eqv of Z_in with a shunt L_c, the exact form of equation 3.31
proc rf::equivalent_reactance {impedance lc omega} {
    lassign [complex $impedance] r x
    set xc [expr {$omega * $lc}]
    return [expr {$omega * ($lc * $x * ($x + $xc) + $r * $r * $lc) / ($r * $r + pow($x + $xc, 2))}]
}

# high-pass L section from the source resistance to a node Z = R + jX (R under Rs, X inductive
# enough), equations 3.32 to 3.39 with the node in its parallel form R_p || jX_p
proc rf::l_section {node source omega} {
    lassign [complex $node] r x
    if {$r <= 0 || $r >= $source} {
        error "an L section from $source ohm needs a node resistance under it, got $r ohm"
    }
    set rp [expr {($r * $r + $x * $x) / $r}]
    if {$x <= 0} {
        error "node $node is capacitive, so a series capacitor cannot match it"
    }
    set xp [expr {($r * $r + $x * $x) / $x}]
    set qr [expr {$rp / $xp}]
    set rh [expr {$rp / ($qr * $qr + 1)}]
    set xcm2 [expr {$qr * $rh}]
    set ql [expr {sqrt($source / $rh - 1)}]
    set xcm1 [expr {$ql * $rh}]
    set xlm [expr {$source / $ql}]
    return [dict create rp $rp xp $xp qr $qr rh $rh xcm2 $xcm2 ql $ql xcm1 $xcm1 xlm $xlm \
        cm [expr {1 / ($omega * ($xcm1 + $xcm2))}] lm [expr {$xlm / $omega}]]
}

# travelling waves at a port from its voltage and the current into it
proc rf::waves {voltage current {reference ""}} {
    variable z0
    if {$reference eq ""} {
        set reference $z0
    }
    set root [expr {2 * sqrt($reference)}]
    set zi [mul [list $reference 0] $current]
    set a [div [add $voltage $zi] [list $root 0]]
    set b [div [sub $voltage $zi] [list $root 0]]
    return [list $a $b]
}

# S-parameters from the port voltages and currents of two .ac runs, port 1 driven and port 2
# driven, each with the other port terminated
proc rf::s_from_ports {drive1 drive2 {reference ""}} {
    set result {}
    foreach drive [list $drive1 $drive2] driven {1 2} {
        foreach key {v1 i1 v2 i2} {
            if {![dict exists $drive $key]} {
                error "port $driven drive has no $key"
            }
        }
        lassign [waves [dict get $drive v1] [dict get $drive i1] $reference] a1 b1
        lassign [waves [dict get $drive v2] [dict get $drive i2] $reference] a2 b2
        set incident [expr {$driven == 1 ? $a1 : $a2}]
        set other [expr {$driven == 1 ? $a2 : $a1}]
        if {[magnitude $incident] == 0 || [magnitude $other] > 1e-9 * [magnitude $incident]} {
            error "port $driven drive is not one incident wave into a terminated port"
        }
        dict set result s1$driven [div $b1 $incident]
        dict set result s2$driven [div $b2 $incident]
    }
    return $result
}

# the worst distance between two sets of S-parameters, and each entry's distance
proc rf::s_distance {first second} {
    set worst 0.0
    set entries {}
    foreach key {s11 s21 s12 s22} {
        foreach set [list $first $second] {
            if {![dict exists $set $key]} {
                error "no $key to compare"
            }
        }
        set distance [magnitude [sub [dict get $first $key] [dict get $second $key]]]
        dict set entries $key $distance
        set worst [expr {max($worst, $distance)}]
    }
    return [list $worst $entries]
}

# index of the least value, the first of equal ones
proc rf::least {values} {
    if {[llength $values] == 0} {
        error "no values to pick the least of"
    }
    set best 0
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "'$value' is not a number"
        }
        if {$value < [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

# abscissa where a sampled curve first crosses zero, by linear interpolation
proc rf::zero_crossing {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "a crossing needs two or more points with one value each"
    }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        foreach value [list $x0 $x1 $y0 $y1] {
            if {![string is double -strict $value] || $value != $value} {
                error "'$value' is not a number"
            }
        }
        if {$y0 == 0} {
            return $x0
        }
        if {($y0 < 0) != ($y1 < 0) || $y1 == 0} {
            return [expr {$x0 + ($x1 - $x0) * $y0 / ($y0 - $y1)}]
        }
    }
    return ""
}

# vertex of the parabola through three equally spaced samples, as an offset in steps from the
# middle one (within half a step either way)
proc rf::vertex {before middle after} {
    foreach value [list $before $middle $after] {
        if {![string is double -strict $value] || $value != $value} {
            error "'$value' is not a number"
        }
    }
    set curvature [expr {$before - 2.0 * $middle + $after}]
    if {$curvature <= 0} {
        error "samples $before, $middle, $after hold no minimum"
    }
    set offset [expr {($before - $after) / (2 * $curvature)}]
    if {abs($offset) > 0.5} {
        error "the middle of $before, $middle, $after is not the least"
    }
    return $offset
}

# Rollett's K, |delta| and Edwards and Sinsky's mu from a two-port's S-parameters
proc rf::stability {s} {
    foreach key {s11 s21 s12 s22} {
        if {![dict exists $s $key]} {
            error "no $key for the stability factors"
        }
        set $key [complex [dict get $s $key]]
    }
    set delta [sub [mul $s11 $s22] [mul $s12 $s21]]
    set loop [magnitude [mul $s12 $s21]]
    if {$loop == 0} {
        error "S12 S21 is zero, so K is unbounded"
    }
    set k [expr {(1 - pow([magnitude $s11], 2) - pow([magnitude $s22], 2) + pow([magnitude $delta], 2)) / (2 * $loop)}]
    set mu [expr {(1 - pow([magnitude $s11], 2)) / ([magnitude [sub $s22 [mul $delta [conj $s11]]]] + $loop)}]
    return [dict create k $k delta [magnitude $delta] mu $mu]
}
