# written by cells/lef.py from the layout of yq_hv_nor3_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_nor3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_nor3_1 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE yq_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.1205 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.365 0.865 1.575 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.1205 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.41 1.365 2.305 1.575 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.1205 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.785 2.5 1.995 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9606 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.045 0.89 1.205 2.205 ;
        RECT 1.045 2.205 2.705 2.415 ;
        RECT 2.705 0.89 2.865 4.485 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.36 5.26 ;
        RECT 0.215 2.525 0.375 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.215 0.22 0.375 1.15 ;
        RECT 1.875 0.22 2.035 1.15 ;
    END
  END VSS
END yq_hv_nor3_1

END LIBRARY
