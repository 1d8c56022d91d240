set plan [tiles::ring::plan {-nx 1 -span 9.11 -width 0.5}]
tiles::ring::draw ring_min $plan [file join $build pcell]
