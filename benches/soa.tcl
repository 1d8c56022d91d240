namespace eval soa {
    variable here [file dirname [file normalize [info script]]]
    # the cell sits in the bias bench's own circuit, read from its deck
    variable bench {
        cell bias
        instance xdut
        limit 1.6
        maxwarns 10000
        nodeset {xdut.vcr 0.4 xdut.vbr 0.75}
    }

    # kit subcircuits, passives placed but not measured
    variable kit {
        sg13_lv_nmos {kind mos terminals {d g s b}}
        sg13_lv_pmos {kind mos terminals {d g s b}}
        npn13g2 {kind npn terminals {c b e bn}}
        rppd {kind passive terminals {1 2 bn}}
        rsil {kind passive terminals {1 2 bn}}
        rhigh {kind passive terminals {1 2 bn}}
        cap_cmim {kind passive terminals {plus minus}}
    }
    variable pairs {
        mos {vds {d s} vgs {g s} vgd {g d} vdb {d b} vsb {s b} vgb {g b}}
        npn {vce {c e} vbe {b e} vbc {b c}}
    }
    variable markers {{soa nodes begin} {soa nodes end}}
}

# netlist lines as ngspice reads them
proc soa::lines {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s+\$\s.*$|;.*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "continuation line '$line' follows nothing"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result [string tolower $line]
    }
    return $result
}

# words, with braced or quoted values whole
proc soa::words {line} {
    regsub -all {\s*=\s*} $line = line
    set words {}
    set word ""
    set depth 0
    set quote ""
    foreach char [split $line ""] {
        if {$quote ne ""} {
            append word $char
            if {$char eq $quote} {
                set quote ""
            }
        } elseif {$char in {' \"}} {
            set quote $char
            append word $char
        } elseif {$char in {\{ (}} {
            incr depth
            append word $char
        } elseif {$char in {\} )}} {
            incr depth -1
            append word $char
        } elseif {[string is space $char] && $depth == 0} {
            if {$word ne ""} {
                lappend words $word
                set word ""
            }
        } else {
            append word $char
        }
    }
    if {$quote ne "" || $depth != 0} {
        error "unbalanced brackets or quotes in '$line'"
    }
    if {$word ne ""} {
        lappend words $word
    }
    return $words
}

proc soa::positional {words} {
    lmap word $words {
        if {[string first = $word] >= 0 || $word eq "params:"} {
            continue
        }
        set word
    }
}

proc soa::net {node prefix ports globals} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    if {$node in $globals} {
        return $node
    }
    return $prefix$node
}

# kit devices with full names as ngspice prints them
proc soa::flatten {text} {
    set definitions [dict create]
    set globals {}
    set top {}
    set current ""
    foreach line [lines $text] {
        set words [words $line]
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                error "subcircuit [lindex $words 1] is defined inside $current"
            }
            set names [positional [lrange $words 1 end]]
            if {![llength $names]} {
                error "a .subckt line has no name"
            }
            set current [lindex $names 0]
            if {[dict exists $definitions $current]} {
                error "subcircuit $current is defined twice"
            }
            dict set definitions $current [dict create ports [lrange $names 1 end] body {}]
        } elseif {$keyword eq ".ends"} {
            if {$current eq ""} {
                error ".ends without .subckt"
            }
            set current ""
        } elseif {$keyword eq ".global"} {
            lappend globals {*}[lrange $words 1 end]
        } elseif {$keyword eq ".end"} {
            break
        } elseif {$current ne ""} {
            dict with definitions $current {
                lappend body $words
            }
        } else {
            lappend top $words
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return [expand $definitions $globals $top "" {} 0]
}

