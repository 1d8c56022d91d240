# writes lna_core.sch, lna_core.sym and lna_test.sch from the sizing that design/procedure.tcl chose
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tiles tiles.tcl]
source [file join $root design rf.tcl]
source [file join $root design spice.tcl]
source [file join $root design circuit.tcl]
source [file join $here parts.tcl]
namespace import parts::pins parts::ports parts::npn parts::cmim parts::rppd

# BANK is the pi network's middle node at the bank's output and BASE the centre of Q1's base
# strap: the bank-to-base route that joins them is drawn in lna, where the route model gives it
set core_ports {RFIN BANK BASE NB EMITTER COLLECTOR RFOUT VCC VB2 GND}
# NB_GND is the ground of NB's bypass, which the bench holds in the bias network's place; every
# ground route of the floorplan ends at GND, the block's ground point
set test_ports {RFIN RFOUT VCC VB2 NB NB_GND GND}

proc core {sizing} {
    set lines [concat [parts::header xschem/lna_schematic.tcl design/sizing.tcl] [ports $::core_ports]]
    for {set unit 0} {$unit < [dict get $sizing units]} {incr unit} {
        set x [expr {200 * ($unit % 10)}]
        set y [expr {120 * ($unit / 10)}]
        lappend lines {*}[npn Q1_$unit $x $y 1 MID BASE EMITTER]
    }
    set y [expr {120 * (([dict get $sizing units] + 9) / 10)}]
    dict with sizing {
        for {set unit 0} {$unit < [dict get $q2 units]} {incr unit} {
            lappend lines {*}[npn Q2_$unit [expr {200 * $unit}] $y [dict get $q2 nx] COLLECTOR VB2 MID]
        }
        set y [expr {$y + 160}]
        lappend lines {*}[cmim CEX 0 $y $cex BASE EMITTER]
        lappend lines {*}[cmim CM 200 $y $cm RFIN BANK]
        lappend lines {*}[cmim CMO 400 $y $cmo COLLECTOR RFOUT]
        lappend lines {*}[rppd RDAMP 600 $y $damping COLLECTOR VCC]
    }
    return "[join $lines \n]\n"
}

proc symbol {} {
    return "[join [parts::symbol $::core_ports] \n]\n"
}

# one spiral's series branch, as the kit's device, and its shunt network as C and R beside it
proc spiral {name x y geometry la lb} {
    set model [circuit::spiral $geometry]
    lassign $geometry kind w d
    set size [format "w=%.3fe-6\ns=%.3fe-6\nd=%.3fe-6\nnr_r=%d" $w $circuit::spiral_space $d [dict get $model turns]]
    set lines [list "C {$kind.sym} $x $y 0 0 {name=[string toupper $name]\nspiceprefix=X\n$size}"]
    set labels [list 0 -30 $la 0 30 $lb 30 30 GND]
    if {$kind eq "inductor3"} {
        lappend labels -40 0 [string toupper $name]_TAP
    }
    lappend lines {*}[pins $x $y $labels]
    set column 0
    foreach element [models::spiral::shunt_lines $model $name $la $lb GND] {
        lassign $element device plus minus value
        incr column
        set ex [expr {$x + 60 * $column}]
        set ey [expr {$y + 120}]
        if {[string index $device 0] eq "c"} {
            lappend lines "C {capa.sym} $ex $ey 0 0 {name=C[string range $device 1 end]\nvalue=$value\nm=1}"
        } else {
            lappend lines "C {res.sym} $ex $ey 0 0 {name=R[string range $device 1 end]\nvalue=$value\nm=1}"
        }
        lappend lines {*}[pins $ex $ey [list 0 -30 [string toupper $plus] 0 30 [string toupper $minus]]]
    }
    return $lines
}

# the series L and R of every route of the floorplan and each route's shunt, from the route model, in a
# row; the shunts go to GND, and a ground route's end at the ground point (node 0) is GND
proc routes {sizing x y} {
    set lines {}
    set column 0
    foreach element [models::routes::elements [circuit::stack] [circuit::routes $sizing] "" GND] {
        set words [split $element]
        lassign $words device plus minus value
        foreach node {plus minus} {
            if {[set $node] eq "0"} {
                set $node GND
            }
        }
        set value [join [lrange $words 3 end]]
        set ex [expr {$x + 80 * $column}]
        incr column
        set symbol [dict get {l ind.sym r res.sym c capa.sym} [string index $device 0]]
        lappend lines "C {$symbol} $ex $y 0 0 {name=[string toupper [string index $device 0]][string range $device 1 end]\nvalue=\"$value\"\nm=1}"
        lappend lines {*}[pins $ex $y [list 0 -30 [string toupper $plus] 0 30 [string toupper $minus]]]
    }
    return $lines
}

# lna_core's ports in the bench: the switch term before the bank, the routes and straps outside
set test_nets {RFIN CORE_IN BANK BJ BASE QB EMITTER QE COLLECTOR C}

proc test {sizing} {
    set lines [concat [parts::header xschem/lna_schematic.tcl design/sizing.tcl] [ports $::test_ports]]
    set place 0
    set labels {}
    foreach port $::core_ports {
        set net [expr {[dict exists $::test_nets $port] ? [dict get $::test_nets $port] : $port}]
        lappend labels -100 [expr {20 * $place}] $net
        incr place
    }
    lappend lines "C {lna_core.sym} 0 0 0 0 {name=x1}" {*}[pins 0 0 $labels]
    lappend lines "C {res.sym} 300 0 0 0 {name=RSWITCH\nvalue=[dict get $sizing switch_resistance]\nm=1}" \
        {*}[pins 300 0 {0 -30 RFIN 0 30 CORE_IN}]
    set y 300
    foreach {name la lb} {lm LM_PIN LM_GND lc LC_PIN NB le LE_PIN LE_GND lload VCC LLOAD_PIN lmo LMO_PIN GND} {
        lappend lines {*}[spiral $name 0 $y [dict get $sizing $name] $la $lb]
        incr y 300
    }
    lappend lines {*}[routes $sizing 600 300]
    return "[join $lines \n]\n"
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh xschem/lna_schematic.tcl SIZING ?FOLDER?"
    exit 1
}
set folder [expr {[llength $argv] == 2 ? [lindex $argv 1] : $here}]
if {[catch {
    set sizing [circuit::read_sizing [lindex $argv 0]]
    foreach {file text} [list lna_core.sch [core $sizing] lna_core.sym [symbol] lna_test.sch [test $sizing]] {
        file mkdir $folder
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
} message]} {
    puts stderr "lna_schematic: $message"
    exit 1
}
