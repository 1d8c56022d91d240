set plan [tiles::pair::plan {-order DABBAD -nx 10}]
tiles::pair::draw pair_nx10 $plan [file join $build pcell]
