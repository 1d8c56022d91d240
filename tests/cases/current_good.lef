# a tech LEF cut down to the layers and current densities that tiles::network::current_limits reads,
# written for its tests with the kit's figures; Metal4 carries a trailing comment as the kit's does
VERSION 5.8 ;

LAYER Metal1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal2

LAYER Via2
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via2

LAYER Metal3
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal3

LAYER Via3
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via3

LAYER Metal4
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2 ; #mA/um
END Metal4

LAYER Via4
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via4

LAYER Metal5
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal5

LAYER TopVia1
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 1.4 ;
END TopVia1

LAYER TopMetal1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 15 ;
END TopMetal1

LAYER TopVia2
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 10 ;
END TopVia2

LAYER TopMetal2
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 16 ;
END TopMetal2

END LIBRARY
