set plan [tiles::mirror::plan {-order DABBAD}]
tiles::mirror::draw mirror_s $plan [file join $build pcell]
