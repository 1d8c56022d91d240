set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root design bias.tcl]
source [file join $here parts.tcl]
namespace import parts::*

set iref_ports {VCC GND IQR IVB IHELP VA}
# GNB is the ground of NB's bypass, which leaves the cell on a pin of its own for its ground route
set bias_ports {VCC GND NB GNB QB QC QE VB2}

proc place {column row} {
    return [list [expr {160 * $column}] [expr {160 * $row}]]
}

proc pmos {name column row size d g s} {
    return [parts::mos pmos $name {*}[place $column $row] $size $d $g $s VCC]
}

proc nmos {name column row size d g s} {
    return [parts::mos nmos $name {*}[place $column $row] $size $d $g $s GND]
}

proc branch {size count} {
    lassign $size w l
    return [list [expr {$w * $count}] $l $count]
}

proc iref {} {
    set core $bias::core
    set lines [concat [parts::header xschem/bias_schematic.tcl design/bias.tcl] [ports $::iref_ports]]
    dict with core {}
    set unit $mirror

    # core branches
    lappend lines {*}[pmos MPA 0 0 $unit MA PG VCC] {*}[pmos MCA 0 1 $unit VA VCP MA]
    lappend lines {*}[pmos MPB 1 0 $unit MB PG VCC] {*}[pmos MCB 1 1 $unit B VCP MB]
    for {set i 0} {$i < $qa} {incr i} {
        lappend lines {*}[npn QA$i {*}[place $i 3] 1 VA VA GND]
    }
    for {set i 0} {$i < $qb} {incr i} {
        lappend lines {*}[npn QB$i {*}[place [expr {$i % 8}] [expr {4 + $i / 8}]] 1 BQ BQ GND]
    }
    lappend lines {*}[rppd R1A {*}[place 2 2] $r1 VA GND] {*}[rppd R1B {*}[place 3 2] $r1 B GND]
    lappend lines {*}[rppd R2 {*}[place 4 2] $r2 B BQ]

    # error amplifier and its tail
    lappend lines {*}[nmos M1 5 1 $pair D1 B S] {*}[nmos M2 6 1 $pair PG VA S]
    lappend lines {*}[pmos M3 5 0 $load D1 D1 VCC] {*}[pmos M4 6 0 $load PG D1 VCC]
    lappend lines {*}[nmos MT 7 2 $tail S NB GND] {*}[pmos MPT 7 0 $unit NB PG VCC] {*}[nmos MNB 8 2 $tail NB NB GND]

    # cascode bias
    lappend lines {*}[nmos MCN 9 2 $tail VCP NB GND] {*}[pmos MCD 9 0 $cascode_bias VCP VCP VCC]

    # start-up: held on until QA's junctions conduct
    lappend lines {*}[parts::resistor rhigh RS {*}[place 10 0] $startup_pullup VCC ST]
    for {set i 0} {$i < $startup_sense} {incr i} {
        lappend lines {*}[npn QS$i {*}[place [expr {10 + $i % 4}] [expr {2 + $i / 4}]] 1 ST VA GND]
    }
    lappend lines {*}[nmos MS 11 1 $startup_switch PG ST GND]

    # outputs
    set outputs $bias::outputs
    set count [dict get $outputs qr]
    lappend lines {*}[pmos MPO 12 0 [branch $unit $count] MO PG VCC] {*}[pmos MCO 12 1 [branch $unit $count] IQR VCP MO]
    lassign [dict get $outputs vb2] count w
    set size [list [expr {$w * $count}] [lindex $unit 1] $count]
    lappend lines {*}[pmos MPV 13 0 $size MV PG VCC] {*}[pmos MCV 13 1 $size IVB VCP MV]
    set count [dict get $outputs helper]
    lappend lines {*}[pmos MPH 14 0 [branch $unit $count] MH PG VCC] {*}[pmos MCH 14 1 [branch $unit $count] IHELP VCP MH]
    return $lines
}

proc bias {design} {
    set lines [concat [parts::header xschem/bias_schematic.tcl "design/bias.tcl and design/sizing.tcl"] [ports $::bias_ports]]
    lappend lines "C {iref.sym} 0 0 0 0 {name=xref}"
    set number 0
    set labels {}
    foreach port $::iref_ports {
        lappend labels -100 [expr {20 * $number}] [dict get {VCC VCC GND GND IQR VCR IVB VD IHELP VBR VA VA} $port]
        incr number
    }
    lappend lines {*}[pins 0 0 $labels]

    # QR among Q1; the layout's end dummies have every terminal on GND, which LVS drops, and are left out
    # here because the kit's self-heating model meets a NaN on an npn13G2 with no terminal apart
    set reference [dict get $design reference_units]
    set order [string range [tiles::mirror::interleave $reference [expr {$reference * $bias::ratio}]] 1 end-1]
    set column 0
    set q1 0
    set qr 0
    foreach role [split $order {}] {
        incr column
        set x [place [expr {$column % 20}] [expr {7 + $column / 20}]]
        if {$role eq "A"} {
            lappend lines {*}[npn QR$qr {*}$x 1 VCR QRB QRE]
            incr qr
        } else {
            lappend lines {*}[npn Q1_$q1 {*}$x 1 QC QB QE]
            incr q1
        }
    }

    # emitter copy, feed and QR's base lead
    lappend lines {*}[parts::resistor rsil RCOPY {*}[place 0 12] [dict get $design copy] QRE GND]
    lappend lines {*}[rppd RFEED {*}[place 1 12] [dict get $design feed] VBR NB]
    lappend lines {*}[rppd RLEAD {*}[place 2 12] [dict get $design lead] VBR QRB]

    # base-current helper: QR's collector sets VBR one source follower up
    lappend lines {*}[parts::mos pmos MHELP {*}[place 3 12] $bias::helper GND VCR VBR VBR]

    # VB2 network
    set sink $bias::vb2_sink
    lappend lines {*}[nmos MVD 4 12 [dict get $sink diode] VD VD GND] {*}[nmos MVS 5 12 [dict get $sink sink] VS VD GND]
    lappend lines {*}[nmos MVC 5 11 [dict get $sink cascode] VB2 VA VS]
    lappend lines {*}[rppd RVB2 {*}[place 6 12] [dict get $sink resistor] VCC VB2]

    # bypass
    set column 7
    foreach {node bypass} $bias::bypass {
        lassign $bypass count capacitance
        set side [circuit::cmim_side $capacitance]
        for {set i 0} {$i < $count} {incr i} {
            lappend lines {*}[cmim C[string toupper $node]$i {*}[place $column 12] $side [string toupper $node] \
                [dict get $bias::bypass_ground $node]]
            incr column
        }
    }
    return $lines
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh xschem/bias_schematic.tcl SIZING ?FOLDER?"
    exit 1
}
set folder [expr {[llength $argv] == 2 ? [lindex $argv 1] : $here}]
if {[catch {
    set design [bias::design [circuit::read_sizing [lindex $argv 0]]]
    parts::write $folder [list iref.sch [iref] iref.sym [parts::symbol $iref_ports] \
        bias.sch [bias $design] bias.sym [parts::symbol $bias_ports]]
} message]} {
    puts stderr "bias_schematic: $message"
    exit 1
}
