VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tap_before_row_start ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 52080 15120 ) ;
ROW ROW_0 ot_hv_site 4800 5040 N DO 88 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - left ot_hv_tap + SOURCE DIST + FIXED ( 4320 5040 ) N ;
    - right ot_hv_tap + SOURCE DIST + FIXED ( 45600 5040 ) FN ;
    - bit ot_hv_dfrbp_tg_1 + PLACED ( 6240 5040 ) N ;
END COMPONENTS
END DESIGN
