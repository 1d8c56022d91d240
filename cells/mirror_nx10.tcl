set plan [tiles::mirror::plan {-order DABBAD -nx 10}]
tiles::mirror::draw mirror_nx10 $plan [file join $build pcell]
