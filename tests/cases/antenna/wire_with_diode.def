VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN antenna_wire_with_diode ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 3840 1010000 ) ;
ROW row0 yq_hv_site 0 0 N DO 8 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
- load yq_hv_inv_1 + PLACED ( 0 0 ) N ;
- diode yq_hv_antenna_1 + PLACED ( 1440 0 ) N ;
END COMPONENTS
NETS 1 ;
- wire ( load A ) ( diode A )
  + ROUTED Metal1 ( 720 1890 ) Via1_XY
    NEW Metal2 ( 720 1890 ) ( * 1001890 )
    NEW Metal2 ( 720 1890 ) ( * 1470 ) ( 2160 * )
    NEW Metal1 ( 2160 1470 ) Via1_XY ;
END NETS
END DESIGN
