# the greatest rating that an Nx 1 unit of the pair carries
set plan [tiles::pair::plan {-order DABBAD -rating 1.81}]
tiles::pair::draw pair_rmax $plan [file join $build pcell]
