package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root benches soa.tcl]

set soa_cases [file join $root tests cases]
set soa_header [file join $soa_cases soa_header.sp]
set soa_folder [file join $root build test soa]
file delete -force $soa_folder

# pairs over the limit, split by device kind
proc soa_over_by_kind {result} {
    set counts [dict create mos 0 npn 0]
    foreach pair [dict get $result pairs] {
        lassign $pair device name volts
        if {$volts > 1.6} {
            dict incr counts [expr {$name in {vce vbe vbc} ? "npn" : "mos"}]
        }
    }
    return $counts
}

proc soa_measure {case vdd} {
    global soa_cases soa_header soa_folder
    soa::measure $soa_header [file join $soa_cases $case.sp] [file join $soa_folder $case-$vdd] $vdd
}

set soa_netlist {
* reference and bias
.SUBCKT iref VCC GND OUT params: scale=1
XM4 PG PG VCC VCC sg13_lv_pmos w={ 2u * scale }
+ l = 0.5u ng=1 m=1
XR1 PG GND GND rppd w=0.5e-6 l=20e-6 m=1 b=0
XM5 OUT PG VCC VCC sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ; mirror output
.ENDS iref

.subckt bias VCC GND NB QB QC QE VB2
Xiref VCC GND REF iref scale=2
XQR REF REF GND GND npn13G2 Nx=1
XC1 VB2 GND cap_cmim w=5e-6 l=5e-6 m=1
XQ1 QC QB QE GND npn13G2 Nx=1
.ends
}

test soa-1 {instances inside instances get hierarchical names, and ports take the net they are joined to} {
    set devices [soa::flatten "$soa_netlist\nxb vcc 0 nb qb qc qe vb2 bias"]
    lmap device $devices {list [dict get $device name] [dict get $device cell] [dict get $device terminals]}
} {{xb.xiref.xm4 sg13_lv_pmos {d xb.xiref.pg g xb.xiref.pg s vcc b vcc}} {xb.xiref.xm5 sg13_lv_pmos {d xb.ref g xb.xiref.pg s vcc b vcc}} {xb.xqr npn13g2 {c xb.ref b xb.ref e 0 bn 0}} {xb.xq1 npn13g2 {c qc b qb e qe bn 0}}}

test soa-2 {comments, continuation lines, spaced parameters and gnd are read as ngspice reads them} {
    set text "* comment\nXA D G S GND SG13_LV_NMOS w = 1u\n* between\n+ l={0.13u * 2} ng=1\nR1 D 0 1k\n.end\nXB D G S B nothing"
    set device [lindex [soa::flatten $text] 0]
    list [llength [soa::flatten $text]] [dict get $device name] [dict get $device terminals]
} {1 xa {d d g g s s b 0}}

test soa-3 {a netlist that instantiates an unknown subcircuit fails} {
    set text [soa::read_file [file join $soa_cases soa_unknown.sp]]
    refused {soa::flatten "$text\nxb vcc 0 nb 0 qb qc qe vb2 bias"} "xb.xmissing is an instance of unknown subcircuit 'divider'"
} refused

test soa-4 {an instance with the wrong number of nodes fails} {
    list [refused {soa::flatten "$soa_netlist\nxb vcc 0 nb qb qc qe bias"} "xb gives 6 nodes to subcircuit bias, *"] \
        [refused {soa::flatten "xq1 c b e npn13G2 Nx=1"} "xq1 gives 3 nodes to npn13g2, *"]
} {refused refused}

test soa-5 {a netlist without an sg13_lv device or without an npn13G2 fails} {
    set mos [soa::flatten "xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u"]
    set npn [soa::flatten "xq1 c b 0 0 npn13G2 Nx=1"]
    list [refused {soa::require $mos ""} "the netlist has no npn13G2"] \
        [refused {soa::require $npn ""} "the netlist has no sg13_lv device"] \
        [refused {soa::require [concat $mos $npn] xb.} "the netlist has no sg13_lv device"] \
        [soa::require [concat $mos $npn] ""]
} {refused refused refused {}}

test soa-6 {node voltages are read between the deck's markers, with or without v()} {
    set text "vcc = 9.9\nsoa nodes begin\nvcc = 1.650000e+00\nxb.xiref.pg = 6.579696e-01\nv(QC) = -2.5e-3\nsoa nodes end\nqe = 7"
    soa::voltages $text
} {vcc 1.650000e+00 xb.xiref.pg 6.579696e-01 qc -2.5e-3}

test soa-7 {a garbled or unfinished node-voltage block and an empty output fail} {
    list [refused {soa::voltages "soa nodes begin\nvcc = 1.65\nqc = 9.1o7e-01\nsoa nodes end"} \
            "node voltage line 'qc = 9.1o7e-01' is not 'name = number'"] \
        [refused {soa::voltages "soa nodes begin\nvcc = 1.65\nError: no vectors\nsoa nodes end"} \
            "node voltage line 'Error: no vectors'*"] \
        [refused {soa::voltages "soa nodes begin\nvcc = nan\nsoa nodes end"} "node voltage line 'vcc = nan'*"] \
        [refused {soa::voltages "soa nodes begin\nvcc = 1.65"} "*cut short"] \
        [refused {soa::voltages "soa nodes begin\nsoa nodes end"} "*lists no node voltage"] \
        [refused {soa::voltages ""} "no node voltages in the ngspice output"]
} {refused refused refused refused refused refused}

