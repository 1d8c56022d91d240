set plan [tiles::ring::plan {-span 20}]
tiles::ring::draw ring_s $plan [file join $build pcell]
