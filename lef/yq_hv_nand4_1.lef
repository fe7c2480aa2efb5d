# written by cells/lef.py from the layout of yq_hv_nand4_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_nand4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_nand4_1 0 0 ;
  SIZE 7.68 BY 5.04 ;
  SYMMETRY X Y ;
  SITE yq_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8685 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 4.305 6.76 4.515 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8685 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.52 3.885 5.93 4.095 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8685 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.35 3.465 5.1 3.675 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8685 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.365 3.44 1.575 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7828 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.155 1.785 6.135 1.995 ;
        RECT 1.155 1.995 1.315 2.72 ;
        RECT 2.815 1.995 2.975 2.72 ;
        RECT 3.645 0.74 3.805 1.785 ;
        RECT 4.475 1.995 4.635 2.72 ;
        RECT 6.135 1.785 6.295 2.72 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 7.68 5.26 ;
        RECT 0.325 2.46 0.485 2.9 ;
        RECT 0.325 2.9 6.965 3.06 ;
        RECT 0.325 3.06 0.485 4.82 ;
        RECT 1.985 2.46 2.145 2.9 ;
        RECT 3.645 2.46 3.805 2.9 ;
        RECT 5.305 2.46 5.465 2.9 ;
        RECT 6.965 2.46 7.125 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.325 0.22 0.485 1 ;
        RECT 6.965 0.22 7.125 1 ;
    END
  END VSS
END yq_hv_nand4_1

END LIBRARY
