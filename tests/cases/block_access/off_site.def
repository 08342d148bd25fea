# ub_spare_nand2 half a site off the site grid, at x = 5.04 um, where its input bars miss the Metal2 tracks.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN off_site ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 15120 ) ;
ROW ROW_0 CoreSite 960 3780 N DO 38 BY 1 STEP 480 0 ;
TRACKS Y 420 DO 35 STEP 420 LAYER Metal1 ;
TRACKS X 480 DO 41 STEP 480 LAYER Metal2 ;
COMPONENTS 2 ;
    - spare_on ub_spare_nand2 + FIXED ( 1920 3780 ) N ;
    - spare_off ub_spare_nand2 + FIXED ( 5040 3780 ) N ;
END COMPONENTS
END DESIGN
