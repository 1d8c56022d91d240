set status [catch {
    set cell $::env(TILE_CELL)
    set build $::env(TILE_BUILD)
    source [file join [file dirname [file normalize [info script]]] tiles.tcl]
    source [file join cells $cell.tcl]
    tiles::finish $cell [file join $build gds $cell.gds]
} message]
if {$status} {
    puts stderr "tile build of $::env(TILE_CELL) failed: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
