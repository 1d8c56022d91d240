source [file join [file dirname [file normalize [info script]]] floorplan.tcl]

namespace eval circuit {
    variable frequency 5e9
    variable vcc 1.5
    # Q2's base sits this far under VCC (the plan's headroom budget)
    variable drop 0.10
    variable q1_nx 1
    # defaults of a new sizing; a sizing read back carries its own
    variable q2 {units 5 nx 10}
    # the bank is not drawn yet, so its on switches stand in as the plan's 0.5 ohm in series with Cm
    variable switch_resistance 0.5
    # the bias network's feed to NB and NB's bypass, which sits at L_c's return with a ground route
    # of its own; the benches stand in the rest of the bias network by an ideal source behind the feed
    variable nb_feed 2000.0
    variable nb_bypass {4 5e-12}
    variable spiral_space 2.1
    variable stack ""
    variable models {}
    variable route_cache {}
}

proc circuit::stack {} {
    variable stack
    if {$stack eq ""} {
        set stack [models::stack::load [models::stack::kit_path]]
    }
    return $stack
}

proc circuit::spiral {geometry} {
    variable models
    if {![dict exists $models $geometry]} {
        lassign $geometry kind w d
        variable spiral_space
        dict set models $geometry [models::spiral::model [stack] $kind $w $spiral_space $d]
    }
    return [dict get $models $geometry]
}

# a spiral's series branch and its shunt network, the centre tap left open
proc circuit::spiral_lines {name geometry la lb} {
    set model [spiral $geometry]
    set lines [list [models::spiral::instance $model $name $la $lb ${name}_tap 0]]
    lappend lines {*}[models::spiral::shunt_lines $model $name $la $lb 0]
    return $lines
}

# cap_cmim of one square unit: C = 1.5 fF/um2 w l + 40 aF/um 2 (w + l), side on the 5 nm grid
proc circuit::cmim_side {capacitance} {
    set area 1.5e-15
    set edge 40e-18
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        error "no cmim side for a capacitance of '$capacitance'"
    }
    set side [expr {(-4 * $edge + sqrt(16 * $edge * $edge + 4 * $area * $capacitance)) / (2 * $area)}]
    set side [tiles::on_grid $side]
    tiles::cmim::plan [list -rows 1 -columns 1 -w $side -l $side -spacing 3]
    return $side
}

# the area term follows the corner's cap library (cap_bcs 0.9, cap_wcs 1.1), the edge term does not
proc circuit::cmim_capacitance {side {corner tt}} {
    set factor [dict get {cap_typ 1.0 cap_bcs 0.9 cap_wcs 1.1} [dict get $spice::corners $corner cap]]
    return [expr {$factor * 1.5e-15 * $side * $side + 40e-18 * 4 * $side}]
}

proc circuit::cmim_lines {name side plus minus} {
    return [list [format "x%s %s %s cap_cmim w=%.3fu l=%.3fu" $name $plus $minus $side $side]]
}

# one rppd segment of width w for a resistance: 260 ohm/sq over the kit's effective width and
# 35 ohm um at each end, l on the 5 nm grid
proc circuit::rppd_size {resistance {w 2.0}} {
    set ends [expr {2 * 35.0 / $w}]
    if {![string is double -strict $resistance] || $resistance <= $ends} {
        error "no rppd segment of w $w um has '$resistance' ohm"
    }
    set l [tiles::on_grid [expr {($resistance - $ends) * ($w + 0.006) / 260.0}]]
    tiles::rppd::plan [list -segments 1 -w $w -l $l]
    return [list $w $l]
}

proc circuit::rppd_resistance {size} {
    lassign $size w l
    return [expr {260.0 * $l / ($w + 0.006) + 2 * 35.0 / $w}]
}

# Q1 as repeated Nx 1 units with collectors on c1, an ammeter into the cascode node, and Q2
proc circuit::transistors {design} {
    variable q1_nx
    set q2 [dict get $design q2]
    set lines {}
    for {set unit 0} {$unit < [dict get $design units]} {incr unit} {
        lappend lines "xq1_$unit c1 qb qe 0 npn13G2 Nx=$q1_nx"
    }
    lappend lines "vic c1 mid 0"
    for {set unit 0} {$unit < [dict get $q2 units]} {incr unit} {
        lappend lines "xq2_$unit c vb2 mid 0 npn13G2 Nx=[dict get $q2 nx]"
    }
    return $lines
}

