package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root benches cmim_substrate.tcl]

set substrate_case [file join $root tests cases cmim_extracted.spice]
set substrate_folder [file join $root build test cmim_substrate]
file mkdir $substrate_folder

proc substrate_variant {name from to} {
    global substrate_case substrate_folder
    set channel [open $substrate_case]
    set text [read $channel]
    close $channel
    set path [file join $substrate_folder $name.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test cmim-substrate-1 {capacitances are summed per pair of nets in either order of the nodes} {
    set figures [cmim_substrate::read_extracted $substrate_case cmim_case]
    lmap key {MINUS-SUB PLUS-SUB DUM-MINUS DUM-PLUS MINUS-PLUS DUM-SUB} {format %.2e [dict get $figures $key]}
} {2.50e-15 1.00e-16 3.00e-15 1.00e-15 3.00e-16 1.00e-14}

test cmim-substrate-2 {a garbled value, a missing pair, another cell and a missing file fail} {
    list [refused {cmim_substrate::read_extracted [substrate_variant garbled 2e-15 2x-15] cmim_case} \
            "*unparsed capacitor line 'Cw4 MINUS untied_substrate 2x-15'"] \
        [refused {cmim_substrate::read_extracted [substrate_variant short "Cw1 DUM PLUS 1e-15" "Cw1 DUM PLUS"] cmim_case} \
            "*unparsed capacitor line 'Cw1 DUM PLUS'"] \
        [refused {cmim_substrate::read_extracted [substrate_variant no_plus "Cw6 PLUS untied_substrate 1e-16" ""] cmim_case} \
            "*gives cmim_case no capacitance PLUS-SUB"] \
        [refused {cmim_substrate::read_extracted $substrate_case cmim_other} "*holds no subcircuit cmim_other"] \
        [refused {cmim_substrate::read_extracted [file join $substrate_folder absent.spice] cmim_case} "couldn't open*"]
} {refused refused refused refused refused}

test cmim-substrate-3 {agreement: 35 % either way passes, just past it and a factor of 2 either way fail} {
    list [cmim_substrate::agrees 1.0 1.349] [cmim_substrate::agrees 1.0 1.351] \
        [cmim_substrate::agrees 1.0 0.651] [cmim_substrate::agrees 1.0 0.649] \
        [cmim_substrate::agrees 1.0 2.0] [cmim_substrate::agrees 2.0 1.0] \
        [refused {cmim_substrate::agrees 1.0 0} "extracted figure '0'*"] \
        [refused {cmim_substrate::agrees x 1.0} "hand figure 'x'*"]
} {1 0 1 0 0 0 refused refused}

test cmim-substrate-4 {a line over the plane against Sakurai's formula with its terms written out in the comment} {
    # 2 um by 10 um at 4.46 um, 0.49 um thick, permittivity 4.307: 8.854e-18 x 4.307 x
    # (1.15 x 2 / 4.46 + 2.80 x 0.1099^0.222) x 10 = 0.851 fF
    list [format %.3f [expr {[cmim_substrate::line 2 10 0.49 4.46 4.307] * 1e15}]] \
        [refused {cmim_substrate::line 0 10 0.49 4.46 4.307} "line width 0 is outside*"]
} {0.851 refused}

test cmim-substrate-5 {the hand figure of the 5.8 um unit grows with its lead} {
    set stack [models::stack::load [models::stack::kit_path]]
    set short [cmim_substrate::hand [tiles::cmim::plan {-rows 1 -columns 1 -w 5.8 -l 5.8 -spacing 3 -lead 1}] $stack]
    set wide [cmim_substrate::hand [tiles::cmim::plan {-rows 1 -columns 1 -w 5.8 -l 5.8 -spacing 3 -lead 4}] $stack]
    list [format %.2f [expr {[cmim_substrate::hand [tiles::cmim::plan {-rows 1 -columns 1 -w 5.8 -l 5.8 -spacing 3}] $stack] * 1e15}]] \
        [expr {$wide > $short}]
} {2.32 1}