proc soa::expand {definitions globals body prefix ports depth} {
    variable kit
    if {$depth > 50} {
        error "subcircuits nest deeper than 50 levels at $prefix"
    }
    set devices {}
    foreach words $body {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} {
            continue
        }
        set names [positional [lrange $words 1 end]]
        set cell [lindex $names end]
        set nodes [lmap node [lrange $names 0 end-1] {net $node $prefix $ports $globals}]
        if {[dict exists $definitions $cell]} {
            set inner [dict get $definitions $cell ports]
            if {[llength $inner] != [llength $nodes]} {
                error "$prefix$name gives [llength $nodes] nodes to subcircuit $cell, which has [llength $inner] ports"
            }
            set map [dict create]
            foreach port $inner node $nodes {
                dict set map $port $node
            }
            lappend devices {*}[expand $definitions $globals [dict get $definitions $cell body] \
                $prefix$name. $map [expr {$depth + 1}]]
        } elseif {[dict exists $kit $cell]} {
            set terminals [dict get $kit $cell terminals]
            if {[llength $terminals] != [llength $nodes]} {
                error "$prefix$name gives [llength $nodes] nodes to $cell, which has [llength $terminals] terminals"
            }
            if {[dict get $kit $cell kind] eq "passive"} {
                continue
            }
            set connections [dict create]
            foreach terminal $terminals node $nodes {
                dict set connections $terminal $node
            }
            lappend devices [dict create name $prefix$name cell $cell kind [dict get $kit $cell kind] \
                terminals $connections]
        } else {
            error "$prefix$name is an instance of unknown subcircuit '$cell'"
        }
    }
    return $devices
}

proc soa::require {devices prefix} {
    foreach kind {mos npn} label {"sg13_lv device" npn13G2} {
        set found 0
        foreach device $devices {
            if {[dict get $device kind] eq $kind && [string match $prefix* [dict get $device name]]} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "the netlist has no $label"
        }
    }
}

# node voltages between the deck's markers
proc soa::voltages {text} {
    variable markers
    lassign $markers begin end
    set inside 0
    set closed 0
    set result [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            set inside [expr {$line eq $begin}]
            continue
        }
        if {$line eq $end} {
            set closed 1
            break
        }
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value] || ![finite $value]} {
            error "node voltage line '$line' is not 'name = number'"
        }
        regexp {^v\((.+)\)$} $name -> name
        dict set result [string tolower $name] $value
    }
    if {!$inside} {
        error "no node voltages in the ngspice output"
    }
    if {!$closed} {
        error "the node voltages in the ngspice output are cut short"
    }
    if {![dict size $result]} {
        error "the ngspice output lists no node voltage"
    }
    return $result
}

proc soa::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc soa::voltage {voltages node device terminal} {
    if {$node eq "0"} {
        return 0.0
    }
    if {![dict exists $voltages $node]} {
        error "no voltage for node $node at terminal $terminal of $device"
    }
    return [dict get $voltages $node]
}

# absolute voltage of every measured pair
proc soa::pair_voltages {devices voltages} {
    variable pairs
    set result {}
    foreach device $devices {
        set name [dict get $device name]
        set terminals [dict get $device terminals]
        dict for {pair ends} [dict get $pairs [dict get $device kind]] {
            lassign $ends first second
            set high [voltage $voltages [dict get $terminals $first] $name $first]
            set low [voltage $voltages [dict get $terminals $second] $name $second]
            lappend result [list $name $pair [expr {abs($high - $low)}]]
        }
    }
    return $result
}

proc soa::over {pairs limit} {
    set count 0
    foreach pair $pairs {
        if {[lindex $pair 2] > $limit} {
            incr count
        }
    }
    return $count
}

proc soa::worst {pairs} {
    if {![llength $pairs]} {
        error "no terminal pair to judge"
    }
    set result [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 2] > [lindex $result 2]} {
            set result $pair
        }
    }
    return $result
}

# safe-operating messages of built-in models, and the OSDI resistors' own
proc soa::messages {text} {
    set warnings 0
    set resistors 0
    foreach line [split $text \n] {
        if {[regexp {^\s*Instance: \S+ Model: \S+ } $line]} {
            incr warnings
        } elseif {[regexp {^\s*OSDI\(debug\).*WARNING} $line]} {
            incr resistors
        }
    }
    return [dict create warnings $warnings resistors $resistors]
}

# ngspice exits 0 after most failures, so its output is searched as well
proc soa::failures {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {(error|fatal)\s*:} $line] ||
            [regexp {simulation\(s\) aborted|DC solution failed|could not be simulated|no such vector|not available or has zero length} $line]} {
            error "ngspice reported '[string trim $line]'"
        }
    }
}

