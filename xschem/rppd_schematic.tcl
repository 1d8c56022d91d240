# writes xschem/rppd_s.sch and xschem/rppd_l.sch: tclsh xschem/rppd_schematic.tcl

proc resistor {name x p m} {
    return [list "C {sg13g2_pr/rppd.sym} $x 0 0 0 {name=$name\nw=2e-6\nl=4e-6\nmodel=rppd\nbody=SUB\nspiceprefix=X\nb=0\nm=1}" \
        "C {lab_pin.sym} $x -30 0 0 {name=l${name}p lab=$p}" \
        "C {lab_pin.sym} $x 30 0 0 {name=l${name}m lab=$m}"]
}

proc schematic {count} {
    set lines [list {v {xschem version=3.4.5 file_version=1.2}} {G {}} {K {}} {V {}} {S {}} {E {}} \
        "T {written by xschem/rppd_schematic.tcl} -120 -220 0 0 0.3 0.3 {}"]

    # dummies at both ends with both terminals on SUB, the active chain from A to B between them
    set nets [list A]
    for {set index 1} {$index < $count} {incr index} {
        lappend nets n$index
    }
    lappend nets B
    lappend lines {*}[resistor RD1 0 SUB SUB]
    for {set index 0} {$index < $count} {incr index} {
        lappend lines {*}[resistor R[expr {$index + 1}] [expr {120 * ($index + 1)}] \
            [lindex $nets $index] [lindex $nets $index+1]]
    }
    lappend lines {*}[resistor RD2 [expr {120 * ($count + 1)}] SUB SUB]

    foreach port {A B SUB} number {1 2 3} {
        lappend lines "C {iopin.sym} -120 [expr {-180 + 30 * $number}] 0 1 {name=p$number lab=$port}"
    }
    return "[join $lines \n]\n"
}

set folder [file dirname [file normalize [info script]]]
foreach {cell count} {rppd_s 2 rppd_l 8} {
    set channel [open [file join $folder $cell.sch] w]
    puts -nonewline $channel [schematic $count]
    close $channel
}
