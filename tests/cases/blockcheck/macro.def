# an LSUP with a halo cuts the two lower rows and leaves the third whole; the lowest row is two abutting DEF rows,
# the middle one is two rows with a gap
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN macro ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 12600 ) ;
ROW ROW_0 ErvaCore 0 0 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_1 ErvaCore 19200 0 N DO 60 BY 1 STEP 480 0 ;
ROW ROW_2 ErvaCore 0 4200 FS DO 48 BY 1 STEP 480 0 ;
ROW ROW_3 ErvaCore 31200 4200 FS DO 35 BY 1 STEP 480 0 ;
ROW ROW_4 ErvaCore 0 8400 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 16 ;
    - shifter LSUP + FIXED ( 24000 0 ) N + HALO 960 0 960 0 ;
    - tap_0_left TAP_VNW + FIXED ( 0 0 ) N ;
    - tap_0_macro_left TAP_VNW + FIXED ( 22080 0 ) N ;
    - tap_0_macro_right TAP_VNW + FIXED ( 31200 0 ) N ;
    - tap_0_right TAP_VNW + FIXED ( 47040 0 ) N ;
    - tap_1_left TAP_VNW + FIXED ( 0 4200 ) FS ;
    - tap_1_macro_left TAP_VNW + FIXED ( 22080 4200 ) FS ;
    - tap_1_macro_right TAP_VNW + FIXED ( 31200 4200 ) FS ;
    - tap_1_right TAP_VNW + FIXED ( 47040 4200 ) FS ;
    - u1 INV_X1 + PLACED ( 10080 0 ) N ;
    - u2 INV_X1 + PLACED ( 39840 0 ) N ;
    - u3 INV_X1 + PLACED ( 10080 4200 ) FS ;
    - u4 INV_X1 + PLACED ( 39840 4200 ) FS ;
    - tap_2_left TAP_VNW + FIXED ( 0 8400 ) N ;
    - tap_2_right TAP_VNW + FIXED ( 47040 8400 ) N ;
    - u5 INV_X1 + PLACED ( 19200 8400 ) N ;
END COMPONENTS
END DESIGN
