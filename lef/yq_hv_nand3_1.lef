# written by cells/lef.py from the layout of yq_hv_nand3_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_nand3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_nand3_1 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE yq_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7335 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.365 0.865 1.575 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7335 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.785 1.825 1.995 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7335 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.365 2.46 1.575 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 2.175 2.495 2.335 ;
        RECT 1.005 2.335 1.165 3.075 ;
        RECT 2.495 2.175 2.825 2.415 ;
        RECT 2.665 0.45 2.825 2.175 ;
        RECT 2.665 2.415 2.825 3.075 ;
        RECT 2.825 2.205 3.265 2.415 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.36 5.26 ;
        RECT 0.175 2.475 0.335 4.82 ;
        RECT 1.835 2.515 1.995 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.175 0.22 0.335 1.05 ;
    END
  END VSS
END yq_hv_nand3_1

END LIBRARY
