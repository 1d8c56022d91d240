set plan [tiles::cmim::plan {-rows 2 -columns 2 -w 20 -l 20 -spacing 3}]
tiles::cmim::draw cmim_s $plan [file join $build pcell]
