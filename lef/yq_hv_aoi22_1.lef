# written by cells/lef.py from the layout of yq_hv_aoi22_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_aoi22_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_aoi22_1 0 0 ;
  SIZE 3.84 BY 5.04 ;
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
        RECT 0.575 1.365 1.63 1.575 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9270 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 1.785 3.745 1.995 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9270 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.785 2.385 1.995 ;
    END
  END B2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7828 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.835 0.74 1.995 1.575 ;
        RECT 1.995 1.365 2.635 1.575 ;
        RECT 2.635 1.365 2.795 2.175 ;
        RECT 2.635 2.175 2.825 2.5 ;
        RECT 2.665 2.5 2.825 3.78 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.84 5.26 ;
        RECT 1.005 2.54 1.165 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.175 0.22 0.335 1 ;
        RECT 3.495 0.22 3.655 1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 2.175 1.835 2.335 ;
      RECT 0.175 2.335 0.335 3.78 ;
      RECT 1.835 2.175 1.995 3.96 ;
      RECT 1.835 3.96 3.495 4.12 ;
      RECT 3.495 2.5 3.655 4.12 ;
  END
END yq_hv_aoi22_1

END LIBRARY
