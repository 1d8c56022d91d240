set plan [tiles::rppd::plan {-segments 32 -w 10 -l 100 -spacing 10 -ring_width 10}]
tiles::rppd::draw rppd_max $plan [file join $build pcell]
