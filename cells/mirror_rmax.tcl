# the greatest rating that an Nx 1 unit carries: its 1.85 um collector pin takes a strap for 1.81 mA
# per emitter and its share of the base current, and no more
set plan [tiles::mirror::plan {-order DABBAD -rating 1.81}]
tiles::mirror::draw mirror_rmax $plan [file join $build pcell]
