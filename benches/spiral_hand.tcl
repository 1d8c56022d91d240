source [file join [file dirname [file normalize [info script]]] mirror_hand.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] models stack.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] models routes.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] models spiral.tcl]

namespace eval spiral_hand {
    variable tolerance {l 0.01 r 0.01 q 0.01 srf 0.02}
    variable cells {spiral_s s spiral_l l spiral_1n2 1n2 spiral_1n6 1n6}
    variable command {signoff sim signoff/tiles.toml spiral --corner tt}
}

proc spiral_hand::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc spiral_hand::inverse {a} {
    lassign $a re im
    set size [expr {$re * $re + $im * $im}]
    if {$size == 0} {
        error "no inverse of a zero impedance"
    }
    return [list [expr {$re / $size}] [expr {-$im / $size}]]
}

proc spiral_hand::parallel {args} {
    set admittance {0.0 0.0}
    foreach impedance $args {
        set admittance [add $admittance [inverse $impedance]]
    }
    return [inverse $admittance]
}

# impedance at LA with LB and SUB grounded: series branch and turn capacitance, LA's oxide and substrate.
# The series branch is the library's: its DC resistance, R_x parallel to L_x with omega_0 L_x = R_x =
# 2 (R - R_dc) at the model's frequency omega_0, and L less (R - R_dc) / omega_0
proc spiral_hand::impedance {model frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set design [expr {2 * acos(-1) * [dict get $model frequency]}]
    set silicon [inverse [list [expr {[dict get $model silicon_conductance] / 2}] \
        [expr {$omega * [dict get $model silicon_capacitance] / 2}]]]
    set shunt [add [inverse [list 0.0 [expr {$omega * [dict get $model oxide] / 2}]]] $silicon]
    set extra [expr {[dict get $model resistance] - [dict get $model dc]}]
    set series [list [dict get $model dc] [expr {$omega * ([dict get $model inductance] - $extra / $design)}]]
    if {$extra > 0} {
        set series [add $series [parallel [list [expr {2 * $extra}] 0.0] [list 0.0 [expr {2 * $extra * $omega / $design}]]]]
    }
    set paths [list $series $shunt]
    if {[dict get $model series_capacitance] > 0} {
        lappend paths [inverse [list 0.0 [expr {$omega * [dict get $model series_capacitance]}]]]
    }
    return [parallel {*}$paths]
}

# first frequency where the reactance turns capacitive, by bisection on a log scale
proc spiral_hand::resonance {model low high} {
    if {[lindex [impedance $model $low] 1] <= 0 || [lindex [impedance $model $high] 1] >= 0} {
        error "no self-resonance between $low and $high Hz"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [impedance $model $middle] 1] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

proc spiral_hand::hand {model} {
    set frequency [dict get $model frequency]
    lassign [impedance $model $frequency] re im
    return [dict create l [expr {$im / (2 * acos(-1) * $frequency) * 1e9}] r $re q [expr {$im / $re}] \
        srf [expr {[resonance $model 1e8 1e12] / 1e9}]]
}

# geometry of the inductor instance in a tile's own netlist
proc spiral_hand::instance {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^x\S+\s.*\s(inductor[23])\s+w=(\S+)\s+s=(\S+)\s+d=(\S+)\s+nr_r=(\d+)\s*$} $line -> kind w s d turns]} {
            lappend found [list $kind $w $s $d]
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] inductor instances, not one"
    }
    lassign [lindex $found 0] kind w s d
    foreach name {w s d} {
        set value [set $name]
        if {![mirror_hand::finite $value]} {
            error "$path: $name '$value' is not a number"
        }
        set $name [expr {$value * 1e6}]
    }
    return [list $kind [format %.3f $w] [format %.3f $s] [format %.3f $d]]
}

proc spiral_hand::disagreements {hand bench tolerance} {
    set result {}
    dict for {name limit} $tolerance {
        foreach {what value} [list hand [dict get $hand $name] bench [dict get $bench $name]] {
            if {![mirror_hand::finite $value] || $value <= 0} {
                error "$what $name '$value' is not a positive number"
            }
        }
        # a ratio past 1 + limit either way disagrees
        if {abs(log([dict get $bench $name] / [dict get $hand $name])) > log(1 + $limit)} {
            lappend result $name
        }
    }
    return $result
}

proc spiral_hand::main {} {
    variable cells
    variable command
    variable tolerance
    set stack [models::stack::load [models::stack::kit_path]]
    set names {}
    dict for {cell suffix} $cells {
        lappend names l_$suffix r_$suffix q_$suffix srf_$suffix
    }
    set bench [mirror_hand::figures [mirror_hand::run $command] $names]
    set failed 0
    dict for {cell suffix} $cells {
        set model [models::spiral::model $stack {*}[instance [file join build own $cell.spice]]]
        set hand [hand $model]
        set figures [dict create]
        foreach name {l r q srf} {
            dict set figures $name [dict get $bench ${name}_$suffix]
        }
        set wrong [disagreements $hand $figures $tolerance]
        foreach name {l r q srf} unit {nH ohm {} GHz} {
            puts [format "%s %-3s hand %9.4f bench %9.4f %s%s" $cell $name [dict get $hand $name] \
                [dict get $figures $name] $unit [expr {$name in $wrong ? "  DISAGREES" : ""}]]
        }
        if {[llength $wrong]} {
            set failed 1
        }
    }
    if {$failed} {
        puts "spiral hand calculation disagrees with the bench"
        exit 1
    }
}

if {[info exists argv0] && [file tail $argv0] eq "spiral_hand.tcl"} {
    if {[catch spiral_hand::main message]} {
        puts stderr "spiral hand check: $message"
        exit 1
    }
}
