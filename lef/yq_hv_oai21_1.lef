# written by cells/lef.py from the layout of yq_hv_oai21_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_oai21_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_oai21_1 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE yq_hv_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9270 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.785 0.865 1.995 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9270 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.41 1.365 2.305 1.575 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5985 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.24 1.785 3.265 1.995 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6733 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.045 0.89 1.205 2.415 ;
        RECT 1.205 2.205 1.875 2.415 ;
        RECT 1.875 2.205 2.035 3.075 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.36 5.26 ;
        RECT 0.215 2.5 0.375 4.82 ;
        RECT 2.705 2.475 2.865 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 2.705 0.22 2.865 1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.215 0.55 1.875 0.71 ;
      RECT 0.215 0.71 0.375 1 ;
      RECT 1.875 0.55 2.035 1 ;
  END
END yq_hv_oai21_1

END LIBRARY
