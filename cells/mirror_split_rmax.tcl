# split ports at the greatest rating of an Nx 1 unit
set plan [tiles::mirror::plan {-order DABBAD -rating 1.81 -split 1}]
tiles::mirror::draw mirror_split_rmax $plan [file join $build pcell]
