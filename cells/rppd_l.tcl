set plan [tiles::rppd::plan {-segments 8 -w 2 -l 4}]
tiles::rppd::draw rppd_l $plan [file join $build pcell]
