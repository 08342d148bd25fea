# A ub_ master with no LEF in the library.
VERSION 5.8 ;
DESIGN missing_lef ;
UNITS DISTANCE MICRONS 1000 ;
TRACKS Y 420 DO 35 STEP 420 LAYER Metal1 ;
TRACKS X 480 DO 41 STEP 480 LAYER Metal2 ;
COMPONENTS 2 ;
    - spare_n ub_spare_nand2 + FIXED ( 4800 3780 ) N ;
    - lost ub_nocell + FIXED ( 1920 3780 ) N ;
END COMPONENTS
END DESIGN
