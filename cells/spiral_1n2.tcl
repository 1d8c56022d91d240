set plan [tiles::spiral::plan {-kind inductor3 -w 16.4 -s 2.1 -d 145.12}]
tiles::spiral::draw spiral_1n2 $plan [file join $build pcell]
