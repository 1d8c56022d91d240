package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root tiles tiles.tcl]

# nets of the plan's Metal1: touching rectangles join, and each head takes the net of its rectangle
proc rppd_nets {plan} {
    set boxes {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer box
        if {$layer eq "metal1"} {
            lappend boxes $box
        }
    }
    set count [llength $boxes]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $boxes $i] l1 b1 r1 t1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $boxes $j] l2 b2 r2 t2
            if {$l1 <= $r2 && $l2 <= $r1 && $b1 <= $t2 && $b2 <= $t1} {
                set root_i [rppd_root $parent $i]
                set root_j [rppd_root $parent $j]
                lset parent $root_i $root_j
            }
        }
    }
    return [list $boxes $parent]
}

proc rppd_root {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

proc rppd_net_at {nets x y} {
    lassign $nets boxes parent
    set found {}
    foreach box $boxes index [tiles::mirror::indices $boxes] {
        lassign $box left bottom right top
        if {$x >= $left && $x <= $right && $y >= $bottom && $y <= $top} {
            lappend found [rppd_root $parent $index]
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        error "point $x $y lies on [llength $found] Metal1 nets"
    }
    return [lindex $found 0]
}

# segment terminals as net names: A, B, SUB or an inner net number
proc rppd_terminals {plan} {
    set nets [rppd_nets $plan]
    set names [dict create]
    foreach {name layer point} [dict get $plan labels] {
        dict set names [rppd_net_at $nets {*}$point] $name
    }
    set result {}
    foreach outline [dict get $plan outlines] role [dict get $plan roles] {
        lassign $outline left bottom right top
        set x [expr {($left + $right) / 2.0}]
        set pair {}
        foreach y [list [expr {$bottom + 0.33}] [expr {$top - 0.33}]] {
            set net [rppd_net_at $nets $x $y]
            lappend pair [expr {[dict exists $names $net] ? [dict get $names $net] : "n$net"}]
        }
        lappend result [list $role {*}$pair]
    }
    return $result
}

# walk the active segments from A and report where the chain ends
proc rppd_chain {terminals} {
    set at A
    set seen {}
    foreach segment $terminals {
        lassign $segment role low high
        if {$role eq "dummy"} {
            if {$low ne "SUB" || $high ne "SUB"} {
                return "dummy on $low and $high"
            }
            continue
        }
        if {$low eq $at} {
            set at $high
        } elseif {$high eq $at} {
            set at $low
        } else {
            return "break at $at"
        }
        if {$at in $seen || $at eq "SUB"} {
            return "chain returns to $at"
        }
        lappend seen $at
    }
    return $at
}

# options and ranges

test rppd-1 {defaults give two active segments of w 2 um and l 4 um between two dummies} {
    set plan [tiles::rppd::plan {}]
    list [dict get $plan segments] [dict get $plan w] [dict get $plan l] [dict get $plan roles]
} {2 2 4 {dummy active active dummy}}

test rppd-2 {segment count limits} {
    list [refused {tiles::rppd::plan {-segments 0}} "rppd segment count 0 is outside 1 to 32"] \
        [dict get [tiles::rppd::plan {-segments 1}] segments] \
        [dict get [tiles::rppd::plan {-segments 32}] segments] \
        [refused {tiles::rppd::plan {-segments 33}} "rppd segment count 33 is outside 1 to 32"]
} {refused 1 32 refused}

test rppd-3 {garbled segment counts are refused} {
    list [refused {tiles::rppd::plan {-segments 2.5}} "rppd segment count '2.5' is not an integer"] \
        [refused {tiles::rppd::plan {-segments two}} "rppd segment count 'two' is not an integer"] \
        [refused {tiles::rppd::plan {-segments {}}} "rppd segment count '' is not an integer"]
} {refused refused refused}

test rppd-4 {w limits} {
    list [refused {tiles::rppd::plan {-w 0.495}} "rppd segment w 0.495 is outside 0.5 to 10.0"] \
        [dict get [tiles::rppd::plan {-w 0.5}] w] \
        [dict get [tiles::rppd::plan {-w 10}] w] \
        [refused {tiles::rppd::plan {-w 10.005}} "rppd segment w 10.005 is outside 0.5 to 10.0"]
} {refused 0.5 10 refused}

test rppd-5 {l limits} {
    list [refused {tiles::rppd::plan {-l 0.495}} "rppd segment l 0.495 is outside 0.5 to 100.0"] \
        [dict get [tiles::rppd::plan {-l 0.5}] l] \
        [dict get [tiles::rppd::plan {-l 100}] l] \
        [refused {tiles::rppd::plan {-l 100.005}} "rppd segment l 100.005 is outside 0.5 to 100.0"]
} {refused 0.5 100 refused}

test rppd-6 {spacing limits} {
    list [refused {tiles::rppd::plan {-spacing 0.815}} "rppd spacing 0.815 is outside 0.82 to 10.0"] \
        [dict get [tiles::rppd::plan {-spacing 0.82}] spacing] \
        [dict get [tiles::rppd::plan {-spacing 10}] spacing] \
        [refused {tiles::rppd::plan {-spacing 10.005}} "rppd spacing 10.005 is outside 0.82 to 10.0"]
} {refused 0.82 10 refused}

test rppd-7 {ring width limits} {
    list [refused {tiles::rppd::plan {-ring_width 0.495}} "ring width 0.495 is outside*"] \
        [dict get [tiles::rppd::plan {-ring_width 0.5}] ring_width] \
        [dict get [tiles::rppd::plan {-ring_width 10}] ring_width] \
        [refused {tiles::rppd::plan {-ring_width 10.005}} "ring width 10.005 is outside*"]
} {refused 0.5 10 refused}

test rppd-8 {w, l and spacing off the 5 nm grid are refused} {
    list [refused {tiles::rppd::plan {-w 2.003}} "rppd segment w 2.003 is off the 5 nm grid"] \
        [refused {tiles::rppd::plan {-l 4.0001}} "rppd segment l 4.0001 is off the 5 nm grid"] \
        [refused {tiles::rppd::plan {-spacing 1.002}} "rppd spacing 1.002 is off the 5 nm grid"] \
        [dict get [tiles::rppd::plan {-w 0.505 -l 0.505 -spacing 0.825}] w]
} {refused refused refused 0.505}

test rppd-9 {garbled sizes are refused} {
    list [refused {tiles::rppd::plan {-w wide}} "rppd segment w 'wide' is not a number"] \
        [refused {tiles::rppd::plan {-l 4um}} "rppd segment l '4um' is not a number"] \
        [refused {tiles::rppd::plan {-spacing {}}} "rppd spacing '' is not a number"] \
        [refused {tiles::rppd::plan {-ring_width x}} "ring width 'x' is not a number"]
} {refused refused refused refused}

test rppd-10 {unknown, undashed and unpaired options are refused} {
    list [refused {tiles::rppd::plan {-bends 1}} "rppd: unknown option '-bends'*"] \
        [refused {tiles::rppd::plan {segments 2}} "rppd: unknown option 'segments'*"] \
        [refused {tiles::rppd::plan {-segments}} "rppd: options * are not name and value pairs"]
} {refused refused refused}

# drawing

test rppd-11 {every segment is a straight PCell of the planned w and l, one pitch apart} {
    set plan [tiles::rppd::plan {-segments 2 -w 2 -l 4 -spacing 1}]
    lmap device [dict get $plan devices] {list [dict get $device params] [dict get $device x]}
} {{{w 2.000u l 4.000u b 0 ps 0.18u} 0.000} {{w 2.000u l 4.000u b 0 ps 0.18u} 3.000} {{w 2.000u l 4.000u b 0 ps 0.18u} 6.000} {{w 2.000u l 4.000u b 0 ps 0.18u} 9.000}}

test rppd-12 {the outline and heads match what the PCell drew for w 2 um and l 4 um} {
    tiles::rppd::segment 0 2 4
} {outline {-0.200 -0.610 2.200 4.610} low {0.020 -0.430 1.980 -0.130} high {0.020 4.130 1.980 4.430}}

test rppd-13 {the chain runs from A through every active segment to B, and both dummies sit on SUB} {
    set result {}
    foreach count {1 2 3 8 32} {
        lappend result [rppd_chain [rppd_terminals [tiles::rppd::plan [list -segments $count]]]]
    }
    set result
} {B B B B B}

test rppd-14 {B is on the lower heads for an even count and on the upper heads for an odd count} {
    set result {}
    foreach count {1 2 3 8} {
        set plan [tiles::rppd::plan [list -segments $count]]
        set labels [dict get $plan labels]
        set point [lindex $labels [expr {[lsearch -exact $labels B] + 2}]]
        lappend result [expr {[lindex $point 1] > 0 ? "upper" : "lower"}]
    }
    set result
} {upper lower upper lower}

test rppd-15 {the chain holds at the extremes of every range} {
    set result {}
    foreach options {
        {-segments 1 -w 0.5 -l 0.5 -spacing 0.82 -ring_width 0.5}
        {-segments 32 -w 10 -l 100 -spacing 10 -ring_width 10}
        {-segments 32 -w 0.5 -l 100 -spacing 0.82 -ring_width 0.5}
    } {
        lappend result [rppd_chain [rppd_terminals [tiles::rppd::plan $options]]]
    }
    set result
} {B B B}

test rppd-16 {the chain check finds a missing strap and a dummy off SUB} {
    set plan [tiles::rppd::plan {-segments 3}]
    set shapes [dict get $plan shapes]
    set strap [lsearch -exact $shapes {metal1 {3.020 4.130 7.980 4.430}}]
    set broken [dict replace $plan shapes [lreplace $shapes $strap $strap]]
    set stub [lsearch -exact $shapes {metal1 {0.020 4.130 1.980 6.610}}]
    set floating [dict replace $plan shapes [lreplace $shapes $stub $stub]]
    list [expr {$strap >= 0 && $stub >= 0}] [string match "break at *" [rppd_chain [rppd_terminals $broken]]] \
        [string match "dummy on SUB and *" [rppd_chain [rppd_terminals $floating]]]
} {1 1 1}

test rppd-17 {the ring opening clears every outline by 1 um} {
    set result {}
    foreach options {{-segments 1 -w 0.5 -l 0.5} {-segments 8} {-segments 32 -w 10 -l 100 -spacing 10}} {
        set plan [tiles::rppd::plan $options]
        lassign [dict get $plan inner] left bottom right top
        lassign [tiles::union [dict get $plan outlines]] o_left o_bottom o_right o_top
        lappend result [format %.3f [expr {min($o_left - $left, $o_bottom - $bottom, $right - $o_right, $top - $o_top)}]]
    }
    set result
} {1.000 1.000 1.000}

test rppd-18 {neighbouring outlines keep the spacing less the 0.2 um SalBlock margins} {
    set plan [tiles::rppd::plan {-segments 2 -spacing 0.82}]
    set outlines [dict get $plan outlines]
    set gaps {}
    foreach first [lrange $outlines 0 end-1] second [lrange $outlines 1 end] {
        lappend gaps [format %.3f [expr {[lindex $second 0] - [lindex $first 2]}]]
    }
    set gaps
} {0.420 0.420 0.420}

# written layout

test rppd-19 {the written GDS keeps every layer and shape of the rppd PCell} {
    set script [file join $root build test rppd_layers.py]
    file mkdir [file dirname $script]
    set channel [open $script w]
    puts $channel {import pya
def census(path):
    layout = pya.Layout()
    layout.read(path)
    result = set()
    for cell in layout.each_cell():
        if "_rppd_" not in cell.name:
            continue
        for index in layout.layer_indexes():
            count = cell.shapes(index).size()
            if count:
                info = layout.get_info(index)
                result.add("%s %d/%d %d" % (cell.name, info.layer, info.datatype, count))
    return result
placed = census(devices)
written = census(final)
print("placed %d written %d missing %d" % (len(placed), len(written), len(placed - written)))
for item in sorted(placed - written):
    print("missing", item)}
    close $channel
    set result {}
    foreach cell {rppd_s rppd_l} {
        set output [exec klayout -zz -rd devices=[file join $root build pcell ${cell}_devices.gds] \
            -rd final=[file join $root build gds $cell.gds] -r $script 2>@1]
        regexp {placed (\d+) written (\d+) missing (\d+)} $output -> placed written missing
        lappend result [expr {$placed >= 10}] [expr {$placed == $written}] $missing
    }
    set result
} {1 1 0 1 1 0}

test rppd-20 {rated current: the kit's 1 mA/um of Metal1 over the 0.3 um heads and straps, at the narrowest and widest segments} {
    list [format %.2e [dict get [tiles::rppd::plan {-segments 1 -w 0.5 -l 0.5}] rating]] \
        [format %.2e [dict get [tiles::rppd::plan {-segments 32 -w 10 -l 100}] rating]] \
        [expr {abs([dict get [tiles::rppd::plan {}] rating] - 2 * 1.5e-4) < 1e-12}]
} {3.00e-04 3.00e-04 1}
