set plan [tiles::cmim::plan {-rows 1 -columns 1 -w 5.8 -l 5.8 -spacing 3}]
tiles::cmim::draw cmim_unit_s $plan [file join $build pcell]
