namespace eval tiles::network {
    variable itf_names {
        Metal1 metal1 Metal2 metal2 Metal3 metal3 Metal4 metal4 Metal5 metal5
        TopMetal1 metal6 TopMetal2 metal7
        Via1 via1 Via2 via2 Via3 via3 Via4 via4 TopVia1 via5 TopVia2 via6
    }
    # magic's cut arrays for via1 to via4: 5 nm border, 0.19 um cuts at 0.22 um space
    variable cut {0.005 0.19 0.22}
}

# sheet resistance of each metal and resistance of each via cut, from the kit's ITF stack
proc tiles::network::sheet {path} {
    variable itf_names
    set stack [models::stack::load $path]
    set result [dict create]
    dict for {name layer} $itf_names {
        if {[dict exists $stack conductors $name]} {
            dict set result $layer [dict get $stack conductors $name sheet]
        } elseif {[dict exists $stack vias $name]} {
            dict set result $layer [dict get $stack vias $name resistance]
        }
    }
    foreach layer {metal1 metal2 via1} {
        if {![dict exists $result $layer]} {
            error "$path gives no resistance for $layer"
        }
    }
    return $result
}

proc tiles::network::cuts {width height} {
    variable cut
    lassign $cut border size space
    set count 1
    foreach side [list $width $height] {
        set across [expr {int(floor(($side - 2 * $border + $space) / ($size + $space) + 1e-9))}]
        if {$across < 1} {
            error "via box $width x $height um holds no cut"
        }
        set count [expr {$count * $across}]
    }
    return $count
}

# element list to resistors: {wire A B LAYER LENGTH WIDTH} or {via A B LAYER CUTS}
proc tiles::network::resistors {elements sheet} {
    set result {}
    foreach element $elements {
        lassign $element kind a b layer
        if {![dict exists $sheet $layer]} {
            error "no resistance for layer '$layer' in element '$element'"
        }
        set unit [dict get $sheet $layer]
        switch -- $kind {
            wire {
                if {[llength $element] != 6} {
                    error "wire element '$element' is not {wire A B LAYER LENGTH WIDTH}"
                }
                lassign [lrange $element 4 5] length width
                tiles::number "wire length" $length 0 1e6
                tiles::number "wire width" $width 1e-3 1e6
                lappend result [list $a $b [expr {$unit * $length / $width}]]
            }
            via {
                if {[llength $element] != 5} {
                    error "via element '$element' is not {via A B LAYER CUTS}"
                }
                set count [tiles::integer "via cuts" [lindex $element 4] 1 100000]
                lappend result [list $a $b [expr {double($unit) / $count}]]
            }
            default {
                error "element '$element' is neither a wire nor a via"
            }
        }
    }
    return $result
}

# gaussian elimination with partial pivoting on the rows of an augmented matrix; a pivot at or
# under the threshold fails with its column
proc tiles::network::eliminate {matrix threshold} {
    set size [llength $matrix]
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) <= $threshold} {
            error "pivot $k is [lindex $matrix $pivot $k], at or under $threshold"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        set head [lindex $matrix $k]
        set diagonal [lindex $head $k]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / $diagonal}]
            if {$factor == 0} {
                continue
            }
            set line [lindex $matrix $i]
            for {set j $k} {$j <= $size} {incr j} {
                lset line $j [expr {[lindex $line $j] - $factor * [lindex $head $j]}]
            }
            lset matrix $i $line
        }
    }
    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

# node voltages of a resistor network fed by currents into nodes, with the reference node at 0 V
proc tiles::network::solve {resistors currents reference} {
    set index [dict create $reference -1]
    set names {}
    foreach resistor $resistors {
        lassign $resistor a b value
        if {![string is double -strict $value] || $value < 0} {
            error "resistor $a to $b has the value '$value'"
        }
        foreach node [list $a $b] {
            if {![dict exists $index $node]} {
                dict set index $node [llength $names]
                lappend names $node
            }
        }
    }
    dict for {node current} $currents {
        if {![dict exists $index $node]} {
            error "current into node $node, which no resistor reaches"
        }
        if {![string is double -strict $current]} {
            error "current into node $node is '$current'"
        }
    }
    set size [llength $names]
    set row [lrepeat [expr {$size + 1}] 0.0]
    set matrix [lrepeat $size $row]

    # a wire of zero length joins its nodes through 1 uohm
    foreach resistor $resistors {
        lassign $resistor a b value
        set conductance [expr {1.0 / max($value, 1e-6)}]
        set i [dict get $index $a]
        set j [dict get $index $b]
        foreach {p q} [list $i $j $j $i] {
            if {$p < 0} {
                continue
            }
            lset matrix $p $p [expr {[lindex $matrix $p $p] + $conductance}]
            if {$q >= 0} {
                lset matrix $p $q [expr {[lindex $matrix $p $q] - $conductance}]
            }
        }
    }
    dict for {node current} $currents {
        set i [dict get $index $node]
        if {$i >= 0} {
            lset matrix $i $size [expr {[lindex $matrix $i $size] + $current}]
        }
    }

    if {[catch {eliminate $matrix 1e-12} voltages]} {
        if {![regexp {^pivot (\d+) } $voltages -> k]} {
            error $voltages
        }
        error "node [lindex $names $k] has no path to the reference node $reference"
    }

    set result [dict create $reference 0.0]
    foreach name $names voltage $voltages {
        dict set result $name $voltage
    }
    return $result
}
