# the good case as placed, before fillers go in
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN placed ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 19200 8400 ) ;
ROW ROW_0 ErvaCore 0 0 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_1 ErvaCore 0 4200 FS DO 40 BY 1 STEP 480 0 ;
COMPONENTS 7 ;
    - tap_0_left TAP_VNW + SOURCE DIST + FIXED ( 0 0 ) N ;
    - tap_0_right TAP_VNW + SOURCE DIST + FIXED ( 18240 0 ) FN ;
    - tap_1_left TAP_VNW + SOURCE DIST + FIXED ( 0 4200 ) FS ;
    - tap_1_right TAP_VNW + SOURCE DIST + FIXED ( 18240 4200 ) S ;
    - u1 INV_X1 + PLACED ( 2400 0 ) N ;
    - u2 NAND2_X1 + PLACED ( 4800 0 ) N ;
    - u3 BUF_X2
      + PLACED ( 7200 4200 ) FS ;
END COMPONENTS
PINS 3 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 360 1260 ) N ;
    - b + NET b + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 360 2100 ) N ;
    - y + NET y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 18840 6300 ) N ;
END PINS
SPECIALNETS 1 ;
    - VSS ( * VSS ) + USE GROUND ;
END SPECIALNETS
NETS 5 ;
    - a ( PIN a ) ( u1 A ) + USE SIGNAL ;
    - b ( PIN b ) ( u2 B ) + USE SIGNAL ;
    - n1 ( u1 Y ) ( u2 A ) + USE SIGNAL ;
    - n2 ( u2 Y ) ( u3 A ) + USE SIGNAL ;
    - y ( PIN y ) ( u3 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 9360 6300 ) ( 18480 * )
      NEW Metal1 ( 9360 6300 ) Via1_YY ;
END NETS
END DESIGN
