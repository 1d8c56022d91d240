source [file join [file dirname [file normalize [info script]]] .. tiles tiles.tcl]
source [file join [file dirname [file normalize [info script]]] mirror_wiring.tcl]

namespace eval pair_hand {
    # the pair bench's operating point: 0.1 mA per emitter, both sides of every size
    variable emitter_current 0.1e-3
    variable temperature 27
    # emission coefficient nf and emitter resistance re x 4 / Nx of the kit's npn13G2 model
    variable emission 1.018
    variable emitter_resistance 7.13
    variable tolerance 0.05
    variable floor 0.02
    variable cells {
        pair_s {nx 1 suffix s}
        pair_l {nx 4 suffix l}
    }
}

proc pair_hand::figures {path} {
    if {![file readable $path]} {
        error "no simulator log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(ic[12]_[sl]|vos_[sl])\s*=\s*(\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "$path gives $name the value '$value', which is not a number"
            }
            dict set result $name $value
        }
    }
    return $result
}

# at zero input the split follows the area ratio, and balancing it takes nf Vt plus the
# ohmic drop Ic re of each unit, both times the same logarithm
proc pair_hand::hand_offset {ic1 ic2 nx} {
    variable emitter_current
    variable temperature
    variable emission
    variable emitter_resistance
    foreach {name value} [list "side A current" $ic1 "side B current" $ic2] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name '$value' is not a positive number"
        }
    }
    tiles::integer "npn13G2 Nx" $nx 1 10
    set thermal [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
    set drop [expr {$emitter_current * $nx * $emitter_resistance * 4.0 / $nx}]
    return [expr {-1000.0 * ($emission * $thermal + $drop) * log(double($ic1) / $ic2)}]
}

proc pair_hand::agrees {hand bench} {
    variable tolerance
    variable floor
    foreach {name value} [list "hand offset" $hand "bench offset" $bench] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    return [expr {abs($bench - $hand) <= $tolerance * abs($hand) + $floor}]
}

# rows of sample, cell, hand and bench offset from the sample folders of one mismatch run
proc pair_hand::rows {folder} {
    variable cells
    set samples [lsort -dictionary [glob -nocomplain -directory $folder -type d tt_sample_*]]
    if {![llength $samples]} {
        error "no tt sample in $folder"
    }
    set rows {}
    foreach sample $samples {
        set values [figures [file join $sample run.log]]
        dict for {cell row} $cells {
            set suffix [dict get $row suffix]
            foreach name [list ic1_$suffix ic2_$suffix vos_$suffix] {
                if {![dict exists $values $name]} {
                    error "[file tail $sample] prints no $name"
                }
            }
            set hand [hand_offset [dict get $values ic1_$suffix] [dict get $values ic2_$suffix] [dict get $row nx]]
            lappend rows [list [file tail $sample] $cell $hand [dict get $values vos_$suffix]]
        }
    }
    return $rows
}

# the row whose bench offset lies furthest from its hand value
proc pair_hand::worst {rows} {
    if {![llength $rows]} {
        error "no sample to compare"
    }
    set result {}
    set largest -1.0
    foreach row $rows {
        lassign $row sample cell hand bench
        set difference [expr {abs($bench - $hand)}]
        if {$difference > $largest} {
            set largest $difference
            set result $row
        }
    }
    return $result
}

proc pair_hand::main {folder strap_cells} {
    set rows [rows $folder]
    set failed {}
    foreach row $rows {
        lassign $row sample cell hand bench
        if {![agrees $hand $bench]} {
            lappend failed "$cell $sample"
        }
    }
    lassign [worst $rows] sample cell hand bench
    puts [format "pair offset over %d samples: worst %s %s, hand %+.4f mV, bench %+.4f mV" \
        [llength $rows] $cell $sample $hand $bench]

    # systematic offset of the drawn emitter strap, which extraction leaves out, and the worst
    # density at the rated current, for every pair cell named
    set sheet [tiles::network::sheet [models::stack::kit_path]]
    variable emitter_current
    foreach cell $strap_cells {
        set description [tiles::mirror::read_description [file join build pcell $cell.wiring]]
        set offset [tiles::pair::wiring_offset [dict get $description units] [dict get $description elements] \
            $sheet [expr {$emitter_current * [dict get $description nx]}] [dict get $description ports]]
        puts [format "%s emitter strap offset: %+.2f uV at %.1f mA per emitter" $cell [expr {$offset * 1e6}] \
            [expr {$emitter_current * 1e3}]]
        puts [mirror_wiring::density_line $cell $description]
    }

    if {[llength $failed]} {
        puts "pair hand calculation disagrees with the bench: [join $failed {, }]"
        exit 1
    }
    puts "pair hand calculation agrees with the bench in every sample"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh benches/pair_hand.tcl FOLDER_OF_THE_PAIR_MISMATCH_RUN PAIR_CELL..."
        exit 1
    }
    if {[catch {pair_hand::main [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "pair hand check failed: $message"
        exit 1
    }
}
