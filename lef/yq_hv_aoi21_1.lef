# written by cells/lef.py from the layout of yq_hv_aoi21_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_aoi21_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_aoi21_1 0 0 ;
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
        RECT 0.575 1.785 1.345 1.995 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9270 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.365 1.99 1.575 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7920 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.785 2.82 1.995 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6794 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.195 0.89 2.355 1.575 ;
        RECT 2.355 1.365 3.265 1.575 ;
        RECT 3.025 1.575 3.185 3.78 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.36 5.26 ;
        RECT 1.365 2.54 1.525 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.535 0.22 0.695 1.15 ;
        RECT 3.025 0.22 3.185 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.535 2.175 2.195 2.335 ;
      RECT 0.535 2.335 0.695 3.78 ;
      RECT 2.195 2.175 2.355 3.78 ;
  END
END yq_hv_aoi21_1

END LIBRARY
