set status [catch {
    source [file join tiles tiles.tcl]
    set folder $::env(TILE_BUILD)
    set plan [tiles::cmim::plan {-rows 10 -columns 10 -w 34.84 -l 34.84 -spacing 3}]
    tiles::cmim::draw cmim_area $plan $folder
    tiles::finish cmim_area [file join $folder cmim_area.gds]
} message]
if {$status} {
    puts stderr "cmim_area build failed: $message"
    exit 1
}
quit -noprompt
