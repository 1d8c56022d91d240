package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root tiles tiles.tcl]

# least distance between two boxes, 0 where they touch or overlap
proc box_distance {first second} {
    lassign $first l1 b1 r1 t1
    lassign $second l2 b2 r2 t2
    set dx [expr {max(0.0, max($l2 - $r1, $l1 - $r2))}]
    set dy [expr {max(0.0, max($b2 - $t1, $b1 - $t2))}]
    return [expr {hypot($dx, $dy)}]
}

proc inside {inner outer margin} {
    lassign $inner l1 b1 r1 t1
    lassign $outer l2 b2 r2 t2
    expr {$l1 - $l2 >= $margin - 1e-9 && $b1 - $b2 >= $margin - 1e-9 && $r2 - $r1 >= $margin - 1e-9 && $t2 - $t1 >= $margin - 1e-9}
}

proc overlaps {first second} {
    lassign $first l1 b1 r1 t1
    lassign $second l2 b2 r2 t2
    expr {min($r1, $r2) - max($l1, $l2) > 1e-9 && min($t1, $t2) - max($b1, $b2) > 1e-9}
}

# TopMetal1 of each net: PCell plates as predicted, and the drawn straps, tabs and pad by contact
proc topmetal1_nets {plan {shapes {}}} {
    if {![llength $shapes]} {
        set shapes [dict get [tiles::cmim::shapes $plan] shapes]
    }
    set nets [dict create PLUS {} DUM {}]
    foreach unit [dict get $plan units] {
        dict lappend nets [expr {[dict get $unit active] ? "PLUS" : "DUM"}] [tiles::cmim::plate_box $plan $unit]
    }
    foreach shape $shapes {
        lassign $shape layer box
        if {$layer ne "metal6"} {
            continue
        }
        set owners {}
        foreach net {PLUS DUM} {
            foreach other [dict get $nets $net] {
                if {[box_distance $box $other] == 0} {
                    lappend owners $net
                    break
                }
            }
        }
        if {[llength $owners] != 1} {
            error "TopMetal1 box $box touches [llength $owners] nets"
        }
        dict lappend nets [lindex $owners 0] $box
    }
    return $nets
}

proc least_spacing {plan {shapes {}}} {
    set nets [topmetal1_nets $plan $shapes]
    set least 1e9
    foreach plus [dict get $nets PLUS] {
        foreach dummy [dict get $nets DUM] {
            set least [expr {min($least, [box_distance $plus $dummy])}]
        }
    }
    return [format %.3f $least]
}

proc layer_boxes {plan layer} {
    set result {}
    foreach shape [dict get [tiles::cmim::shapes $plan] shapes] {
        if {[lindex $shape 0] eq $layer} {
            lappend result [lindex $shape 1]
        }
    }
    return $result
}

# options and ranges

test cmim-1 {rows and columns: 0 and 11 refused, 1 and 10 accepted} {
    list [refused {tiles::cmim::plan {-rows 0}} "cmim rows 0 is outside 1 to 10"] \
        [dict get [tiles::cmim::plan {-rows 1 -columns 1}] rows] \
        [dict get [tiles::cmim::plan {-rows 10 -columns 10 -w 2.4 -l 2.4}] columns] \
        [refused {tiles::cmim::plan {-columns 11}} "cmim columns 11 is outside 1 to 10"] \
        [refused {tiles::cmim::plan {-rows 11}} "cmim rows 11 is outside 1 to 10"] \
        [refused {tiles::cmim::plan {-columns 0}} "cmim columns 0 is outside 1 to 10"]
} {refused 1 10 refused refused refused}

