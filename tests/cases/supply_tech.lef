# routing and cut layers of the kit's technology LEF, with its resistance and current density figures typed
# in; the supply tests read this instead of the kit's file
VERSION 5.8 ;

LAYER Cont
  TYPE CUT ;
  RESISTANCE 22.0 ;
END Cont

LAYER Metal1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.135 ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  RESISTANCE 20 ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.103 ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal2

LAYER Via2
  TYPE CUT ;
  RESISTANCE 20 ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via2

LAYER Metal3
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.103 ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal3

LAYER Via3
  TYPE CUT ;
  #RESISTANCE 0.68 ;
  RESISTANCE 20 ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via3

LAYER Metal4
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.103 ;
  DCCURRENTDENSITY AVERAGE 2 ; #mA/um
END Metal4

LAYER Via4
  TYPE CUT ;
  RESISTANCE 20 ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via4

LAYER Metal5
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.103 ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal5

LAYER TopVia1
  TYPE CUT ;
  RESISTANCE 4.0 ;
  DCCURRENTDENSITY AVERAGE 1.4 ;
END TopVia1

LAYER TopMetal1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.021 ;
  DCCURRENTDENSITY AVERAGE 15 ;
END TopMetal1

LAYER TopVia2
  TYPE CUT ;
  RESISTANCE 2.2 ;
  DCCURRENTDENSITY AVERAGE 10 ;
END TopVia2

LAYER TopMetal2
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.0145 ;
  DCCURRENTDENSITY AVERAGE 16 ;
END TopMetal2

END LIBRARY
