VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN antenna_wire_with_room ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5760 1010000 ) ;
ROW row0 yq_hv_site 0 0 N DO 12 BY 1 STEP 480 0 ;
COMPONENTS 1 ;
- load yq_hv_inv_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
NETS 1 ;
- wire ( load A )
  + ROUTED Metal1 ( 720 1890 ) Via1_XY
    NEW Metal2 ( 720 1890 ) ( * 1001890 ) ;
END NETS
END DESIGN