test cmim-2 {w and l just under 2.4 um and just over 1000 um are refused, the extremes accepted} {
    list [refused {tiles::cmim::plan {-w 2.395}} "cmim w 2.395 is outside 2.4 to 1000"] \
        [dict get [tiles::cmim::plan {-w 2.4}] w] \
        [dict get [tiles::cmim::plan {-rows 1 -columns 1 -w 1000 -l 2.4}] w] \
        [refused {tiles::cmim::plan {-rows 1 -columns 1 -w 1000.005 -l 2.4}} "cmim w 1000.005 is outside*"] \
        [refused {tiles::cmim::plan {-l 2.395}} "cmim l 2.395 is outside 2.4 to 1000"] \
        [dict get [tiles::cmim::plan {-rows 1 -columns 1 -w 2.4 -l 1000}] l] \
        [refused {tiles::cmim::plan {-rows 1 -columns 1 -w 2.4 -l 1000.005}} "cmim l 1000.005 is outside*"]
} {refused 2.400 1000.000 refused refused 1000.000 refused}

test cmim-3 {a unit just over the PCell's 8 pF is refused in both orientations, one just under accepted} {
    list [format %.5f [dict get [tiles::cmim::plan {-rows 1 -columns 1 -w 73.03 -l 73.025}] nominal]] \
        [refused {tiles::cmim::plan {-rows 1 -columns 1 -w 73.03 -l 73.03}} "cmim unit 73.030 um x 73.030 um is 8.0001 pF, over*"] \
        [refused {tiles::cmim::plan {-rows 1 -columns 1 -w 73.035 -l 73.025}} "*over the PCell's 8.0 pF"] \
        [refused {tiles::cmim::plan {-rows 1 -columns 1 -w 73.025 -l 73.035}} "*over the PCell's 8.0 pF"]
} {7.99952 refused refused refused}

test cmim-4 {MIM of the whole array just over 174800 um2 is refused, just under accepted} {
    list [dict get [tiles::cmim::plan {-rows 10 -columns 10 -w 34.84 -l 34.84}] rows] \
        [refused {tiles::cmim::plan {-rows 10 -columns 10 -w 34.845 -l 34.84}} "cmim array of 12 x 12 units*over the 174800 um2 of MIM.gR"] \
        [refused {tiles::cmim::plan {-rows 10 -columns 10 -w 34.84 -l 34.845}} "*over the 174800 um2 of MIM.gR"]
} {10 refused refused}

test cmim-5 {spacing: 1.755 and 20.005 um refused, 1.76 and 20 um accepted} {
    list [refused {tiles::cmim::plan {-spacing 1.755}} "cmim spacing 1.755 is outside 1.76 to 20"] \
        [dict get [tiles::cmim::plan {-w 8.8 -l 8.8 -spacing 1.76}] spacing] \
        [dict get [tiles::cmim::plan {-spacing 20}] spacing] \
        [refused {tiles::cmim::plan {-spacing 20.005}} "cmim spacing 20.005 is outside 1.76 to 20"]
} {refused 1.760 20.000 refused}

test cmim-5b {Metal5 plates over 10 um wide keep 0.6 um apart: 1.8 um between units over 8.8 um, 1.76 um up to it} {
    list [dict get [tiles::cmim::plan {-w 8.8 -l 20 -spacing 1.76}] spacing] \
        [refused {tiles::cmim::plan {-w 8.805 -l 20 -spacing 1.76}} "cmim spacing 1.760 leaves 0.560 um between Metal5 plates 10.005 um wide*"] \
        [refused {tiles::cmim::plan {-w 20 -l 8.805 -spacing 1.795}} "cmim spacing 1.795 leaves 0.595 um between Metal5 plates 10.005 um wide*"] \
        [dict get [tiles::cmim::plan {-w 20 -l 20 -spacing 1.8}] spacing]
} {1.760 refused refused 1.800}

test cmim-6 {sizes off the 5 nm grid are refused} {
    list [refused {tiles::cmim::plan {-w 20.002}} "cmim w 20.002 is off the 5 nm grid"] \
        [refused {tiles::cmim::plan {-l 19.999}} "cmim l 19.999 is off the 5 nm grid"] \
        [refused {tiles::cmim::plan {-spacing 3.001}} "cmim spacing 3.001 is off the 5 nm grid"]
} {refused refused refused}

