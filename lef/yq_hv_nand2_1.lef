# written by cells/lef.py from the layout of yq_hv_nand2_1; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO yq_hv_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN yq_hv_nand2_1 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE yq_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5985 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.785 0.865 1.995 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5985 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.41 1.785 2.305 1.995 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4814 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 0.74 0.375 1.155 ;
        RECT 0.375 0.945 1.345 1.155 ;
        RECT 1.045 1.155 1.205 3.075 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.4 5.26 ;
        RECT 0.215 2.475 0.375 4.82 ;
        RECT 1.875 2.475 2.035 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 1.875 0.22 2.035 1 ;
    END
  END VSS
END yq_hv_nand2_1

END LIBRARY
