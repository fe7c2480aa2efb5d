# written by cells/lef.py from the layout of yq_hv_buf_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_buf_1 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE yq_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4635 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.785 1.345 1.995 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3502 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 3.465 2.305 3.675 ;
        RECT 1.895 0.89 2.055 3.465 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.4 5.26 ;
        RECT 1.065 2.475 1.225 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 1.065 0.22 1.225 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.235 0.89 0.395 3.075 ;
      RECT 0.395 1.365 1.69 1.575 ;
  END
END yq_hv_buf_1

END LIBRARY