# supplies of the bench: VCC, Q2's base, and Q1's base feed, found for the target current, through
# the bias network's feed resistor to NB, with NB's bypass to its own ground node nb_gnd. That node
# reaches the ground point through the ground route ground_nb where the design has L_c and its
# routes, and directly otherwise; a bench of the netlist finds the route inside the amplifier.
proc circuit::supplies {{design {}} {ground 1}} {
    variable vcc
    variable drop
    variable nb_feed
    variable nb_bypass
    set lines [list "vcc vcc 0 $vcc" [format "vb2 vb2 0 %.4f" [expr {$vcc - $drop}]] "vnb nbs 0 0.8" \
        [format "rfeed nbs nb %g" $nb_feed]]
    lassign $nb_bypass count capacitance
    set side [cmim_side $capacitance]
    for {set i 0} {$i < $count} {incr i} {
        lappend lines {*}[cmim_lines cnb$i $side nb nb_gnd]
    }
    if {$ground} {
        if {[dict exists $design lc]} {
            lappend lines {*}[route_lines $design ground_nb]
        } else {
            lappend lines "vroute_ground_nb nb_gnd 0 0"
        }
    }
    return $lines
}

# bias search: NB swept, then set where Q1's collector current meets the target. The sweep starts
# at 0.7 V, under every corner's bias (0.73 V at slow_hot), because at 0.6 V the operating point
# at slow_hot can fail every stepping method and ngspice then falls back to a transient that did
# not end, and at 1.0 V it can hit a singular matrix
proc circuit::bias_control {current {probe "-i(vic)"}} {
    return [list \
        "dc vnb 0.7 1.0 0.0005" \
        "let q1_current = $probe" \
        [format "meas dc vbias when q1_current=%.6e" $current] \
        "alter vnb dc = vbias" \
        "op" \
        "let ic_q1 = $probe" \
        "print ic_q1"]
}

proc circuit::bias {design} {
    if {[dict exists $design netlist]} {
        return [bias_control [dict get $design current] "[dict get $design units] * @q.xamp.x1.xq1_0.qnpn13g2\[ic\]"]
    }
    return [bias_control [dict get $design current]]
}

proc circuit::read_sizing {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set sizing {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "sizing line '$line' is not a key and a value"
        }
        dict set sizing {*}$line
    }
    foreach key {units current le cex lc lm cm lload damping cmo lmo q2 switch_resistance routes} {
        if {![dict exists $sizing $key]} {
            error "the sizing in $file has no $key"
        }
    }
    return $sizing
}

# operating point of one Q1 unit, for the approximations of the reference thesis
proc circuit::operating_point_control {} {
    set device "q.xq1_0.qnpn13g2"
    set model "xq1_0:npn13g2_nx_vbic"
    return [list \
        "let op_gm = @$device\[gm\]" \
        "let op_gpi = @$device\[gpi\]" \
        "let op_gx = @$device\[gx\]" \
        "let op_cbe = @$device\[cbe\] + @$device\[cbex\] + @$model\[cbeo\]" \
        "let op_cbc = @$device\[cbc\] + @$device\[cbcx\] + @$model\[cbco\]" \
        "let op_rbx = @$model\[rbx\]" \
        "let op_vce = v(c1) - v(qe)" \
        "print op_gm op_gpi op_gx op_cbe op_cbc op_rbx op_vce"]
}

proc circuit::operating_point_names {} {
    return {vbias ic_q1 op_gm op_gpi op_gx op_cbe op_cbc op_rbx op_vce}
}

# a noiseless source of impedance R + jX at 5 GHz into an input node, through an ammeter; the DC
# block is 10 pF and the inductor carries its reactance too, because a farad-sized capacitor
# puts an admittance of 3e10 S into the matrix and costs the noise analysis five digits
proc circuit::noise_source {node} {
    return [list "vs src 0 dc 0 ac 1" "rs src sn 50 noisy=0" "ls sn sx 1n" "cs sx sa 10p" "vam sa $node 0"]
}

