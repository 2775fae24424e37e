VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN lift_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 44160 20160 ) ;
ROW ROW_3 LiftSite 1920 13440 FS DO 84 BY 1 STEP 480 0 ;
ROW ROW_2 LiftSite 1920 10080 N DO 84 BY 1 STEP 480 0 ;
ROW ROW_1 LiftSite 1920 6720 FS DO 84 BY 1 STEP 480 0 ;
ROW ROW_0 LiftSite 1920 3360 N DO 84 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - TAP_TAPCELL_ROW_0_0 lift_tap + SOURCE DIST + FIXED ( 11520 3360 ) N ;
    - lift_low lift_shift_mirror_1 + FIXED ( 16800 3360 ) N ;
    - lift_high lift_shift_mirror_1 + FIXED ( 15840 13440 ) FN ;
    - inv lift_inv_1 + PLACED ( 3840 6720 ) FS ;
END COMPONENTS
END DESIGN
