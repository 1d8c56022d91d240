set plan [tiles::pair::plan {-order DABBAD -nx 1}]
tiles::pair::draw pair_s $plan [file join $build pcell]
