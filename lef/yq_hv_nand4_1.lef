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
        RECT 0.54 4.305 6.61 4.515 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8685 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.37 3.885 5.78 4.095 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8685 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.2 3.465 4.95 3.675 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8685 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.365 3.29 1.575 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7828 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 1.785 5.985 1.995 ;
        RECT 1.005 1.995 1.165 2.72 ;
        RECT 2.665 1.995 2.825 2.72 ;
        RECT 3.495 0.74 3.655 1.785 ;
        RECT 4.325 1.995 4.485 2.72 ;
        RECT 5.985 1.785 6.145 2.72 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 7.2 5.26 ;
        RECT 0.175 2.46 0.335 2.9 ;
        RECT 0.175 2.9 6.815 3.06 ;
        RECT 0.175 3.06 0.335 4.82 ;
        RECT 1.835 2.46 1.995 2.9 ;
        RECT 3.495 2.46 3.655 2.9 ;
        RECT 5.155 2.46 5.315 2.9 ;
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
