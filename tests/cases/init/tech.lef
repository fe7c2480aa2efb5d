VERSION 5.7 ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS

LAYER GatPoly
  TYPE MASTERSLICE ;
END GatPoly

LAYER Cont
  TYPE CUT ;
  SPACING 0.18 ;
END Cont

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  OFFSET 0.21 ;
  WIDTH 0.16 ;
  # a string may hold ; and END Metal1
  PROPERTY LEF58_NOTE "one ; END Metal1
    two" ;
END Metal1

LAYER Via1
  TYPE CUT ;
  SPACING 0.22 LAYER Metal1 ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 0.40 ;
  WIDTH 0.20 ;
END Metal2

LAYER Metal3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
END Metal3

VIA Via1_probe DEFAULT
  LAYER Metal1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
END Via1_probe

END LIBRARY
