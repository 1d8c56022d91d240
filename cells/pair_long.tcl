set plan [tiles::pair::plan {-order DABBAABBAD -nx 1}]
tiles::pair::draw pair_long $plan [file join $build pcell]
