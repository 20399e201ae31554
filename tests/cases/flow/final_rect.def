VERSION 5.8 ;
DESIGN gt_testmode ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 20000 75000 ) ;
