# written by cells/lef.py from the layout of yq_hv_nand4_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_nand4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_nand4_1 0 0 ;
  SIZE 7.2 BY 5.04 ;
  SYMMETRY X Y ;
  SITE yq_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8685 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.365 0.865 1.575 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8685 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.365 1.825 1.575 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8685 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.365 2.785 1.575 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8685 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.86 1.365 4.705 1.575 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7828 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 2.07 5.985 2.28 ;
        RECT 1.005 2.28 1.165 2.72 ;
        RECT 2.665 2.28 2.825 2.72 ;
        RECT 3.43 1.81 3.72 2.07 ;
        RECT 3.495 0.74 3.655 1.81 ;
        RECT 4.325 2.28 4.485 2.72 ;
        RECT 5.985 2.07 6.145 2.72 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 7.2 5.26 ;
        RECT 0.175 2.46 0.335 4.82 ;
        RECT 1.835 2.46 1.995 4.82 ;
        RECT 3.495 2.46 3.655 4.82 ;
        RECT 5.155 2.46 5.315 4.82 ;
        RECT 6.815 2.46 6.975 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0.175 0.22 0.335 1 ;
        RECT 6.815 0.22 6.975 1 ;
    END
  END VSS
END yq_hv_nand4_1

END LIBRARY
