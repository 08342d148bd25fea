# ub_one of the access cases in the N row, its landings at y 5.04 and 5.46 um on the 12th and 13th Metal1 tracks.
VERSION 5.8 ;
DESIGN ub_one ;
UNITS DISTANCE MICRONS 1000 ;
TRACKS Y 420 DO 35 STEP 420 LAYER Metal1 ;
TRACKS X 480 DO 41 STEP 480 LAYER Metal2 ;
COMPONENTS 1 ;
    - pin_bar ub_one + FIXED ( 1920 3780 ) N ;
END COMPONENTS
END DESIGN