test soa-8 {a device terminal whose node voltage is missing fails} {
    set devices [soa::flatten "xm1 d g s 0 sg13_lv_nmos w=1u l=0.13u"]
    refused {soa::pair_voltages $devices {d 1.2 g 0.8}} "no voltage for node s at terminal s of xm1"
} refused

test soa-9 {every sg13_lv pair and every npn13G2 pair is taken as an absolute value} {
    set devices [soa::flatten "xm1 d g s b sg13_lv_pmos w=1u l=0.13u\nxq1 c bb e 0 npn13G2 Nx=1"]
    set voltages {d 0.2 g 0.5 s 1.65 b 1.65 c 0.3 bb 0.8 e 0.1}
    lmap pair [soa::pair_voltages $devices $voltages] {
        list [lindex $pair 0] [lindex $pair 1] [format %.2f [lindex $pair 2]]
    }
} {{xm1 vds 1.45} {xm1 vgs 1.15} {xm1 vgd 0.30} {xm1 vdb 1.45} {xm1 vsb 0.00} {xm1 vgb 1.15} {xq1 vce 0.20} {xq1 vbe 0.70} {xq1 vbc 0.50}}

test soa-10 {a pair just past 1.6 V counts, one just below or at it does not} {
    list [soa::over {{xm1 vds 1.59}} 1.6] [soa::over {{xm1 vds 1.6}} 1.6] [soa::over {{xm1 vds 1.61}} 1.6] \
        [soa::over {{xm1 vds 1.61} {xq1 vce 1.59} {xq1 vbc 1.65}} 1.6]
} {0 0 1 2}

test soa-11 {the worst pair is found with the greater value first and last} {
    list [soa::worst {{xb.xiref.xm4 vds 1.62} {xb.xq1 vce 0.9} {xq2_0 vbe 0.7}}] \
        [soa::worst {{xq2_0 vbe 0.7} {xb.xq1 vce 0.9} {xb.xiref.xm4 vds 1.62}}] \
        [refused {soa::worst {}} "no terminal pair to judge"]
} {{xb.xiref.xm4 vds 1.62} {xb.xiref.xm4 vds 1.62} refused}

set soa_message "Instance: q.xb.xq1.qnpn13g2 Model: xb.xq1:npn13g2_nx_vbic |Vce|=1.9 has exceeded Vce_max=1.6"
set soa_resistor "OSDI(debug) n.xb.xr1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax"

test soa-12 {safe-operating messages are counted at 0, 1 and 2} {
    set second "Instance: q.xq2_0.qnpn13g2 Model: xq2_0:npn13g2_nx_vbic |Vbe|=1.7 has exceeded Vbe_max=1.6"
    list [soa::messages "Using SPARSE 1.3\nNo. of Data Rows : 1"] [soa::messages "note\n$soa_message\n"] \
        [soa::messages "$soa_message\n$second"]
} {{warnings 0 resistors 0} {warnings 1 resistors 0} {warnings 2 resistors 0}}

test soa-13 {messages of the OSDI resistors are counted apart, never as warnings} {
    list [soa::messages "$soa_resistor\n$soa_resistor"] [soa::messages "$soa_resistor\n$soa_message"]
} {{warnings 0 resistors 2} {warnings 1 resistors 1}}

test soa-14 {an operating point that failed, or a print that found no vector, fails} {
    list [refused {soa::failures "Note: Starting source stepping\nop simulation(s) aborted"} "ngspice reported 'op simulation(s) aborted'"] \
        [refused {soa::failures " Reference value :  0.00000e+00Error: no such vector qc"} "ngspice reported*"] \
        [refused {soa::failures "DC solution failed -"} "ngspice reported*"] \
        [soa::failures "Warning: singular matrix:  check node x\nNote: True gmin stepping completed\n$soa_message"]
} {refused refused refused {}}

test soa-15 {the deck holds the header, the netlist, warn=1 and the bias bench's circuit at the supply} {
    set deck [soa::deck /a/header.spice /a/cells.spice [soa::circuit 1.65]]
    set lines [split $deck \n]
    list [lindex $lines 0] [expr {".include \"/a/header.spice\"" in $lines}] [expr {".include \"/a/cells.spice\"" in $lines}] \
        [expr {".option warn=1 maxwarns=10000" in $lines}] [expr {"vbias vcc 0 1.65" in $lines}] \
        [expr {"vsupply vcc supply 0" in $lines}] [expr {"xdut vcc 0 nb 0 qb qc qe vb2 bias" in $lines}] \
        [llength [lsearch -all $lines "xq2_* supply vb2 cascode 0 npn13G2 Nx=10"]] \
        [llength [lsearch -all $lines "r* tc1=0.00353"]] [lsearch -all $lines "*{vdd}*"] [llength [lsearch -all $lines ".control"]] [lsearch -all $lines "*ic_error*"] \
        [lsearch -inline $lines ".nodeset *"] [lsearch -all $lines ".dc *"]
} {{soa bench of bias} 1 1 1 1 1 1 5 5 {} 1 {} {.nodeset v(xdut.vcr)=0.400 v(xdut.vbr)=0.750} {}}

