set plan [tiles::mirror::plan {-order DBBABBBBABBD}]
tiles::mirror::draw mirror_l $plan [file join $build pcell]
