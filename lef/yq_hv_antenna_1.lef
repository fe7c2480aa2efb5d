# written by cells/lef.py from the layout of yq_hv_antenna_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_antenna_1
  CLASS CORE ANTENNACELL ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_antenna_1 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE yq_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2137 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.14 1.345 1.575 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.4 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 1.915 0.22 2.215 0.61 ;
    END
  END VSS
END yq_hv_antenna_1

END LIBRARY
