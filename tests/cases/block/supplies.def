VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rg_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 39360 22680 ) ;
ROW ROW_0 rg_site 10080 7560 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_1 rg_site 10080 11340 FS DO 40 BY 1 STEP 480 0 ;
TRACKS X 240 DO 82 STEP 480 LAYER Metal1 ;
TRACKS Y 420 DO 54 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 82 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 54 STEP 420 LAYER Metal2 ;
TRACKS X 240 DO 82 STEP 480 LAYER Metal3 ;
TRACKS Y 420 DO 54 STEP 420 LAYER Metal3 ;
TRACKS X 240 DO 82 STEP 480 LAYER Metal4 ;
TRACKS Y 420 DO 54 STEP 420 LAYER Metal4 ;
VIAS 1 ;
    - via3_4_200_200_1_1_410_410 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 5 50  ;
END VIAS
COMPONENTS 6 ;
    - TAP_0 rg_tap_1 + PLACED ( 10080 7560 ) N ;
    - FILL_0 rg_fill_2 + PLACED ( 11040 7560 ) N ;
    - u0 rg_inv_1 + PLACED ( 12000 7560 ) N ;
    - u2 rg_inv_1 + PLACED ( 14400 7560 ) FN ;
    - TAP_1 rg_tap_1 + PLACED ( 10560 11340 ) FS ;
    - u1 rg_buf_1 + PLACED ( 12960 11340 ) FS ;
END COMPONENTS
PINS 4 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -720 -100 ) ( 720 100 )
        + PLACED ( 720 10920 ) N ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal4 ( -100 -3880 ) ( 100 3880 )
        + FIXED ( 18000 11340 ) N ;
    - VDDV + NET VDDV + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal2 ( -200 -200 ) ( 200 200 )
        + FIXED ( 8880 11340 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal4 ( -100 -3980 ) ( 100 3980 )
        + FIXED ( 25680 11340 ) N ;
END PINS
SPECIALNETS 3 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER
      + ROUTED Metal4 200 + SHAPE STRIPE ( 18000 7460 ) ( 18000 15220 )
      NEW Metal3 200 + SHAPE FOLLOWPIN ( 10080 11340 ) ( 29280 11340 )
      NEW Metal3 0 + SHAPE STRIPE ( 18000 11340 ) via3_4_200_200_1_1_410_410 ;
    - VDDV ( PIN VDDV ) ( * VDDV ) + USE POWER
      + ROUTED Metal2 400 + SHAPE STRIPE ( 8880 11140 ) ( 8880 11540 )
      NEW Metal1 0 + SHAPE STRIPE ( 8880 11340 ) Via1_s
      NEW Metal1 440 + SHAPE STRIPE ( 8680 11340 ) ( 10320 11340 ) ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND
      + ROUTED Metal4 200 + SHAPE STRIPE ( 25680 7360 ) ( 25680 15320 )
      NEW Metal3 210 + SHAPE STRIPE ( 25310 7560 ) ( 26050 7560 )
      NEW Metal2 0 + SHAPE STRIPE ( 25680 7560 ) Via2_YX
      NEW Metal2 210 + SHAPE STRIPE ( 25680 7190 ) ( 25680 7930 )
      NEW Metal1 0 + SHAPE STRIPE ( 25680 7560 ) Via1_XY
      NEW Metal3 0 + SHAPE STRIPE ( 25680 7560 ) Via3_XY ;
END SPECIALNETS
NETS 1 ;
    - a ( PIN a ) ( u0 A ) + USE SIGNAL
      + ROUTED Metal3 ( 720 10920 0 ) ( 12240 * )
      NEW Metal2 ( 12240 9240 ) ( * 10920 )
      NEW Metal2 ( 12240 10920 ) Via2_YX
      NEW Metal1 ( 12240 9240 ) Via1_XY
      NEW Metal2 ( 12240 10920 ) RECT ( -100 -570 100 0 ) ;
END NETS
END DESIGN
