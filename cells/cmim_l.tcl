set plan [tiles::cmim::plan {-rows 4 -columns 4 -w 20 -l 20 -spacing 3}]
tiles::cmim::draw cmim_l $plan [file join $build pcell]
