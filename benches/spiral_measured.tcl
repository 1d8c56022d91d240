source [file join [file dirname [file normalize [info script]]] spiral_hand.tcl]

namespace eval spiral_measured {
    # what the spiral model is held to against the measured coil: L at 5 GHz within 5 %, Q at 2, 3
    # and 5 GHz within 10 %, the self-resonance within 15 %
    variable tolerance {l_5 0.05 q_2 0.10 q_3 0.10 q_5 0.10 srf 0.15}
    variable figures {l_2 r_2 q_2 l_3 r_3 q_3 l_5 r_5 q_5 l_6 r_6 q_6 srf}
    # the crowding tables reach 30 GHz
    variable search {5e9 30e9}
}

proc spiral_measured::positive {value} {
    expr {[mirror_hand::finite $value] && $value > 0}
}

# the coil's geometry and its measured and openEMS figures, keyed as in figures
proc spiral_measured::load {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create measured {} openems {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {$kind eq "coil" && [llength $words] == 13 \
                && [lmap {key value} [lrange $words 1 end] {set key}] eq {kind w s d lead pitch}} {
            set coil [dict create {*}[lrange $words 1 end]]
            foreach key {w s d lead pitch} {
                if {![positive [dict get $coil $key]]} {
                    error "$path line $number: coil $key '[dict get $coil $key]' is not a positive number"
                }
            }
            dict set result coil $coil
        } elseif {$kind in {measured openems} && [llength $words] == 3 && [lindex $words 1] eq "srf"} {
            if {![positive [lindex $words 2]]} {
                error "$path line $number: srf '[lindex $words 2]' is not a positive number"
            }
            dict set result $kind srf [lindex $words 2]
        } elseif {$kind in {measured openems} && [llength $words] % 2 == 0 && [llength $words] >= 4} {
            set point [lindex $words 1]
            foreach {key value} [lrange $words 2 end] {
                if {$key ni {l r q} || ![positive $value] || "${key}_$point" ni $spiral_measured::figures} {
                    error "$path line $number: '$key $value' at $point GHz is not a figure"
                }
                dict set result $kind ${key}_$point $value
            }
        } else {
            error "$path line $number: unparsed line '$line'"
        }
    }
    if {![dict exists $result coil]} {
        error "$path gives no coil"
    }
    foreach name [dict keys $spiral_measured::tolerance] {
        if {![dict exists $result measured $name]} {
            error "$path gives no measured $name"
        }
    }
    return $result
}

# one port across the two leads with the substrate's back floating, as measured and as in the EM
# model: the series branch, the turn capacitance, and the two ends' oxide and silicon in series
proc spiral_measured::port {model} {
    set omega [expr {2 * acos(-1) * [dict get $model frequency]}]
    set silicon [spiral_hand::inverse [list [expr {[dict get $model silicon_conductance] / 2}] \
        [expr {$omega * [dict get $model silicon_capacitance] / 2}]]]
    set end [spiral_hand::add [spiral_hand::inverse [list 0.0 [expr {$omega * [dict get $model oxide] / 2}]]] $silicon]
    set paths [list [list [dict get $model resistance] [expr {$omega * [dict get $model inductance]}]] \
        [spiral_hand::add $end $end]]
    if {[dict get $model series_capacitance] > 0} {
        lappend paths [spiral_hand::inverse [list 0.0 [expr {$omega * [dict get $model series_capacitance]}]]]
    }
    return [spiral_hand::parallel {*}$paths]
}

proc spiral_measured::model {stack coil frequency} {
    dict with coil {}
    return [models::spiral::model $stack $kind $w $s $d $frequency [list length $lead pitch $pitch]]
}

# L (nH), R and Q at the measured points, and the first resonance (GHz) by bisection
proc spiral_measured::predict {stack coil} {
    variable search
    set result [dict create]
    foreach point {2 3 5 6} {
        lassign [port [model $stack $coil [expr {$point * 1e9}]]] re im
        dict set result l_$point [expr {$im / (2 * acos(-1) * $point * 1e9) * 1e9}]
        dict set result r_$point $re
        dict set result q_$point [expr {$im / $re}]
    }
    lassign $search low high
    if {[lindex [port [model $stack $coil $low]] 1] <= 0 || [lindex [port [model $stack $coil $high]] 1] >= 0} {
        error "the model has no self-resonance between [expr {$low / 1e9}] and [expr {$high / 1e9}] GHz"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [port [model $stack $coil $middle]] 1] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    dict set result srf [expr {sqrt($low * $high) / 1e9}]
    return $result
}

# the figures outside their tolerance, model against measurement
proc spiral_measured::misses {model measured tolerance} {
    set result {}
    dict for {name limit} $tolerance {
        foreach {what figures} [list model $model measured $measured] {
            if {![dict exists $figures $name] || ![positive [dict get $figures $name]]} {
                error "$what $name is missing or not a positive number"
            }
        }
        if {abs([dict get $model $name] / [dict get $measured $name] - 1) > $limit} {
            lappend result $name
        }
    }
    return $result
}

proc spiral_measured::report {data model} {
    variable figures
    variable tolerance
    set wrong [misses $model [dict get $data measured] $tolerance]
    set coil [dict get $data coil]
    set lines [list "SG13_Octagon_L2n0 against the spiral model: [dict get $coil kind] w [dict get $coil w] s [dict get $coil s]\
 d [dict get $coil d], leads [dict get $coil lead] um at [dict get $coil pitch] um pitch" \
        [format "%-5s %9s %9s %9s %8s %6s" figure model measured openEMS error limit]]
    foreach name $figures {
        set measured [expr {[dict exists $data measured $name] ? [dict get $data measured $name] : ""}]
        set openems [expr {[dict exists $data openems $name] ? [dict get $data openems $name] : "-"}]
        set error [expr {$measured eq "" ? "-" : [format %+.1f%% [expr {100 * ([dict get $model $name] / $measured - 1)}]]}]
        set limit [expr {[dict exists $tolerance $name] ? [format %.0f%% [expr {100 * [dict get $tolerance $name]}]] : "-"}]
        set verdict [expr {$name in $wrong ? "  MISSES" : ""}]
        lappend lines [format "%-5s %9.3f %9s %9s %8s %6s%s" $name [dict get $model $name] \
            [expr {$measured eq "" ? "-" : $measured}] $openems $error $limit $verdict]
    }
    if {[llength $wrong]} {
        lappend lines "the spiral model misses the measured coil at [join $wrong {, }]"
    } else {
        lappend lines "the spiral model meets the measured coil within every tolerance"
    }
    return [list [join $lines \n] $wrong]
}

proc spiral_measured::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/spiral_measured.tcl FIGURES"
    }
    set data [load [lindex $arguments 0]]
    set stack [models::stack::load [models::stack::kit_path]]
    lassign [report $data [predict $stack [dict get $data coil]]] text wrong
    puts $text
    return [expr {[llength $wrong] > 0}]
}

if {[info exists argv0] && [file tail $argv0] eq "spiral_measured.tcl"} {
    if {[catch {spiral_measured::main $argv} status]} {
        puts stderr "measured coil check: $status"
        exit 1
    }
    exit $status
}
