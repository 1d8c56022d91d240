set plan [tiles::pair::plan {-order DABBAD -nx 4}]
tiles::pair::draw pair_l $plan [file join $build pcell]
