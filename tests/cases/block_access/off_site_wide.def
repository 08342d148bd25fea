# ub_wide on the site grid and 0.24 um off it: four landings and two, both at or above the bar.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN off_site_wide ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 15120 ) ;
ROW ROW_0 CoreSite 960 3780 N DO 38 BY 1 STEP 480 0 ;
TRACKS Y 420 DO 35 STEP 420 LAYER Metal1 ;
TRACKS X 480 DO 41 STEP 480 LAYER Metal2 ;
COMPONENTS 2 ;
    - wide_on ub_wide + FIXED ( 1920 3780 ) N ;
    - wide_off ub_wide + FIXED ( 4080 3780 ) N ;
END COMPONENTS
END DESIGN
