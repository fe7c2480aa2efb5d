# written by cells/lef.py from the layout of yq_hv_oai22_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_oai22_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_oai22_1 0 0 ;
  SIZE 4.32 BY 5.04 ;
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
      ANTENNAGATEAREA 0.9270 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.07 1.785 4.225 1.995 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9270 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.785 2.785 1.995 ;
    END
  END B2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7828 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.045 0.89 1.205 2.205 ;
        RECT 1.045 2.205 1.875 2.415 ;
        RECT 1.875 2.205 2.035 3.78 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 4.32 5.26 ;
        RECT 0.215 2.5 0.375 4.82 ;
        RECT 3.535 2.5 3.695 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 2.655 0.22 2.915 0.8 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.215 0.55 1.875 0.71 ;
      RECT 0.215 0.71 0.375 1 ;
      RECT 1.875 0.55 2.035 0.98 ;
      RECT 1.875 0.98 3.535 1.14 ;
      RECT 3.535 0.74 3.695 1.14 ;
  END
END yq_hv_oai22_1

END LIBRARY