test soa-15b {a bench deck without a control section or without the cell fails} {
    set folder [file join $soa_folder decks]
    file mkdir $folder
    set open [file join $folder open.sp]
    set channel [open $open w]
    puts $channel "title\nxdut vcc 0 nb qb qc qe vb2 bias\nvbias vcc 0 {vdd}"
    close $channel
    set other [file join $folder other.sp]
    set channel [open $other w]
    puts $channel "title\nxb vcc 0 nb qb qc qe vb2 bias\n.control\nop\n.endc"
    close $channel
    list [refused {soa::circuit 1.65 $open} "*open.sp has no .control section"] \
        [refused {soa::circuit 1.65 $other} "*other.sp places no xdut"] \
        [refused {soa::circuit 1.65 [file join $folder none.sp]} "*none.sp does not exist"]
} {refused refused refused}

test soa-16 {one sg13_lv_nmos and one npn13G2 across 1.65 V both count} {
    set result [soa_measure soa_across 1.65]
    list [soa_over_by_kind $result] [dict get $result ngspice_warnings] [dict get $result pair_voltages_over] \
        [dict get $result warnings] [format %.3f [dict get $result worst_voltage]] [dict get $result worst_device]
} {{mos 3 npn 2} 1 5 6 1.650 xdut.xiref.xm1}

test soa-17 {an sg13_lv_nmos drain at 1.59 V passes and at 1.61 V counts, though ngspice warns of neither} {
    set below [soa_measure soa_nmos 1.59]
    set above [soa_measure soa_nmos 1.61]
    list [dict get $below warnings] [soa_over_by_kind $above] [dict get $above ngspice_warnings] [dict get $above warnings] \
        [dict get $above worst_device] [dict get $above worst_pair]
} {0 {mos 3 npn 0} 0 3 xdut.xstress.xm1 vds}

test soa-18 {an npn13G2 collector at 1.59 V passes and at 1.61 V counts, with the ngspice message} {
    set below [soa_measure soa_npn 1.59]
    set above [soa_measure soa_npn 1.61]
    list [dict get $below warnings] [dict get $below ngspice_warnings] [soa_over_by_kind $above] \
        [dict get $above ngspice_warnings] [dict get $above warnings] [dict get $above worst_device]
} {0 0 {mos 0 npn 2} 1 3 xdut.xstress.xq3}

test soa-19 {an operating point that does not converge fails} {
    refused {soa_measure soa_loop 1.65} "ngspice reported *"
} refused

test soa-20 {a missing header, netlist, simulator or PDK, or a garbled supply, fails} {
    set netlist [file join $soa_cases soa_across.sp]
    set folder [file join $soa_folder missing]
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) [file join $root build nokit]
    set kit [refused {soa::simulate [file join $soa_folder nokit] soa} "the PDK has no *nokit*"]
    unset env(PDK_ROOT)
    array set env $saved
    list [refused {soa::measure [file join $soa_cases none.sp] $netlist $folder 1.65} "*none.sp does not exist"] \
        [refused {soa::measure $soa_header [file join $soa_cases none.sp] $folder 1.65} "*none.sp does not exist"] \
        [refused {soa::measure $soa_header $netlist $folder 1.6.5} "supply '1.6.5' is not a positive number"] \
        [refused {soa::simulate $folder soa ngspice_absent} "ngspice_absent is not installed"] $kit
} {refused refused refused refused refused}

test soa-21 {run as a command, the script prints its figures, and a netlist it cannot read exits non-zero} {
    set script [file join $root benches soa.tcl]
    set folder [file join $soa_folder command]
    set output [exec env SIGNOFF_HEADER=$soa_header SIGNOFF_NETLIST=[file join $soa_cases soa_across.sp] \
        SIGNOFF_DIR=$folder SIGNOFF_VDD=1.65 SIGNOFF_CORNER=tt SIGNOFF_TEMP=27 [info nameofexecutable] $script]
    set status [catch {exec env SIGNOFF_HEADER=$soa_header SIGNOFF_NETLIST=[file join $soa_cases soa_unknown.sp] \
        SIGNOFF_DIR=$folder SIGNOFF_VDD=1.65 [info nameofexecutable] $script} message]
    set unset [catch {exec env -u SIGNOFF_NETLIST SIGNOFF_HEADER=$soa_header SIGNOFF_DIR=$folder SIGNOFF_VDD=1.65 \
        [info nameofexecutable] $script} unset_message]
    list [split $output \n] $status [string match "soa bench failed: *unknown subcircuit 'divider'*" $message] \
        $unset [string match "soa bench failed: SIGNOFF_NETLIST is not set*" $unset_message]
} {{{warnings = 6} {ngspice_warnings = 1} {pair_voltages_over = 5} {resistor_messages = 0} {worst_voltage = 1.6500} {worst device: xdut.xiref.xm1 vds}} 1 1 1 1}
