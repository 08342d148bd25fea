# The rows of rows.def on the flow platform's tracks, Metal2 at a 0.42 um pitch and Metal1 at 0.48 um.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN platform_tracks ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 15120 ) ;
ROW ROW_0 CoreSite 960 3780 N DO 38 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 960 7560 FS DO 38 BY 1 STEP 480 0 ;
TRACKS X 480 DO 41 STEP 480 LAYER Metal1 ;
TRACKS Y 480 DO 31 STEP 480 LAYER Metal1 ;
TRACKS X 420 DO 47 STEP 420 LAYER Metal2 ;
TRACKS Y 420 DO 35 STEP 420 LAYER Metal2 ;
COMPONENTS 4 ;
    - kit_n sg13g2_nand2_1 + PLACED ( 1920 3780 ) N ;
    - spare_n ub_spare_nand2 + FIXED ( 4800 3780 ) N ;
    - kit_fs sg13g2_nand2_1 + PLACED ( 1920 7560 ) FS ;
    - spare_fs ub_spare_nand2 + FIXED ( 4800 7560 ) FS ;
END COMPONENTS
END DESIGN
