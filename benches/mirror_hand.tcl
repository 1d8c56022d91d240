namespace eval mirror_hand {
    variable tolerance 0.1
    variable emitter_current 0.1e-3
    variable output_voltage 1.0
    variable cells {
        mirror_s {reference 2 output 2 nx 1 figure ratio_error_s}
        mirror_l {reference 2 output 8 nx 1 figure ratio_error_l}
        mirror_nx5 {reference 2 output 2 nx 5 figure ratio_error_nx5}
        mirror_nx10 {reference 2 output 2 nx 10 figure ratio_error_nx10}
    }
}

proc mirror_hand::figures {text names} {
    set result [dict create]
    foreach line [split $text \n] {
        foreach {match name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*) ?= ?([^\s,]+)} $line] {
            if {$name ni $names} {
                continue
            }
            if {![finite $value]} {
                error "figure $name has the value '$value', which is not a number"
            }
            dict set result $name $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "no figure $name in the simulator output"
        }
    }
    return $result
}

# Iref = Na Ic (1 + (Na + Nb) / (Na beta)), Iout = Nb Ic (1 + (Vout - Vbe) / VA)
proc mirror_hand::hand_error {beta early vbe vout reference output} {
    foreach {name value} [list beta $beta "Early voltage" $early] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name '$value' is not a positive number"
        }
    }
    set base_term [expr {1.0 + double($reference + $output) / ($reference * $beta)}]
    set early_term [expr {1.0 + ($vout - $vbe) / $early}]
    return [expr {100.0 * ($early_term / $base_term - 1.0)}]
}

proc mirror_hand::terms {beta apparent early vbe vout reference output} {
    foreach {name value} [list "Vbe" $vbe "output voltage" $vout] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    if {![string is double -strict $early] || $early <= 0} {
        error "Early voltage without self-heating '$early' is not a positive number"
    }
    set hand [hand_error $beta $apparent $vbe $vout $reference $output]

    # the output terms are divided by the reference factor, so the three terms add up to the hand figure exactly
    set factor [expr {1.0 + double($reference + $output) / ($reference * $beta)}]
    set headroom [expr {$vout - $vbe}]
    return [dict create \
        base [expr {100.0 * (1.0 / $factor - 1.0)}] \
        early [expr {100.0 * $headroom / $early / $factor}] \
        heating [expr {100.0 * $headroom * (1.0 / $apparent - 1.0 / $early) / $factor}] \
        hand $hand]
}

# Tcl reads nan and inf as doubles, and a NaN would compare as neither near nor far
proc mirror_hand::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc mirror_hand::compare {hand bench tolerance} {
    foreach {name value} [list "hand figure" $hand "bench figure" $bench] {
        if {![finite $value]} {
            error "$name '$value' is not a number"
        }
    }
    set difference [expr {abs($bench - $hand)}]
    return [expr {$difference <= $tolerance}]
}

proc mirror_hand::disagreements {rows tolerance} {
    if {[dict size $rows] == 0} {
        error "no cell to compare"
    }
    set result {}
    dict for {cell row} $rows {
        foreach name {hand bench} {
            if {![dict exists $row $name]} {
                error "$cell has no $name figure"
            }
            if {![finite [dict get $row $name]]} {
                error "$cell: $name figure '[dict get $row $name]' is not a number"
            }
        }
        if {![compare [dict get $row hand] [dict get $row bench] $tolerance]} {
            lappend result $cell
        }
    }
    return $result
}

