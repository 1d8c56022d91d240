package require tcltest 2.5
namespace import -force tcltest::test

source [file join $root tiles tiles.tcl]

set pcell_folder [file join [tcltest::temporaryDirectory] pcell_writer]

test pcell-1 {the writer's reason for a refused PCell reaches the error} {
    set device [tiles::pcell::device nokit_device {w 1u} 0 0]
    refused {tiles::pcell::build refused_device [list $device] $pcell_folder} "*PCell nokit_device refused*"
} refused

test pcell-2 {an rppd PCell's unlabelled pin boxes are refused in a named pin list and listed by outline without one} {
    set device [tiles::pcell::device rppd {w 2u l 4u b 0 ps 0.18u} 0 0]
    set named [refused {tiles::pcell::build rppd_named [list $device] $pcell_folder} "*pin box * holds 0 labels*"]
    set unnamed [tiles::pcell::build rppd_unnamed [list $device] $pcell_folder 0]
    list $named [dict exists $unnamed pins 0 bbox] [dict exists $unnamed pins 0 pins]
} {refused 1 0}

test pcell-3 {a named pins switch other than 0 or 1 is refused} {
    refused {tiles::pcell::script x {} x.gds x.pins yes} "named pins switch 'yes' is neither 0 nor 1"
} refused

file delete -force $pcell_folder
