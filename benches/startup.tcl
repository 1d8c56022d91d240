set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root design spice.tcl]
source [file join $here soa.tcl]

namespace eval startup {
    variable supply 1.35
    # Q1's current must stay within this share of its operating point
    variable band 0.01
    variable ramps {1e-6 1e-3}
    # the locked extremes, and the crossings where start-up is hardest: least headroom, and a start-up
    # device that may not let go
    variable corners {
        slow_hot {hbt hbt_wcs cap cap_wcs res res_wcs mos mos_ss temperature 85}
        fast_cold {hbt hbt_bcs cap cap_bcs res res_bcs mos mos_ff temperature 0}
        slow_cold {hbt hbt_wcs cap cap_wcs res res_wcs mos mos_ss temperature 0}
        fast_hot {hbt hbt_bcs cap cap_bcs res res_bcs mos mos_ff temperature 85}
    }
}

proc startup::deck {corner ramp netlist} {
    variable corners
    variable supply
    set settings [dict get $corners $corner]
    set lines [list "start-up of the bias network, $corner, VCC to $supply V in $ramp s" \
        ".lib cornerHBT.lib [dict get $settings hbt]" ".lib cornerCAP.lib [dict get $settings cap]" \
        ".lib cornerRES.lib [dict get $settings res]" ".lib cornerMOSlv.lib [dict get $settings mos]" \
        ".temp [dict get $settings temperature]" ".option rshunt=1e12" ".include $netlist"]
    set stop [expr {3 * $ramp + 2e-6}]
    foreach line [soa::circuit $supply] {
        regsub "^vbias vcc 0 $supply\$" $line "vbias vcc 0 dc $supply pwl(0 0 $ramp $supply)" line
        # the seed of the operating point has no place in a run that starts from zero
        if {![string match .nodeset* $line]} {
            lappend lines $line
        }
    }
    lappend lines .control "tran [expr {$stop / 2000}] $stop 0 [expr {$stop / 2000}] uic" \
        "wrdata current.txt i(vic)" "let ic_end = i(vic)\[length(i(vic)) - 1\]" "print ic_end" \
        "op" "let ic_op = i(vic)" "print ic_op" .endc .end
    return $lines
}

# the first time after which the current stays inside the band around its operating point
proc startup::settling {text operating} {
    variable band
    if {![string is double -strict $operating] || $operating <= 0} {
        error "operating current '$operating' is not a positive number"
    }
    set last ""
    set count 0
    set settled ""
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] ||
            ![string is double -strict [lindex $line 1]]} {
            error "waveform line '$line' is not a time and a current"
        }
        lassign $line time current
        if {$last ne "" && $time < $last} {
            error "waveform time $time runs backwards"
        }
        set last $time
        incr count
        if {abs($current / $operating - 1) > $band} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $time
        }
    }
    if {$count < 2} {
        error "the waveform holds $count points"
    }
    if {$settled eq ""} {
        error "the current ends outside [expr {100 * $band}] % of its operating point"
    }
    return $settled
}

proc startup::run {netlist folder} {
    variable ramps
    variable corners
    set jobs {}
    foreach corner [dict keys $corners] {
        foreach ramp $ramps {
            lappend jobs [list [file join $folder $corner-$ramp] startup [deck $corner $ramp $netlist] {ic_end ic_op}]
        }
    }
    set results {}
    foreach job $jobs figures [spice::run_all $jobs 2] {
        lassign $job run
        set channel [open [file join $run current.txt]]
        set text [read $channel]
        close $channel
        set settled [settling $text [dict get $figures ic_op]]
        lappend results [list [file tail $run] $settled [dict get $figures ic_end] [dict get $figures ic_op]]
    }
    return $results
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/startup.tcl NETLIST FOLDER"
        exit 1
    }
    if {[catch {startup::run [file normalize [lindex $argv 0]] [file normalize [lindex $argv 1]]} results]} {
        puts stderr "startup: $results"
        exit 1
    }
    puts [format "%-22s %12s %14s %14s" case settled "Ic at end (mA)" "Ic at op (mA)"]
    foreach result $results {
        lassign $result case settled end operating
        puts [format "%-22s %9.3f us %14.4f %14.4f" $case [expr {$settled * 1e6}] [expr {$end * 1e3}] [expr {$operating * 1e3}]]
    }
}
