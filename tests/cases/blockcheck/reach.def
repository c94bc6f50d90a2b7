# one row 48 um long, tapped at its ends, with two inverters
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN reach ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 4200 ) ;
ROW ROW_0 ErvaCore 0 0 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - tap_left TAP_VNW + FIXED ( 0 0 ) N ;
    - tap_right TAP_VNW + FIXED ( 47040 0 ) N ;
    - u_a INV_X1 + PLACED ( 20000 0 ) N ;
    - u_b INV_X1 + PLACED ( 5000 0 ) N ;
END COMPONENTS
END DESIGN
