set plan [tiles::rppd::plan {-segments 2 -w 2 -l 4}]
tiles::rppd::draw rppd_s $plan [file join $build pcell]