test cmim-7 {garbled options are refused} {
    list [refused {tiles::cmim::plan {-w 20u}} "cmim w '20u' is not a number"] \
        [refused {tiles::cmim::plan {-l {}}} "cmim l '' is not a number"] \
        [refused {tiles::cmim::plan {-spacing three}} "cmim spacing 'three' is not a number"] \
        [refused {tiles::cmim::plan {-rows 2.0}} "cmim rows '2.0' is not an integer"] \
        [refused {tiles::cmim::plan {-columns x}} "cmim columns 'x' is not an integer"] \
        [refused {tiles::cmim::plan {-unit 20}} "cmim: unknown option '-unit'*"] \
        [refused {tiles::cmim::plan {-rows}} "*not name and value pairs"] \
        [refused {tiles::cmim::plan {rows 2}} "cmim: unknown option 'rows'*"]
} {refused refused refused refused refused refused refused refused}

# plan

test cmim-8 {every unit of the array is placed, the active ones inside a ring of dummies one unit wide} {
    set plan [tiles::cmim::plan {-rows 2 -columns 3 -w 20 -l 10 -spacing 3}]
    set active {}
    set dummy 0
    foreach unit [dict get $plan units] {
        if {[dict get $unit active]} {
            lappend active [list [dict get $unit row] [dict get $unit column] [dict get $unit x] [dict get $unit y]]
        } else {
            incr dummy
        }
    }
    list [llength [dict get $plan devices]] $dummy $active [format %.1f [expr {1e3 * [dict get $plan nominal]}]]
} {20 14 {{1 1 23.000 13.000} {1 2 46.000 13.000} {1 3 69.000 13.000} {2 1 23.000 26.000} {2 2 46.000 26.000} {2 3 69.000 26.000}} 1800.0}

test cmim-9 {the unit reaches the PCell as w along x and l along y, in um} {
    dict get [lindex [dict get [tiles::cmim::plan {-w 20 -l 10.005}] devices] 0] params
} {w 20.000u l 10.005u}

