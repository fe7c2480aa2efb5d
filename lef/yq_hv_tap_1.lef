# written by cells/lef.py from the layout of yq_hv_tap_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_tap_1 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE yq_hv_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.96 5.26 ;
        RECT 0.4 3.99 0.56 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0.185 0.22 0.775 0.61 ;
    END
  END VSS
END yq_hv_tap_1

END LIBRARY
