# written by cells/lef.py from the layout of yq_hv_fill_8; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_fill_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_fill_8 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE yq_hv_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.84 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
END yq_hv_fill_8

END LIBRARY
