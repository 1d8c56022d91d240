set plan [tiles::cmim::plan {-rows 1 -columns 1 -w 2.4 -l 2.4 -spacing 1.76}]
tiles::cmim::draw cmim_min $plan [file join $build pcell]
