# written by cells/lef.py from the layout of yq_hv_inv_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_inv_1 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE yq_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4050 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.18 0.905 2.44 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3060 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 0.4 1.37 4.39 ;
        RECT 1.37 2.18 1.825 2.44 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
        RECT 0.33 4.18 0.49 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.33 0.22 0.49 0.61 ;
    END
  END VSS
END yq_hv_inv_1

END LIBRARY
