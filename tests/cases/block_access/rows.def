# Two rows of a routed block, N below and FS above, each holding sg13g2_nand2_1 and ub_spare_nand2.
# Counts on these tracks: sg13g2_nand2_1 A 1, B 1, Y 5 and ub_spare_nand2 A 2, B 2, Y 3 in both rows.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 15120 ) ;
ROW ROW_0 CoreSite 960 3780 N DO 38 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 960 7560 FS DO 38 BY 1 STEP 480 0 ;
TRACKS X 420 DO 47 STEP 420 LAYER Metal1 ;
TRACKS Y 420 DO 35 STEP 420 LAYER Metal1 ;
TRACKS X 480 DO 41 STEP 480 LAYER Metal2 ;
TRACKS Y 480 DO 31 STEP 480 LAYER Metal2 ;
TRACKS X 420 DO 47 STEP 420 LAYER Metal3 ;
TRACKS Y 420 DO 35 STEP 420 LAYER Metal3 ;
VIAS 1 ;
    - via1_2x1 + VIARULE Via1_gen + CUTSIZE 190 190 + LAYERS Metal1 Via1 Metal2 + CUTSPACING 220 220
      + ENCLOSURE 10 50 50 5 + ROWCOL 1 2 ;
END VIAS
COMPONENTS 6 ;
    - tap_n ub_tap_gr + FIXED ( 960 3780 ) N ;
    - kit_n sg13g2_nand2_1 + PLACED ( 1920 3780 ) N ;
    - spare_n ub_spare_nand2 + SOURCE USER + FIXED ( 4800 3780 ) N ;
    - fill_fs ub_filltap_1 + SOURCE DIST + PLACED ( 960 7560 ) FS ;
    - kit_fs sg13g2_nand2_1 + PLACED ( 1920 7560 ) FS ;
    - spare_fs ub_spare_nand2 + SOURCE USER + FIXED ( 4800 7560 ) FS ;
END COMPONENTS
PINS 3 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -500 ) ( 100 500 )
        + PLACED ( 3360 500 ) N ;
    - b + NET b + DIRECTION INPUT + USE SIGNAL ;
    - y + NET y + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 960 7560 ) ( 19200 7560 ) ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 960 3780 ) ( 19200 3780 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 960 11340 ) ( 19200 11340 ) ;
END SPECIALNETS
NETS 3 ;
    - a ( PIN a ) ( kit_n A ) ( kit_fs A ) + USE SIGNAL
      + ROUTED Metal2 ( 3360 500 ) ( * 5460 ) via1_2x1
      NEW Metal2 ( 3360 5460 ) ( * 9660 ) Via1_YX ;
    - b ( PIN b ) ( kit_n B ) + USE SIGNAL ;
    - y ( PIN y ) ( kit_n Y ) + USE SIGNAL ;
END NETS
END DESIGN
