set here [file dirname [file normalize [info script]]]
source [file join $here parts.tcl]

# split ports: reference (A) units on IN, BR and ER, output (B) units on OUT, BO and EO; the end
# dummies have every terminal on SUB, which LVS drops, and are left out because the kit's
# self-heating model meets a NaN on an npn13G2 with no terminal apart
proc schematic {cell nx order} {
    if {![regexp {^D[AB]+D$} $order] || ![string match *A* $order] || ![string match *B* $order]
            || ![string is integer -strict $nx] || $nx < 1 || $nx > 10} {
        error "mirror schematic: order '$order' or Nx '$nx' is not one the mirror tile draws"
    }
    set lines [concat [parts::header xschem/mirror_schematic.tcl "$cell $nx $order"] \
        [parts::ports {IN OUT BR BO ER EO SUB}]]
    set counts {A 0 B 0}
    set column 0
    foreach role [split [string range $order 1 end-1] {}] {
        set x [expr {160 * ($column % 20)}]
        set y [expr {160 * ($column / 20)}]
        set nets [expr {$role eq "A" ? {IN BR ER} : {OUT BO EO}}]
        lappend lines {*}[parts::npn Q$role[dict get $counts $role] $x $y $nx {*}$nets SUB]
        dict incr counts $role
        incr column
    }
    return "[join $lines \n]\n"
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh xschem/mirror_schematic.tcl CELL NX ORDER"
    exit 1
}
lassign $argv cell nx order
if {[catch {schematic $cell $nx $order} text]} {
    puts stderr $text
    exit 1
}
set channel [open [file join $here $cell.sch] w]
puts -nonewline $channel $text
close $channel