proc circuit::source_alter {impedance} {
    variable frequency
    lassign $impedance r x
    set omega [rf::omega $frequency]
    set block [expr {1 / ($omega * 10e-12)}]
    set lines [list "alter rs = $r"]
    if {$x + $block > 0} {
        lappend lines [format "alter ls = %.12e" [expr {($x + $block) / $omega}]] "alter cs = 10e-12"
    } else {
        lappend lines "alter ls = 1e-12" [format "alter cs = %.12e" [expr {1 / ($omega * ($omega * 1e-12 - $x))}]]
    }
    return $lines
}

# the input-referred noise at each source impedance (V^2/Hz) and the input impedance at the node
proc circuit::noise_control {impedances output node} {
    variable frequency
    set lines [list "set sqrnoise" "set numdgt = 15"]
    set names {}
    set index 0
    foreach impedance $impedances {
        incr index
        lappend lines {*}[source_alter $impedance] \
            [format "noise v(%s) vs lin 1 %g %g" $output $frequency $frequency] \
            "let noise_$index = inoise_spectrum" "print noise_$index"
        lappend names noise_$index
    }
    lappend lines [format "ac lin 1 %g %g" $frequency $frequency] \
        "let zin_re = real(v($node) / i(vam))" "let zin_im = imag(v($node) / i(vam))" "print zin_re zin_im"
    lappend names zin_re zin_im
    return [list $lines $names]
}

# the four source impedances of a correlation fit, scaled to the device; the scale itself is left
# out, so that a noise figure at 50 ohm is a prediction of the fit and not one of its inputs
proc circuit::fit_impedances {scale} {
    set result {}
    foreach point {{2 0} {0.5 0} {1 1} {1 -1}} {
        lassign $point r x
        lappend result [list [expr {$r * $scale}] [expr {$x * $scale}]]
    }
    return $result
}

proc circuit::correlation {figures impedances} {
    set samples {}
    set index 0
    foreach impedance $impedances {
        incr index
        lassign $impedance r x
        lappend samples [list $r $x [rf::noise_factor_from_density [dict get $figures noise_$index] $r]]
    }
    return [rf::correlation_fit $samples]
}

