# the checks of the procedure run again on the xschem netlist of the test schematic, whose
# figures must be those that the procedure recorded in the sizing
set here [file dirname [file normalize [info script]]]
source [file join $here procedure.tcl]

namespace eval verify {
    variable tolerance 0.01
}

proc verify::compare {recorded measured} {
    variable tolerance
    set misses {}
    dict for {corner row} $recorded {
        dict for {name value} $row {
            set now [dict get $measured $corner $name]
            if {abs($now - $value) > $tolerance} {
                lappend misses [format "%s %s %.3f dB against %.3f dB in the sizing" $corner $name $now $value]
            }
        }
    }
    return $misses
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh design/verify.tcl SIZING NETLIST"
        exit 1
    }
    lassign $argv sizing_file netlist
    set procedure::folder [file join $root build verify]
    if {[catch {
        if {![file exists $netlist]} {
            error "no netlist $netlist"
        }
        set design [circuit::read_sizing $sizing_file]
        dict set design netlist [file normalize $netlist]
        procedure::say "netlist [file tail $netlist], sizing [file tail $sizing_file]"
        foreach step {step6 step7 step8 summary} {
            set design [procedure::$step $design]
        }
        set misses [verify::compare [dict get [circuit::read_sizing $sizing_file] figures] [dict get $design figures]]
        if {[llength $misses]} {
            error "the netlist does not carry the sizing: [join $misses {; }]"
        }
        procedure::say "the netlist's figures at the three corners agree with the sizing within $verify::tolerance dB"
    } message]} {
        puts stderr "verify: $message"
        exit 1
    }
}
