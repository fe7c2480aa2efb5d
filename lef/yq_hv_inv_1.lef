# written by cells/lef.py from the layout of yq_hv_inv_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_inv_1 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE yq_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4635 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.785 0.865 1.995 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3502 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 3.465 1.345 3.675 ;
        RECT 1.045 0.89 1.205 3.465 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.44 5.26 ;
        RECT 0.215 2.475 0.375 4.82 ;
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
