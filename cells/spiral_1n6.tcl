set plan [tiles::spiral::plan {-kind inductor3 -w 20 -s 2.1 -d 185.84}]
tiles::spiral::draw spiral_1n6 $plan [file join $build pcell]
