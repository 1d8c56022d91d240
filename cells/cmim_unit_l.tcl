set plan [tiles::cmim::plan {-rows 1 -columns 1 -w 11.55 -l 11.55 -spacing 3}]
tiles::cmim::draw cmim_unit_l $plan [file join $build pcell]
