set plan [tiles::ring::plan {-span 60}]
tiles::ring::draw ring_l $plan [file join $build pcell]
