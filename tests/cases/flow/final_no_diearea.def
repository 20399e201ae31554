VERSION 5.8 ;
DESIGN gt_testmode ;
UNITS DISTANCE MICRONS 1000 ;
