# written by cells/lef.py from the layout of yq_hv_tielo_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_tielo_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_tielo_1 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE yq_hv_site ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1350 LAYER Metal1 ;
    ANTENNADIFFAREA 0.1020 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.785 0.865 1.995 ;
        RECT 0.215 0.89 0.375 1.785 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.44 5.26 ;
        RECT 0.215 2.43 0.375 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 1.045 0.22 1.205 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.655 1.365 1.205 1.575 ;
      RECT 1.045 1.575 1.205 2.69 ;
  END
END yq_hv_tielo_1

END LIBRARY
