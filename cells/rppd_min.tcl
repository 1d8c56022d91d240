set plan [tiles::rppd::plan {-segments 1 -w 0.5 -l 0.5 -spacing 0.82 -ring_width 0.5}]
tiles::rppd::draw rppd_min $plan [file join $build pcell]
