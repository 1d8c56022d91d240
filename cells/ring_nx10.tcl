set plan [tiles::ring::plan {-nx 10 -span 25.35}]
tiles::ring::draw ring_nx10 $plan [file join $build pcell]
