package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root benches spiral_hand.tcl]

# an ideal tank: 1 nH in series with 1 mohm, 0.2 pF of oxide (0.1 pF at LA) over a silicon that shorts;
# its DC resistance is its resistance unless given
proc spiral_tank {args} {
    set tank [dict merge [dict create frequency 5e9 resistance 1e-3 inductance 1e-9 oxide 2e-13 \
        silicon_conductance 1e9 silicon_capacitance 0 series_capacitance 0] $args]
    if {![dict exists $args dc]} {
        dict set tank dc [dict get $tank resistance]
    }
    return $tank
}

test spiral-hand-1 {an ideal tank resonates at 1 / (2 pi sqrt(L C)) and reads its inductance well below it} {
    set tank [spiral_tank]
    set hand [spiral_hand::hand [dict merge $tank {frequency 1e8}]]
    list [format %.4f [expr {[spiral_hand::resonance $tank 1e8 1e12] / 1e9}]] [format %.4f [dict get $hand l]]
} {15.9155 1.0000}

test spiral-hand-2 {capacitance across the coil lowers its resonance, a series resistance shows as r} {
    set tank [spiral_tank series_capacitance 1e-13 resistance 0.5]
    list [format %.3f [expr {[spiral_hand::resonance $tank 1e8 1e12] / 1e9}]] \
        [format %.3f [dict get [spiral_hand::hand [dict merge $tank {frequency 1e8}]] r]]
} {11.254 0.500}

test spiral-hand-3 {a difference just inside the tolerance agrees in both orders, just past it disagrees in both orders} {
    set tolerance {l 0.01}
    list [spiral_hand::disagreements {l 1.0} {l 1.0099} $tolerance] [spiral_hand::disagreements {l 1.0099} {l 1.0} $tolerance] \
        [spiral_hand::disagreements {l 1.0} {l 1.0101} $tolerance] [spiral_hand::disagreements {l 1.0101} {l 1.0} $tolerance]
} {{} {} l l}

test spiral-hand-4 {a garbled figure or a netlist without one inductor fails} {
    set folder [file join $root build test spiral_hand]
    file mkdir $folder
    set two [file join $folder two.spice]
    set channel [open $two w]
    puts $channel "xl1 LA LB SUB inductor2 w=8e-6 s=2.1e-6 d=44e-6 nr_r=1\nxl2 LA LB SUB inductor2 w=8e-6 s=2.1e-6 d=44e-6 nr_r=1"
    close $channel
    set garbled [file join $folder garbled.spice]
    set channel [open $garbled w]
    puts $channel "xl1 LA LB SUB inductor2 w=8e-6 s=2.1x-6 d=44e-6 nr_r=1"
    close $channel
    list [refused {spiral_hand::disagreements {l nan} {l 1.0} {l 0.01}} "hand l 'nan' is not a positive number"] \
        [refused {spiral_hand::disagreements {l 1.0} {l -1.0} {l 0.01}} "bench l '-1.0' is not a positive number"] \
        [refused {spiral_hand::instance $two} "*holds 2 inductor instances, not one"] \
        [refused {spiral_hand::instance $garbled} "*s '2.1x-6' is not a number"] \
        [refused {spiral_hand::instance [file join $folder absent.spice]} "couldn't open*"] \
        [refused {spiral_hand::resonance [spiral_tank] 1e8 1e9} "no self-resonance*"]
} {refused refused refused refused refused refused}

test spiral-hand-5 {the instance line gives the geometry in um} {
    set folder [file join $root build test spiral_hand]
    file mkdir $folder
    set one [file join $folder one.spice]
    set channel [open $one w]
    puts $channel "xl1 LA LC LB SUB inductor3 w=10.000e-6 s=2.100e-6 d=150.000e-6 nr_r=2"
    close $channel
    spiral_hand::instance $one
} {inductor3 10.000 2.100 150.000}

# the library's series branch: 0.5 ohm and 1 nH at 5 GHz where the DC resistance is 0.3 ohm, so
# R_x = 0.4 ohm parallel to L_x = 0.4 / omega_0, and L less 0.2 / omega_0; the oxide made negligible
test spiral-hand-6 {the series branch gives its R and L at the model's frequency and its DC resistance at low frequency} {
    set tank [spiral_tank resistance 0.5 dc 0.3 oxide 1e-24]
    lassign [spiral_hand::impedance $tank 5e9] re im
    lassign [spiral_hand::impedance $tank 1e3] low
    list [format %.4f $re] [format %.4f [expr {$im / (2 * acos(-1) * 5e9) * 1e9}]] [format %.4f $low]
} {0.5000 1.0000 0.3000}