# inner diameter on the PCell's 10 nm grid that gives a kind and width of spiral the target
# series inductance, or "" when the tile cannot draw it at that width
proc circuit::diameter_for {kind w inductance} {
    variable spiral_space
    set turns [dict get $models::spiral::kinds $kind]
    set low [expr {ceil([models::spiral::minimum_diameter $w $spiral_space $turns] * 100) / 100.0}]
    set high [expr {floor(($models::spiral::outline_limit - 60 - 2 * $turns * ($spiral_space + $w + 0.01) + 2 * $spiral_space) * 100) / 100.0}]
    if {$high <= $low || [catch {models::spiral::vias_across $w}]} {
        return ""
    }
    if {$inductance < [dict get [spiral [list $kind $w $low]] inductance] ||
        $inductance > [dict get [spiral [list $kind $w $high]] inductance]} {
        return ""
    }
    while {$high - $low > 0.015} {
        set middle [expr {round(($low + $high) * 50) / 100.0}]
        if {[dict get [spiral [list $kind $w $middle]] inductance] < $inductance} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set below [expr {abs([dict get [spiral [list $kind $w $low]] inductance] - $inductance)}]
    set above [expr {abs([dict get [spiral [list $kind $w $high]] inductance] - $inductance)}]
    return [expr {$below <= $above ? $low : $high}]
}

# the spiral of greatest Q at 5 GHz whose series inductance is the target, over both kinds and
# the widths the tile draws
proc circuit::spiral_for {inductance {kinds {inductor2 inductor3}}} {
    set best ""
    foreach kind $kinds {
        for {set w 4} {$w <= 20} {incr w} {
            set d [diameter_for $kind $w $inductance]
            if {$d eq ""} {
                continue
            }
            set model [spiral [list $kind $w $d]]
            set q [models::spiral::quality $model]
            if {$best eq "" || $q > [dict get $best q]} {
                set best [dict create geometry [list $kind $w $d] q $q inductance [dict get $model inductance]]
            }
        }
    }
    if {$best eq ""} {
        error "no spiral the tile draws has [format %.4g [expr {$inductance * 1e9}]] nH"
    }
    return $best
}

# a spiral near a target, keeping the kind and width of the one it replaces where it can
proc circuit::spiral_near {geometry inductance} {
    lassign $geometry kind w
    set d [diameter_for $kind $w $inductance]
    if {$d ne ""} {
        return [list $kind $w $d]
    }
    return [dict get [spiral_for $inductance] geometry]
}

# the floorplan's route descriptions for a design, kept by the parts that set them
proc circuit::routes {design} {
    variable route_cache
    set key {}
    foreach name {units le lc lm lload lmo} {
        lappend key [expr {[dict exists $design $name] ? [dict get $design $name] : ""}]
    }
    if {![dict exists $route_cache $key]} {
        dict set route_cache $key [floorplan::routes $design [stack]]
    }
    return [dict get $route_cache $key]
}

# the floorplan's descriptions of one route group (a lead of several parts is one group)
proc circuit::route_group {design group} {
    set result {}
    foreach entry [routes $design] {
        if {[regexp "^${group}(_\\d+)?\$" [dict get $entry name]]} {
            lappend result $entry
        }
    }
    if {![llength $result]} {
        error "the floorplan gives the design no route $group"
    }
    return $result
}

# the series L and R of a route group, or a short between its nodes where the design is sized
# without routes
proc circuit::route_lines {design group} {
    if {![dict exists $design routes]} {
        lassign [floorplan::nodes $group] from to
        return [list "vroute_$group $from $to 0"]
    }
    return [models::routes::elements [stack] [route_group $design $group]]
}

# a route group's series inductance at the frequency, 0 where the design is sized without routes
proc circuit::route_inductance {design group} {
    if {![dict exists $design routes]} {
        return 0.0
    }
    set total 0.0
    foreach entry [route_group $design $group] {
        set total [expr {$total + [dict get [models::routes::figures [stack] $entry] inductance]}]
    }
    return $total
}

# Q1's feed: the bank-to-base route from the pi network's middle node bj, the base strap to Q1's
# bases qb, and the emitter strap from Q1's emitters qe to the emitter feed ef
proc circuit::feed_lines {design} {
    return [concat [route_lines $design bank_base] [route_lines $design strap_b] [route_lines $design strap_e]]
}

# L_e with its lead from the emitter feed and its ground route from its return to the ground
# point, or the feed grounded
proc circuit::emitter_lines {design geometry} {
    if {$geometry eq ""} {
        return [list "ve ef 0 0"]
    }
    set design [dict merge $design [dict create le $geometry]]
    return [concat [route_lines $design lead_le] [spiral_lines le $geometry le_pin le_gnd] \
        [route_lines $design ground_le]]
}

# L_c with its lead from the middle node to NB
proc circuit::base_coil_lines {design geometry} {
    set design [dict merge $design [dict create lc $geometry]]
    return [concat [route_lines $design lead_lc] [spiral_lines lc $geometry lc_pin nb]]
}

# the amplifier: input match (Lm at RFIN, Cm with the switch term in series, Lc from the base to
# NB) or an ideal choke with the port at the base; output match (Lload, Cmo, Lmo), L_load with
# the port coupled at the collector, or an ideal choke in its place
proc circuit::amplifier {design} {
    set switch_resistance [dict get $design switch_resistance]
    if {[dict exists $design netlist]} {
        return [list ".include [dict get $design netlist]" "xamp rfin rfout vcc vb2 nb nb_gnd 0 lna_test" \
            ".save all @q.xamp.x1.xq1_0.qnpn13g2\[ic\]" {*}[supplies $design 0]]
    }
    set lines [transistors $design]
    lappend lines {*}[supplies $design]
    lappend lines {*}[feed_lines $design]
    lappend lines {*}[emitter_lines $design [dict get $design le]]
    lappend lines {*}[cmim_lines cex [dict get $design cex] qb qe]
    if {[dict exists $design lm]} {
        lappend lines {*}[route_lines $design lead_lm] {*}[spiral_lines lm [dict get $design lm] lm_pin lm_gnd] \
            {*}[route_lines $design ground_lm]
        lappend lines "rswitch rfin bank $switch_resistance[expr {[dict exists $design quiet_switch] ? { noisy=0} : {}}]"
        if {[dict exists $design cm_corner]} {
            # C_m as the kit's cap_cmim network written out, so that a scan can alter its capacitance
            lappend lines "rcm bank cm_plate 55m" [format "ccm cm_plate bj %.6e" \
                [cmim_capacitance [dict get $design cm] [dict get $design cm_corner]]]
        } else {
            lappend lines {*}[cmim_lines cm [dict get $design cm] bank bj]
        }
        lappend lines {*}[base_coil_lines $design [dict get $design lc]]
    } else {
        lappend lines "lbias nb bj 1" "cin rfin bj 100p"
    }
    if {[dict exists $design damping]} {
        lappend lines [format "xrdamp c vcc 0 rppd w=%.3fu l=%.3fu b=0 m=1" {*}[dict get $design damping]]
    }
    if {[dict exists $design lload]} {
        lappend lines {*}[route_lines $design lead_lload] {*}[spiral_lines lload [dict get $design lload] vcc lload_pin]
    } else {
        lappend lines "lchoke vcc c 1"
    }
    if {[dict exists $design lmo]} {
        lappend lines {*}[cmim_lines cmo [dict get $design cmo] c rfout]
        lappend lines {*}[route_lines $design lead_lmo] {*}[spiral_lines lmo [dict get $design lmo] lmo_pin 0]
    } else {
        lappend lines "cout c rfout 100p"
    }
    return $lines
}

# S-parameters at each frequency from .sp with 50 ohm ports
proc circuit::sp_job {folder design corner frequencies} {
    set lines [list "amplifier S-parameters" {*}[spice::header $corner] {*}[amplifier $design] \
        "v1 rfin 0 dc 0 ac 1 portnum 1 z0 50" "v2 rfout 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" "set numdgt = 15" {*}[bias $design]]
    set names {vbias ic_q1}
    set count [llength $frequencies]
    if {$count == 1} {
        lappend lines "sp lin 1 [lindex $frequencies 0] [lindex $frequencies 0] 1"
    } else {
        lappend lines "sp lin $count [lindex $frequencies 0] [lindex $frequencies end] 1"
    }
    for {set index 0} {$index < $count} {incr index} {
        set at [expr {$count == 1 ? "" : "\[$index\]"}]
        foreach entry {1_1 2_1 1_2 2_2} {
            set name s[string map {_ {}} $entry]_$index
            lappend lines "let ${name}_re = real(S_$entry$at)" "let ${name}_im = imag(S_$entry$at)" \
                "print ${name}_re ${name}_im"
            lappend names ${name}_re ${name}_im
        }
        lappend lines "let sp_nf_$index = real(NF$at)" "print sp_nf_$index"
        lappend names sp_nf_$index
    }
    lappend lines ".endc" ".end"
    return [list $folder sp $lines $names]
}

proc circuit::key {frequency} {
    return [format %.6g $frequency]
}

proc circuit::sp_result {figures frequencies} {
    set result {}
    set index 0
    foreach frequency $frequencies {
        set entries {}
        foreach name {s11 s21 s12 s22} {
            dict set entries $name [list [dict get $figures ${name}_${index}_re] [dict get $figures ${name}_${index}_im]]
        }
        dict set entries sp_nf [dict get $figures sp_nf_$index]
        dict set result [key $frequency] $entries
        incr index
    }
    return $result
}

# noise at RFIN from a noiseless source into a noiseless 50 ohm load: the four fit impedances and 50 ohm
proc circuit::noise_job {folder design corner {impedances {}}} {
    variable frequency
    if {$impedances eq ""} {
        set impedances [concat [fit_impedances 50] {{50 0} {75 25}}]
    }
    lassign [noise_control $impedances rfout rfin] control names
    set lines [list "amplifier noise" {*}[spice::header $corner] {*}[amplifier $design] \
        "rload rfout 0 50 noisy=0" {*}[noise_source rfin] \
        ".control" {*}[bias $design] {*}$control ".endc" ".end"]
    return [list [list $folder noise $lines [concat {vbias ic_q1} $names]] $impedances]
}

# .ac with explicit 50 ohm ports and ammeters, driven at port 1 and then at port 2
proc circuit::ports_job {folder design corner} {
    variable frequency
    set lines [list "amplifier port voltages and currents" {*}[spice::header $corner] {*}[amplifier $design] \
        "vp1 p1 0 dc 0 ac 1" "rp1 p1 a1 50" "vm1 a1 rfin 0" "vp2 p2 0 dc 0 ac 0" "rp2 p2 a2 50" "vm2 a2 rfout 0" \
        ".control" "set numdgt = 15" {*}[bias $design]]
    set names {vbias ic_q1}
    foreach drive {1 2} {
        if {$drive == 2} {
            lappend lines "alter @vp1\[acmag\] = 0" "alter @vp2\[acmag\] = 1"
        }
        lappend lines [format "ac lin 1 %g %g" $frequency $frequency]
        foreach {key expression} {v1 v(rfin) i1 i(vm1) v2 v(rfout) i2 i(vm2)} {
            set name d${drive}_$key
            lappend lines "let ${name}_re = real($expression)" "let ${name}_im = imag($expression)" "print ${name}_re ${name}_im"
            lappend names ${name}_re ${name}_im
        }
    }
    lappend lines ".endc" ".end"
    return [list $folder ports $lines $names]
}

proc circuit::ports_result {figures} {
    set drives {}
    foreach drive {1 2} {
        set entries {}
        foreach key {v1 i1 v2 i2} {
            dict set entries $key [list [dict get $figures d${drive}_${key}_re] [dict get $figures d${drive}_${key}_im]]
        }
        lappend drives $entries
    }
    return [rf::s_from_ports {*}$drives]
}

# the 50 ohm noise run with every device's share of the output noise (V^2/Hz)
proc circuit::budget_job {folder design corner} {
    variable frequency
    set lines [list "amplifier noise budget" {*}[spice::header $corner] {*}[amplifier $design] \
        "rload rfout 0 50 noisy=0" "vs src 0 dc 0 ac 1" "rs src sa 50 noisy=0" "vam sa rfin 0" \
        ".control" "set sqrnoise" "set numdgt = 15" {*}[bias $design] \
        [format "noise v(rfout) vs lin 1 %g %g 1" $frequency $frequency] "print all" ".endc" ".end"]
    return [list $folder budget $lines {vbias ic_q1 inoise_spectrum onoise_spectrum}]
}

# shares of the output noise by part, from the "onoise_DEVICE = value" lines of the run's log
proc circuit::budget_groups {text groups} {
    set shares {}
    foreach {label pattern} $groups {
        dict set shares $label 0.0
    }
    dict set shares rest 0.0
    set seen 0
    foreach line [split $text \n] {
        if {![regexp {^\s*onoise_(\S+)\s*=\s*(\S+)\s*$} $line -> device value]} {
            continue
        }
        if {$device eq "spectrum" || [regexp {_(1overf|thermal|ic|ib|ibep|iccp|rb|rbi|rbp|rc|rci|re|rs|1overfbe|1overfbep)$} $device]} {
            continue
        }
        set value [spice::value $value]
        incr seen
        set label rest
        foreach {name pattern} $groups {
            if {[regexp $pattern $device]} {
                set label $name
                break
            }
        }
        dict set shares $label [expr {[dict get $shares $label] + $value}]
    }
    if {$seen == 0} {
        error "the noise run printed no device's share"
    }
    return $shares
}

# S11 at each frequency for each C_m side, in one run at one corner
proc circuit::scan_job {folder design corner sides frequencies} {
    set design [dict merge $design [dict create cm [lindex $sides 0] cm_corner $corner]]
    set lines [list "amplifier C_m scan" {*}[spice::header $corner] {*}[amplifier $design] \
        "v1 rfin 0 dc 0 ac 1 portnum 1 z0 50" "v2 rfout 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" "set numdgt = 15" {*}[bias $design]]
    set names {vbias ic_q1}
    set count [llength $frequencies]
    set index 0
    foreach side $sides {
        lappend lines [format "alter ccm = %.6e" [cmim_capacitance $side $corner]] \
            "sp lin $count [lindex $frequencies 0] [lindex $frequencies end] 1"
        for {set point 0} {$point < $count} {incr point} {
            set name s11_${index}_$point
            lappend lines "let $name = db(S_1_1\[$point\])" "print $name"
            lappend names $name
        }
        incr index
    }
    lappend lines ".endc" ".end"
    return [list $folder scan $lines $names]
}
