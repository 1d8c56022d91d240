set plan [tiles::mirror::plan [list -order [tiles::mirror::interleave 10 50] -split 1]]
tiles::mirror::draw mirror_q1 $plan [file join $build pcell]
