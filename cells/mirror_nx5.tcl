set plan [tiles::mirror::plan {-order DABBAD -nx 5}]
tiles::mirror::draw mirror_nx5 $plan [file join $build pcell]