# the PCell's own TopMetal1 plates, read back from the GDS that klayout writes
proc pcell_plates {sides folder} {
    set devices {}
    set x 0
    foreach side $sides {
        lappend devices [tiles::pcell::device cmim [list w ${side}u l ${side}u] $x 0]
        set x [expr {$x + 100}]
    }
    set built [tiles::pcell::build plates $devices $folder]
    set script [file join $folder plates.py]
    set channel [open $script w]
    puts $channel [string map [list @GDS@ [dict get $built gds] @CELL@ [dict get $built cell]] {import pya
layout = pya.Layout()
layout.read("@GDS@")
layer = layout.find_layer(126, 0)
for inst in layout.cell("@CELL@").each_inst():
    box = inst.cell.bbox_per_layer(layer)
    print("plate %d %d %d %d %d" % (inst.trans.disp.x, box.left, box.bottom, box.right, box.top))}]
    close $channel
    set lines {}
    foreach line [split [exec klayout -zz -r $script 2>@1] \n] {
        if {[regexp {^plate (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x left bottom right top]} {
            lappend lines [list $x [lmap value [list $left $bottom $right $top] {format %.3f [expr {$value / 1000.0}]}]]
        }
    }
    if {[llength $lines] != [llength $sides]} {
        error "klayout reported [llength $lines] plates for [llength $sides] PCells"
    }
    return [lmap line [lsort -integer -index 0 $lines] {lindex $line 1}]
}

test cmim-10 {the predicted plate agrees with the PCell's TopMetal1 at sides from 2.4 um to 73.03 um} {
    set sides {2.4 2.405 3.0 3.665 5.0 10.0 10.005 11.55 20 73.03}
    set drawn [pcell_plates $sides [file join $root build test cmim]]
    set result {}
    foreach side $sides plate $drawn {
        lassign [tiles::cmim::plate $side] low high
        if {$plate ne [list $low $low $high $high]} {
            lappend result "$side: PCell $plate, predicted $low $high"
        }
    }
    set result
} {}

test cmim-11 {no side on the grid from 2.4 um to 80 um puts a plate more than 0.06 um out of its MIM} {
    set worst 0.0
    for {set step 480} {$step <= 16000} {incr step} {
        set side [expr {$step * 0.005}]
        lassign [tiles::cmim::plate $side] low high
        set worst [expr {max($worst, -$low, $high - $side)}]
    }
    format %.3f $worst
} 0.060

test cmim-12 {PLUS and DUM TopMetal1 keep 1.64 um apart at the least spacing and the narrowest unit} {
    list [least_spacing [tiles::cmim::plan {-rows 1 -columns 1 -w 2.4 -l 2.4 -spacing 1.76}]] \
        [least_spacing [tiles::cmim::plan {-rows 3 -columns 2 -w 2.4 -l 40 -spacing 1.76}]] \
        [least_spacing [tiles::cmim::plan {-rows 2 -columns 2 -w 20 -l 20 -spacing 3}]]
} {1.640 1.640 4.100}

test cmim-13 {a strap that reaches a dummy plate is found} {
    set plan [tiles::cmim::plan {-rows 1 -columns 1 -w 20 -l 20 -spacing 3}]
    set shapes [dict get [tiles::cmim::shapes $plan] shapes]
    lassign [tiles::cmim::plate_box $plan [tiles::cmim::unit_at $plan 1 1]] left bottom right top
    lappend shapes [tiles::rect metal6 [expr {$right - 1}] 30 [expr {$right + 5}] 32]
    refused {least_spacing $plan $shapes} "TopMetal1 box * touches 2 nets"
} refused

test cmim-14 {straps join every pair of neighbouring active units, and each dummy has one tie} {
    set result {}
    foreach {rows columns} {1 1 2 2 4 4 1 10 10 1} {
        set plan [tiles::cmim::plan [list -rows $rows -columns $columns -w 2.4 -l 2.4 -spacing 1.76]]
        set nets [topmetal1_nets $plan]
        set units [expr {$rows * $columns}]
        set dummies [expr {2 * ($rows + $columns) + 4}]
        # plates, straps and the label pad on PLUS; plates and tabs on DUM
        lappend result [expr {[llength [dict get $nets PLUS]] - $units - 1 == $rows * ($columns - 1) + $columns * ($rows - 1)}] \
            [expr {[llength [dict get $nets DUM]] == 2 * $dummies}] \
            [expr {[llength [layer_boxes $plan via5]] == $dummies}]
    }
    set result
} {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test cmim-15 {every TopVia1 area lies 0.3 um clear of every MIM and 0.45 um inside its tab and the Metal5 frame} {
    set result {}
    foreach arguments {{-rows 1 -columns 1 -w 2.4 -l 2.4 -spacing 1.76} {-rows 2 -columns 2 -w 20 -l 20 -spacing 3}} {
        set plan [tiles::cmim::plan $arguments]
        set clear 1
        set enclosed 1
        set tabs [lmap box [layer_boxes $plan metal6] {set box}]
        set frame [dict get [tiles::cmim::shapes $plan] frame]
        foreach via [layer_boxes $plan via5] {
            foreach unit [dict get $plan units] {
                if {[box_distance $via [tiles::cmim::mim_box $plan $unit]] < 0.3 - 1e-9} {
                    set clear 0
                }
            }
            set held 0
            foreach tab $tabs {
                if {[inside $via $tab 0.35]} {
                    set held 1
                }
            }
            if {!$held || ![inside $via $frame 0.45]} {
                set enclosed 0
            }
        }
        lappend result $clear $enclosed
    }
    set result
} {1 1 1 1}

# Metal5 of each net: the PCells' bottom plates as the plan predicts them, and the drawn frame and
# bars by contact; a bar or frame piece that touches both nets fails
proc metal5_nets {plan {shapes {}}} {
    set margin $tiles::cmim::metal5_margin
    if {![llength $shapes]} {
        set shapes [dict get [tiles::cmim::shapes $plan] shapes]
    }
    set nets [dict create MINUS {} DUM {}]
    foreach unit [dict get $plan units] {
        dict lappend nets [expr {[dict get $unit active] ? "MINUS" : "DUM"}] \
            [tiles::grow [tiles::cmim::mim_box $plan $unit] $margin]
    }
    set drawn [lmap shape $shapes {expr {[lindex $shape 0] eq "metal5" ? [lindex $shape 1] : [continue]}}]
    # frame pieces meet each other before they meet a plate, so repeat until nothing more is placed
    set left $drawn
    while {[llength $left]} {
        set next {}
        foreach box $left {
            set owners {}
            foreach net {MINUS DUM} {
                foreach other [dict get $nets $net] {
                    if {[box_distance $box $other] == 0} {
                        lappend owners $net
                        break
                    }
                }
            }
            switch [llength $owners] {
                0 {lappend next $box}
                1 {dict lappend nets [lindex $owners 0] $box}
                default {error "Metal5 box $box touches MINUS and DUM"}
            }
        }
        if {[llength $next] == [llength $left]} {
            error "Metal5 boxes $next touch no plate"
        }
        set left $next
    }
    return $nets
}

test cmim-16 {the active bottom plates are joined among themselves by bars in their margins, off every MIM, and apart from DUM} {
    set result {}
    foreach arguments {{-rows 2 -columns 2 -w 20 -l 20 -spacing 3} {-rows 1 -columns 1 -w 5.8 -l 5.8 -spacing 1.8}
            {-rows 3 -columns 4 -w 2.4 -l 2.4 -spacing 1.76}} {
        set plan [tiles::cmim::plan $arguments]
        set nets [metal5_nets $plan]
        set units [expr {[dict get $plan rows] * [dict get $plan columns]}]
        set bars [lrange [dict get $nets MINUS] $units end]
        set clear 1
        foreach bar $bars {
            foreach unit [dict get $plan units] {
                if {[overlaps $bar [tiles::cmim::mim_box $plan $unit]]} {
                    set clear 0
                }
            }
        }
        set rows [dict get $plan rows]
        set columns [dict get $plan columns]
        lappend result [expr {[llength $bars] == $rows * ($columns - 1) + $columns * ($rows - 1)}] $clear
    }
    set result
} {1 1 1 1 1 1}

test cmim-16b {a Metal5 bar that reaches a dummy plate is found} {
    set plan [tiles::cmim::plan {-rows 1 -columns 1 -w 20 -l 20 -spacing 3}]
    set shapes [dict get [tiles::cmim::shapes $plan] shapes]
    lassign [tiles::cmim::mim_box $plan [tiles::cmim::unit_at $plan 1 1]] left bottom right top
    lappend shapes [tiles::rect metal5 $right [expr {$bottom - 0.6}] [expr {$right + 3}] $bottom]
    refused {metal5_nets $plan $shapes} "Metal5 box * touches MINUS and DUM"
} refused

test cmim-16c {MINUS leaves on a Metal4 lead from a ring in the first active plate's margin, with Via4 clear of the MIM} {
    set result {}
    foreach arguments {{-rows 2 -columns 2 -w 20 -l 20 -spacing 3} {-rows 1 -columns 1 -w 73 -l 73 -spacing 3}
            {-rows 1 -columns 1 -w 2.4 -l 2.4 -spacing 1.76 -lead 0.5} {-rows 1 -columns 1 -w 5.8 -l 5.8 -spacing 1.8 -lead 7}} {
        set plan [tiles::cmim::plan $arguments]
        set drawn [tiles::cmim::shapes $plan]
        set mim [tiles::cmim::mim_box $plan [tiles::cmim::unit_at $plan 1 1]]
        set plate [tiles::grow $mim $tiles::cmim::metal5_margin]
        set widest 0.0
        foreach box [layer_boxes $plan metal4] {
            lassign [tiles::size $box] width height
            set widest [expr {max($widest, min($width, $height))}]
        }
        set held 1
        foreach via [layer_boxes $plan via4] {
            if {![inside $via $plate 0.05] || [box_distance $via $mim] < 0.05 - 1e-9 || [overlaps $via $mim]} {
                set held 0
            }
        }
        # the lead ends beyond the frame, where the level above reaches it
        lassign [dict get $drawn lead] - lead_bottom
        lappend result [expr {$widest < 30}] $held [expr {$lead_bottom < [lindex [dict get $drawn frame] 1]}]
    }
    set result
} {1 1 1 1 1 1 1 1 1 1 1 1}

test cmim-16d {a lead outside its range, off the grid or wider than the plate is refused} {
    list [refused {tiles::cmim::plan {-lead 0.495}} "cmim lead 0.495 is outside*"] \
        [refused {tiles::cmim::plan {-lead 10.005}} "cmim lead 10.005 is outside*"] \
        [refused {tiles::cmim::plan {-lead 1.002}} "*1.002*grid*"] \
        [refused {tiles::cmim::plan {-rows 1 -columns 1 -w 2.4 -l 2.4 -spacing 1.76 -lead 3.65}} "cmim lead 3.650 is wider than the 3.600 um bottom plate"] \
        [dict get [tiles::cmim::plan {-rows 1 -columns 1 -w 2.4 -l 2.4 -spacing 1.76 -lead 3.6}] lead]
} {refused refused refused refused 3.600}

test cmim-17 {labels: PLUS on an active plate, MINUS at the lead's end beyond the frame, DUM on the frame clear of every MIM} {
    set plan [tiles::cmim::plan {-rows 2 -columns 2 -w 20 -l 20 -spacing 3}]
    set drawn [tiles::cmim::shapes $plan]
    lassign [dict get $drawn labels] plus plus_layer plus_point minus minus_layer minus_point dummy dummy_layer dummy_point
    set plus_box [list {*}$plus_point {*}$plus_point]
    set minus_box [list {*}$minus_point {*}$minus_point]
    set dummy_box [list {*}$dummy_point {*}$dummy_point]
    set clear 1
    foreach unit [dict get $plan units] {
        if {[box_distance $dummy_box [tiles::cmim::mim_box $plan $unit]] < 0.6} {
            set clear 0
        }
    }
    list $plus $plus_layer [inside $plus_box [tiles::cmim::plate_box $plan [tiles::cmim::unit_at $plan 1 1]] 0.5] \
        $minus $minus_layer [inside $minus_box [dict get $drawn lead] 0.2] [expr {[box_distance $minus_box [dict get $drawn frame]] > 0.5}] \
        $dummy $dummy_layer [inside $dummy_box [dict get $drawn frame] 0.5] $clear
} {PLUS metal6 1 MINUS metal4 1 1 DUM metal5 1 1}

# the greatest MIM area cannot stand beside the other cells in one sign-off run (MIM.gR counts
# their sum), so it is drawn here and checked in DRC on its own
test cmim-18 {an array at the greatest MIM area has no DRC violation on its own} {
    set folder [file join build test cmim_area]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $root
    try {
        exec env TILE_BUILD=$folder magic -dnull -noconsole \
            -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
            tests/cases/cmim_area.tcl < /dev/null > [file join $folder magic.log] 2>@1
        set config [file join $folder cmim_area.toml]
        set channel [open $config w]
        puts $channel "include = \"signoff/tiles.limits.toml\"\n\n\[library\]\ncells = \[\"cmim_area\"\]"
        puts $channel "layout = \"$folder/{cell}.gds\"\nschematic = \"$folder/{cell}.spice\""
        puts $channel "\n\[\[bench\]\]\nname = \"mirror\"\ndeck = \"benches/mirror.sp\""
        close $channel
        set output [exec signoff run $config --only drc 2>@1]
    } finally {
        cd $here
    }
    list [regexp {PASS +drc +1 of 1 items passed} $output] [regexp {SIGNOFF PARTIAL} $output]
} {1 1}
