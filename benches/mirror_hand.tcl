namespace eval mirror_hand {
    variable tolerance 0.1
    variable reference_units 2
    variable output_units 2
    variable unit_current 0.1e-3
    variable output_voltage 1.0
}

proc mirror_hand::figures {text names} {
    set result [dict create]
    foreach line [split $text \n] {
        foreach {match name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*) ?= ?([-+0-9.eE]+)} $line] {
            if {![string is double -strict $value]} {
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

proc mirror_hand::compare {hand bench tolerance} {
    foreach {name value} [list "hand figure" $hand "bench figure" $bench] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    set difference [expr {abs($bench - $hand)}]
    return [expr {$difference <= $tolerance}]
}

proc mirror_hand::unit_deck {models} {
    variable unit_current
    variable output_voltage
    return [string map [list @MODELS@ $models @CURRENT@ $unit_current @VOUT@ $output_voltage] {npn13G2 unit at the mirror's reference density
.lib @MODELS@/cornerHBT.lib hbt_typ
.temp 27

xdiode c1 c1 0 0 npn13G2 Nx=1
iref 0 c1 @CURRENT@

xunit c2 b2 0 0 npn13G2 Nx=1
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
set ic_low_value = "$&ic_low"
let beta = ic_low / ib_low
print beta
alter vcollector dc = @VOUT@
op
let ic_high = -i(vcollector)
let vbe = $vbe_value
let ic_low = $ic_low_value
print vbe ic_low ic_high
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

proc mirror_hand::main {} {
    variable tolerance
    variable reference_units
    variable output_units
    variable output_voltage

    set folder [file join build hand mirror]
    file mkdir $folder
    set deck [file join $folder unit.sp]
    set channel [open $deck w]
    puts -nonewline $channel [unit_deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]]
    close $channel

    set unit [figures [run [list ngspice -b $deck]] {vbe beta early}]
    set hand [hand_error [dict get $unit beta] [dict get $unit early] [dict get $unit vbe] \
        $output_voltage $reference_units $output_units]
    set bench [figures [run {signoff sim signoff/tiles.toml mirror --corner tt}] ratio_error_s]
    set bench [dict get $bench ratio_error_s]

    puts [format "mirror_s at tt: beta %.1f, Early voltage %.2f V, Vbe %.4f V" \
        [dict get $unit beta] [dict get $unit early] [dict get $unit vbe]]
    puts [format "mirror_s ratio error: hand %.3f %%, bench %.3f %%, allowed difference %.2f %%" \
        $hand $bench $tolerance]
    if {![compare $hand $bench $tolerance]} {
        puts "mirror_s hand calculation disagrees with the bench"
        exit 1
    }
    puts "mirror_s hand calculation agrees with the bench"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch mirror_hand::main message]} {
        puts stderr "mirror hand check failed: $message"
        exit 1
    }
}