proc mirror_hand::unit_deck {models self_heating {nx 1}} {
    variable emitter_current
    variable output_voltage
    if {$self_heating ni {0 1}} {
        error "self-heating switch '$self_heating' is neither 0 nor 1"
    }
    if {![string is integer -strict $nx] || $nx < 1 || $nx > 10} {
        error "npn13G2 Nx '$nx' is not an integer from 1 to 10"
    }
    return [string map [list @MODELS@ $models @CURRENT@ [expr {$emitter_current * $nx}] @VOUT@ $output_voltage \
        @SELFT@ $self_heating @NX@ $nx] {npn13G2 unit at the mirror's reference density
.lib @MODELS@/cornerHBT.lib hbt_typ
.temp 27

xdiode c1 c1 0 0 npn13G2 Nx=@NX@ selft=@SELFT@
iref 0 c1 @CURRENT@

xunit c2 b2 0 0 npn13G2 Nx=@NX@ selft=@SELFT@
vbase b2 0 0.8
vcollector c2 0 0.8

.control
op
let vbe = v(c1)
set vbe_value = "$&vbe"
alter vbase dc = $vbe_value
alter vcollector dc = $vbe_value
op
let ic_low = -i(vcollector)
let ib_low = -i(vbase)
let rise_low = v(xunit.t)
set ic_low_value = "$&ic_low"
let beta = ic_low / ib_low
print beta rise_low
alter vcollector dc = @VOUT@
op
let ic_high = -i(vcollector)
let rise_high = v(xunit.t)
let vbe = $vbe_value
let ic_low = $ic_low_value
print vbe ic_low ic_high rise_high
let early = (@VOUT@ - vbe) * ic_low / (ic_high - ic_low)
print early
.endc
.end
}]
}

proc mirror_hand::run {command} {
    if {[catch {exec {*}$command 2>@1} output]} {
        error "[lindex $command 0] failed: $output"
    }
    return $output
}

proc mirror_hand::unit {models self_heating folder {nx 1}} {
    set deck [file join $folder unit_nx${nx}_selft$self_heating.sp]
    set text [unit_deck $models $self_heating $nx]
    file mkdir $folder
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set ::env(OMP_NUM_THREADS) 1
    return [figures [run [list ngspice -b $deck]] {vbe beta early rise_low rise_high}]
}

proc mirror_hand::main {} {
    variable tolerance
    variable output_voltage
    variable cells

    # unit of each size with and without self-heating, at 0.1 mA per emitter
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set folder [file join build hand mirror]
    set sizes [lsort -integer -unique [lmap {cell row} $cells {dict get $row nx}]]
    foreach nx $sizes {
        set heated [unit $models 1 $folder $nx]
        set cold [unit $models 0 $folder $nx]
        dict set units $nx [list heated $heated cold $cold]
        puts [format "npn13G2 Nx %d unit at tt: beta %.1f, Vbe %.4f V, apparent Early voltage %.2f V,\
            temperature rise %.3f K at Vce = Vbe and %.3f K at %.1f V" $nx \
            [dict get $heated beta] [dict get $heated vbe] [dict get $heated early] \
            [dict get $heated rise_low] [dict get $heated rise_high] $output_voltage]
        puts [format "npn13G2 Nx %d unit at tt without self-heating: beta %.1f, Vbe %.4f V, Early voltage %.1f V" \
            $nx [dict get $cold beta] [dict get $cold vbe] [dict get $cold early]]
    }

    # hand terms against the bench
    set names {}
    dict for {cell row} $cells {
        lappend names [dict get $row figure]
    }
    set bench [figures [run {signoff sim signoff/tiles.toml mirror --corner tt}] $names]
    set rows [dict create]
    dict for {cell row} $cells {
        set heated [dict get $units [dict get $row nx] heated]
        set cold [dict get $units [dict get $row nx] cold]
        set split [terms [dict get $heated beta] [dict get $heated early] [dict get $cold early] \
            [dict get $heated vbe] $output_voltage [dict get $row reference] [dict get $row output]]
        set measured [dict get $bench [dict get $row figure]]
        dict set rows $cell [dict create hand [dict get $split hand] bench $measured]
        puts [format "%s at tt: base current %+.3f %%, Early %+.3f %%, self-heating %+.3f %%,\
            hand %+.3f %%, bench %+.3f %%" $cell [dict get $split base] [dict get $split early] \
            [dict get $split heating] [dict get $split hand] $measured]
    }

    # verdict
    set failed [disagreements $rows $tolerance]
    dict for {cell row} $rows {
        if {$cell in $failed} {
            puts [format "%s hand calculation disagrees with the bench by more than %.2f points" $cell $tolerance]
        } else {
            puts [format "%s hand calculation agrees with the bench within %.2f points" $cell $tolerance]
        }
    }
    if {[llength $failed] > 0} {
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch mirror_hand::main message]} {
        puts stderr "mirror hand check failed: $message"
        exit 1
    }
}
