set plan [tiles::cmim::plan {-rows 10 -columns 10 -w 2.4 -l 2.4 -spacing 20}]
tiles::cmim::draw cmim_max $plan [file join $build pcell]
