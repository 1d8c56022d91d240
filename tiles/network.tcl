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

proc tiles::network::lef_path {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
}

# DCCURRENTDENSITY AVERAGE of each layer in the kit's tech LEF, in A: per um of width on a metal and
# per cut on a via, because a reading per um2 of cut would make a Via1 cut carry 14 uA, a sixth of
# what the Metal1 that it joins may carry over the same width
proc tiles::network::current_limits {path} {
    variable itf_names
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [dict create]
    set layer ""
    foreach line [split $text \n] {
        set line [lindex [split $line #] 0]
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "LAYER" && [llength $words] == 2} {
            set layer [lindex $words 1]
        } elseif {[lindex $words 0] eq "END" && [lindex $words 1] eq $layer} {
            set layer ""
        } elseif {[lindex $words 0] eq "DCCURRENTDENSITY"} {
            if {$layer eq "" || [llength $words] != 4 || [lindex $words 1] ne "AVERAGE" || [lindex $words 3] ne ";"
                    || ![string is double -strict [lindex $words 2]] || [lindex $words 2] <= 0} {
                error "$path: unparsed current density line '[string trim $line]'"
            }
            if {[dict exists $found $layer]} {
                error "$path gives $layer a second current density"
            }
            dict set found $layer [expr {[lindex $words 2] * 1e-3}]
        }
    }
    set result [dict create]
    dict for {name layer} $itf_names {
        if {![dict exists $found $name]} {
            error "$path gives no current density for $name"
        }
        dict set result $layer [dict get $found $name]
    }
    return $result
}

# the kit's limits, read once
proc tiles::network::kit_limits {} {
    variable kit_limits
    if {![info exists kit_limits]} {
        set kit_limits [current_limits [lef_path]]
    }
    return $kit_limits
}

# resistors grouped by the port that their piece of network holds; a piece without a port, or
# with two, fails
proc tiles::network::nets {resistors ports} {
    set parent [dict create]
    foreach resistor $resistors {
        lassign $resistor a b
        foreach node [list $a $b] {
            if {![dict exists $parent $node]} {
                dict set parent $node $node
            }
        }
        set root_a [root $parent $a]
        set root_b [root $parent $b]
        if {$root_a ne $root_b} {
            dict set parent $root_a $root_b
        }
    }
    set owner [dict create]
    dict for {port node} $ports {
        if {![dict exists $parent $node]} {
            error "port $port names node $node, which no element reaches"
        }
        set root [root $parent $node]
        if {[dict exists $owner $root]} {
            error "ports [dict get $owner $root] and $port are joined by the wiring"
        }
        dict set owner $root $port
    }
    set result [dict create]
    dict for {port node} $ports {
        dict set result $port {}
    }
    foreach resistor $resistors {
        set root [root $parent [lindex $resistor 0]]
        if {![dict exists $owner $root]} {
            error "node [lindex $resistor 0] reaches no port"
        }
        dict lappend result [dict get $owner $root] $resistor
    }
    return $result
}

proc tiles::network::root {parent node} {
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# node voltages of every net, each solved with its own port at 0 V
proc tiles::network::solve_nets {nets currents ports} {
    set voltages [dict create]
    set placed [dict create]
    dict for {port resistors} $nets {
        set nodes [dict create]
        foreach resistor $resistors {
            dict set nodes [lindex $resistor 0] 1
            dict set nodes [lindex $resistor 1] 1
        }
        set own [dict create]
        dict for {node current} $currents {
            if {[dict exists $nodes $node]} {
                dict set own $node $current
                dict set placed $node 1
            }
        }
        set voltages [dict merge $voltages [solve $resistors $own [dict get $ports $port]]]
    }
    dict for {node current} $currents {
        if {![dict exists $placed $node]} {
            error "current into node $node, which no resistor reaches"
        }
    }
    return $voltages
}

# every element's current against the kit's limit for its layer: rows of element, current in A,
# density (A per um of width, or per cut) and the ratio to the limit, the worst first
proc tiles::network::densities {elements sheet limits currents ports} {
    set resistors [resistors $elements $sheet]
    set voltages [solve_nets [nets $resistors $ports] $currents $ports]
    set rows {}
    foreach element $elements resistor $resistors {
        lassign $resistor a b value
        set layer [lindex $element 3]
        if {![dict exists $limits $layer]} {
            error "no current limit for layer '$layer' in element '$element'"
        }
        set current [expr {abs([dict get $voltages $a] - [dict get $voltages $b]) / $value}]
        set across [lindex $element [expr {[lindex $element 0] eq "wire" ? 5 : 4}]]
        set density [expr {$current / $across}]
        lappend rows [list $element $current $density [expr {$density / [dict get $limits $layer]}]]
    }
    return [lsort -real -decreasing -index 3 $rows]
}
