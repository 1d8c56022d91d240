package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root benches bias_hand.tcl]
source [file join $root benches bias_bench.tcl]
source [file join $root benches startup.tcl]

set bias_sizing [circuit::read_sizing [file join $root design sizing.tcl]]
set bias_folder [file join $root build test bias]
file mkdir $bias_folder

proc bias_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the expected sum is L_e's 0.2939 ohm, lead_le's 50 um alone and 20 um with its return at 12 um,
# 0.011 x (50 + 2 x 20) / 12 = 0.0825 ohm, L_e's ground route of 89 um and 25 um at 20 um, 0.011 x 114 / 20
# = 0.0627 ohm, and strap_e's 0.0542 ohm at DC, as the route table and the bias deck give them for the
# procedure's sizing
test bias-1 {Q1's emitter path is L_e, its lead with the return conductor, L_e's ground route and the strap, at DC} {
    set path [bias::emitter_path $bias_sizing]
    list [lsort [dict keys $path]] [format %.4f [bias::emitter_resistance $bias_sizing]] \
        [format %.4f [expr {[dict get $path lead_le_1] + [dict get $path lead_le_2]}]] \
        [format %.4f [expr {[dict get $path ground_le_1] + [dict get $path ground_le_2]}]]
} {{ground_le_1 ground_le_2 le lead_le_1 lead_le_2 strap_e} 0.4933 0.0825 0.0627}

test bias-2 {QR's rsil copy carries five times the path: 7 ohm/sq on w + 0.01 um and 4.5 ohm um at each end} {
    set size [bias::copy_size [expr {5 * 0.4232101}]]
    list $size [format %.4f [bias::copy_resistance $size]] [format %.4f [bias::copy_resistance {10.0 2.0}]]
} {{10.0 1.740} 2.1168 2.2986}

test bias-3 {a copy at or under its end terms, or shorter than the kit's 0.5 um, is refused} {
    list [refused {bias::copy_size 0.9} "no rsil of w 10.0 um has '0.9' ohm"] \
        [refused {bias::copy_size 1.2} "*would be 0.430 um long*"] \
        [string is list [bias::copy_size 1.26]] \
        [refused {bias::copy_size two} "no rsil*'two'*"]
} {refused refused 1 refused}

test bias-4 {QR's units are Q1's over the mirror ratio, which must divide them} {
    list [bias::reference_units {units 50}] [refused {bias::reference_units {units 51}} "Q1's 51 units do not divide*"]
} {10 refused}

test bias-5 {the committed schematics and bench deck are what their generators write} {
    set folder [file join $bias_folder generated]
    exec [info nameofexecutable] [file join $root xschem bias_schematic.tcl] [file join $root design sizing.tcl] $folder
    exec [info nameofexecutable] [file join $root benches bias_bench.tcl] [file join $root design sizing.tcl] \
        [file join $folder bias.sp]
    set same {}
    foreach file {iref.sch iref.sym bias.sch bias.sym} {
        lappend same [expr {[bias_read [file join $folder $file]] eq [bias_read [file join $root xschem $file]]}]
    }
    lappend same [expr {[bias_read [file join $folder bias.sp]] eq [bias_read [file join $root benches bias.sp]]}]
} {1 1 1 1 1}

test bias-6 {QR's ten units sit among Q1's fifty, mirrored about the row's centre, none at an end} {
    set order {}
    foreach line [split [bias_read [file join $root xschem bias.sch]] \n] {
        if {[regexp {npn13G2.sym\} \S+ \S+ 0 0 \{name=(Q1|QR)_?\d+} $line -> group]} {
            lappend order $group
        }
    }
    set places {}
    foreach index [lsearch -all $order QR] {
        lappend places $index
    }
    list [llength $order] $places [expr {[lindex $places 0] == [llength $order] - 1 - [lindex $places end]}]
} {60 {3 9 15 21 27 32 38 44 50 56} 1}

test bias-7 {hand and bench figures agree inside the tolerance, above and below} {
    bias_hand::disagreements {{a 1.0 1.019 0.02} {b 2.0 1.962 0.02}}
} {}

test bias-8 {a figure just past its tolerance disagrees, above and below, in either order} {
    list [bias_hand::disagreements {{a 1.0 1.021 0.02} {b 2.0 2.0 0.02}}] \
        [bias_hand::disagreements {{a 1.0 1.0 0.02} {b 2.0 1.958 0.02}}]
} {a b}

test bias-9 {garbled or missing figures fail, and so does a run found twice} {
    list [refused {bias_hand::disagreements {{a 1.0 x 0.02}}} "a: *not figures"] \
        [refused {bias_hand::disagreements {{a 0 1.0 0.02}}} "a: *not figures"] \
        [refused {bias_hand::figures [file join $bias_folder none] tt} "no bias run at tt*"] \
        [apply {{folder} {
            foreach name {tt_temp_27_vdd_1.5 tt_temp_27.0_vdd_1.5} {
                file mkdir [file join $folder twice $name]
                close [open [file join $folder twice $name run.log] w]
            }
            refused {bias_hand::figures [file join $folder twice] tt} "*or more than one"
        }} $bias_folder]
} {refused refused refused refused}

test bias-10 {the deck's resistors and design value come from the sizing and the route model} {
    set deck [split [bias_bench::deck $bias_sizing] \n]
    list [lsearch -inline $deck "rle *"] [lsearch -inline $deck "rstrap_e *"] [lsearch -inline $deck "let design = *"] \
        [llength [lsearch -all $deck "xq2_* supply vb2 cascode 0 npn13G2 Nx=10"]]
} {{rle le_pin le_gnd 0.2939 tc1=0.00353} {rstrap_e qe ef 0.0542 tc1=0.00353} {let design = 3.554216e-03} 5}

test startup-1 {the settling time is where the current enters the band for good} {
    list [startup::settling "0 0\n1e-6 0.98\n2e-6 1.005\n3e-6 0.995" 1.0] \
        [startup::settling "0 0\n1e-6 1.0\n2e-6 0.985\n3e-6 1.0" 1.0] \
        [startup::settling "0 0\n1e-6 1.0\n2e-6 1.015\n3e-6 1.0" 1.0]
} {2e-6 3e-6 3e-6}

test startup-2 {a current that ends just outside the band, above or below, fails} {
    list [refused {startup::settling "0 0\n1e-6 1.0\n2e-6 1.0101" 1.0} "the current ends outside 1.0 %*"] \
        [refused {startup::settling "0 0\n1e-6 1.0\n2e-6 0.9899" 1.0} "the current ends outside*"] \
        [startup::settling "0 0\n1e-6 1.0099" 1.0]
} {refused refused 1e-6}

test startup-3 {garbled, short or backward waveforms and a dead operating point fail} {
    list [refused {startup::settling "0 0\n1e-6 x" 1.0} "waveform line '1e-6 x'*"] \
        [refused {startup::settling "0 0\n1e-6 1 2" 1.0} "waveform line*"] \
        [refused {startup::settling "0 1.0" 1.0} "the waveform holds 1 points"] \
        [refused {startup::settling "" 1.0} "the waveform holds 0 points"] \
        [refused {startup::settling "0 0\n2e-6 1.0\n1e-6 1.0" 1.0} "waveform time 1e-6 runs backwards"] \
        [refused {startup::settling "0 0\n1e-6 1.0" 0.0} "operating current '0.0'*"]
} {refused refused refused refused refused refused}
