# written by cells/lef.py from the layout of yq_hv_inv_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_inv_1 0 0 ;
  SIZE 1.44 BY 4.62 ;
  SYMMETRY X Y ;
  SITE yq_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4050 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.785 0.865 1.995 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3060 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 3.045 1.345 3.255 ;
        RECT 1.045 0.89 1.205 3.045 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 1.44 4.84 ;
        RECT 0.215 2.58 0.375 4.4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.215 0.22 0.375 1.15 ;
    END
  END VSS
END yq_hv_inv_1

END LIBRARY