proc soa::circuit {vdd {deck ""}} {
    variable bench
    variable here
    if {$deck eq ""} {
        set deck [file join $here bias.sp]
    }
    set lines {}
    set control 0
    foreach line [lrange [split [read_file $deck] \n] 1 end] {
        if {[string tolower [string trim $line]] eq ".control"} {
            set control 1
            break
        }
        # the bias bench's own sweep is left out, since this deck solves one operating point
        if {[string match -nocase .dc* [string trim $line]]} {
            continue
        }
        lappend lines [string map [list "{vdd}" $vdd] $line]
    }
    if {!$control} {
        error "$deck has no .control section"
    }
    if {[lsearch -glob $lines "[dict get $bench instance] *"] < 0} {
        error "$deck places no [dict get $bench instance]"
    }

    # a seed for Newton, whose first step from zero fails at some corners; a negative value is under VCC
    set seeds {}
    foreach {node value} [dict get $bench nodeset] {
        lappend seeds [format "v(%s)=%.3f" $node [expr {$value < 0 ? $vdd + $value : $value}]]
    }
    lappend lines ".nodeset [join $seeds]"
    return $lines
}

proc soa::deck {header netlist circuit} {
    variable bench
    variable markers
    lassign $markers begin end
    # warn=1 turns the safe-operating messages on, and maxwarns is raised because ngspice stops after five of a kind
    return [join [list \
        "soa bench of [dict get $bench cell]" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".option warn=1 maxwarns=[dict get $bench maxwarns]" \
        "" \
        {*}$circuit \
        "" \
        .control \
        op \
        "echo $begin" \
        "print all" \
        "echo $end" \
        .endc \
        .end] \n]\n
}

proc soa::read_file {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc soa::simulate {folder name {program ngspice}} {
    if {[auto_execok $program] eq ""} {
        error "$program is not installed"
    }
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set init [file join $folder .spiceinit]
    if {![file exists $init]} {
        set kit_init [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit]
        if {![file isfile $kit_init]} {
            error "the PDK has no $kit_init"
        }
        file copy $kit_init $init
    }
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK_ROOT=$pdk_root PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
        $program -b $name.sp >& $name.log} message]
    cd $here
    if {$status} {
        if {[file isfile $log]} {
            failures [read_file $log]
        }
        error "$program failed on [file join $folder $name.sp] (see $log): $message"
    }
    return [read_file $log]
}

proc soa::measure {header netlist folder vdd} {
    variable bench
    if {![finite $vdd] || $vdd <= 0} {
        error "supply '$vdd' is not a positive number"
    }
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            error "$path does not exist"
        }
    }
    set header [file normalize $header]
    set netlist [file normalize $netlist]

    # devices of the cell and of the bench around it
    set circuit [circuit $vdd]
    set devices [flatten "[read_file $netlist]\n[join $circuit \n]"]
    require $devices [dict get $bench instance].

    file mkdir $folder
    set channel [open [file join $folder soa.sp] w]
    puts -nonewline $channel [deck $header $netlist $circuit]
    close $channel
    set text [simulate $folder soa]
    failures $text

    set messages [messages $text]
    set pairs [pair_voltages $devices [voltages $text]]
    set over [over $pairs [dict get $bench limit]]
    lassign [worst $pairs] device pair volts
    return [dict create \
        ngspice_warnings [dict get $messages warnings] \
        pair_voltages_over $over \
        resistor_messages [dict get $messages resistors] \
        warnings [expr {[dict get $messages warnings] + $over}] \
        worst_voltage $volts \
        worst_device $device \
        worst_pair $pair \
        pairs $pairs]
}

proc soa::report {result} {
    set lines {}
    foreach name {warnings ngspice_warnings pair_voltages_over resistor_messages} {
        lappend lines "$name = [dict get $result $name]"
    }
    lappend lines [format "worst_voltage = %.4f" [dict get $result worst_voltage]]
    lappend lines "worst device: [dict get $result worst_device] [dict get $result worst_pair]"
    return $lines
}

proc soa::main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set result [measure $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)]
    puts [join [report $result] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch soa::main message]} {
        puts stderr "soa bench failed: $message"
        exit 1
    }
}
