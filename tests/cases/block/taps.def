VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rg_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 39360 30240 ) ;
ROW ROW_0 rg_site 10080 7560 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_1 rg_site 10080 11340 FS DO 40 BY 1 STEP 480 0 ;
ROW ROW_2 rg_site 10080 15120 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_3 rg_site 10080 18900 FS DO 40 BY 1 STEP 480 0 ;
TRACKS X 240 DO 82 STEP 480 LAYER Metal2 ;
TRACKS X 240 DO 82 STEP 480 LAYER Metal4 ;
COMPONENTS 0 ;
END COMPONENTS
END DESIGN
