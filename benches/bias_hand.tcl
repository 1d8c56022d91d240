set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root design bias.tcl]

namespace eval bias_hand {
    variable names {ic_error reference_ua reference_term drop_q1_mv drop_qr_mv feed_q1_mv feed_qr_mv
        ib_q1_ua ib_qr_ua ib_q2_ua idd_bias_ma startup_v}
    variable sheets {tt 260.0 fast_cold 234.0 slow_hot 286.0}
    variable rhigh_sheet 1360.0
    variable supply 1.5
}

proc bias_hand::figures {folder corner} {
    variable names
    # signoff names the folder 27 or 27.0, as the run's grid wrote the temperature
    set logs [glob -nocomplain -directory $folder -- ${corner}_temp_27_vdd_1.5/run.log ${corner}_temp_27.0_vdd_1.5/run.log]
    if {[llength $logs] != 1} {
        error "no bias run at $corner, 27 C and 1.5 V in $folder, or more than one"
    }
    set log [lindex $logs 0]
    set channel [open $log]
    set text [read $channel]
    close $channel
    return [spice::figures $text $names]
}

# each figure beside its hand value, at tt, 27 C and 1.5 V
proc bias_hand::compare {design path tt fast_cold slow_hot} {
    variable sheets
    variable rhigh_sheet
    variable supply
    set units [expr {[dict get $design reference_units] * $bias::ratio}]
    set reference [dict get $design reference_units]
    set ic_q1 [expr {[dict get $design design_current] * (1 + [dict get $tt ic_error] / 100)}]
    set ic_qr [expr {1e-6 * [dict get $tt reference_ua]}]
    set ib_q1 [expr {1e-6 * $units * [dict get $tt ib_q1_ua]}]
    set ib_qr [expr {1e-6 * $reference * [dict get $tt ib_qr_ua]}]
    set rows {}

    # resistor corner: the reference current goes as one over rppd's sheet resistance
    foreach {corner figures} [list fast_cold $fast_cold slow_hot $slow_hot] {
        set hand [expr {[dict get $sheets tt] / [dict get $sheets $corner]}]
        set bench [expr {(1 + [dict get $figures reference_term] / 100) / (1 + [dict get $tt reference_term] / 100)}]
        lappend rows [list "reference at $corner over tt" $hand $bench 0.02]
    }

    # emitter path and its copy
    lappend rows [list "Q1's emitter drop (mV)" [expr {1e3 * ($ic_q1 + $ib_q1) * $path}] [dict get $tt drop_q1_mv] 0.02]
    lappend rows [list "QR's copy drop (mV)" [expr {1e3 * ($ic_qr + $ib_qr) * [bias::copy_resistance [dict get $design copy]]}] \
        [dict get $tt drop_qr_mv] 0.02]

    # base feed and QR's lead
    lappend rows [list "Q1's feed drop (mV)" [expr {1e3 * $ib_q1 * [circuit::rppd_resistance [dict get $design feed]]}] [dict get $tt feed_q1_mv] 0.02]
    lappend rows [list "QR's lead drop (mV)" [expr {1e3 * $ib_qr * [circuit::rppd_resistance [dict get $design lead]]}] [dict get $tt feed_qr_mv] 0.02]

    # supply: every branch in units of one core branch (five in the core, the VB2 network's output twice
    # because its sink mirrors it from VCC), the start-up's resistor and Q2's base
    set outputs $bias::outputs
    set unit [lindex [dict get $bias::core mirror] 0]
    set vb2 [expr {[tcl::mathop::* {*}[dict get $outputs vb2]] / double($unit)}]
    set branches [expr {[dict get $outputs qr] + 2 * $vb2 + [dict get $outputs helper] + 5}]
    lassign [dict get $bias::core startup_pullup] w l
    set startup [expr {($supply - [dict get $tt startup_v]) / ($rhigh_sheet * $l / $w)}]
    set q2 [expr {5e-6 * [dict get $tt ib_q2_ua]}]
    set hand [expr {1e3 * ($ic_qr * $branches / [dict get $outputs qr] + $startup + $q2)}]
    lappend rows [list "bias supply current (mA)" $hand [dict get $tt idd_bias_ma] 0.05]
    return $rows
}

proc bias_hand::disagreements {rows} {
    set failed {}
    foreach row $rows {
        lassign $row name hand bench tolerance
        if {![string is double -strict $hand] || ![string is double -strict $bench] || $hand == 0} {
            error "$name: '$hand' and '$bench' are not figures"
        }
        if {abs($bench / $hand - 1) > $tolerance} {
            lappend failed $name
        }
    }
    return $failed
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/bias_hand.tcl RUN_FOLDER"
        exit 1
    }
    if {[catch {
        set sizing [circuit::read_sizing [file join $root design sizing.tcl]]
        set folder [lindex $argv 0]
        set rows [bias_hand::compare [bias::design $sizing] [bias::emitter_resistance $sizing] \
            [bias_hand::figures $folder tt] [bias_hand::figures $folder fast_cold] [bias_hand::figures $folder slow_hot]]
        foreach row $rows {
            lassign $row name hand bench tolerance
            puts [format "%-32s hand %10.4f  bench %10.4f  within %.0f %%" $name $hand $bench [expr {100 * $tolerance}]]
        }
        set failed [bias_hand::disagreements $rows]
    } message]} {
        puts stderr "bias_hand: $message"
        exit 1
    }
    if {[llength $failed]} {
        puts stderr "bias_hand: the bench disagrees with the hand calculation on [join $failed {, }]"
        exit 1
    }
}
