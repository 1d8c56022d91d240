lassign $argv root name folder
source [file join $root tiles tiles.tcl]
set devices [list [tiles::pcell::device npn13G2 {Nx 2 le 0.9u we 0.07u} 0 0]]
set result [tiles::pcell::build $name $devices $folder]
puts [dict get $result pins 0 bbox]
