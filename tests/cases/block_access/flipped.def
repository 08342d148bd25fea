# Metal1 tracks 0.11 um off the row grid, so N and FS cells meet them at different heights.
# sg13g2_nand2_1 A spans y 1.47 to 1.9 um in the cell and takes a landing 0.21 um tall at x = 3.36 um.
# In the N row it is at y 5.25 to 5.68 and holds the track at 5.57. Flipped into the FS row it is at
# 9.44 to 9.87, and the track at 9.77 is 5 nm too high, so A has no landing there. Placed N instead,
# it would be at 9.03 to 9.46 and hold the track at 9.35.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN flipped ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 15120 ) ;
ROW ROW_0 CoreSite 960 3780 N DO 38 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 960 7560 FS DO 38 BY 1 STEP 480 0 ;
TRACKS Y 110 DO 36 STEP 420 LAYER Metal1 ;
TRACKS X 480 DO 41 STEP 480 LAYER Metal2 ;
COMPONENTS 2 ;
    - kit_n sg13g2_nand2_1 + PLACED ( 1920 3780 ) N ;
    - kit_fs sg13g2_nand2_1 + PLACED ( 1920 7560 ) FS ;
END COMPONENTS
END DESIGN
