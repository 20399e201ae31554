VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN gt_testmode ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 54760 54760 ) ;
ROW ROW_0 unithd 1380 2720 N DO 113 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 1380 5440 FS DO 113 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 1380 8160 N DO 113 BY 1 STEP 460 0 ;
ROW ROW_3 unithd 1380 10880 FS DO 113 BY 1 STEP 460 0 ;
ROW ROW_4 unithd 1380 13600 N DO 113 BY 1 STEP 460 0 ;
ROW ROW_5 unithd 1380 16320 FS DO 113 BY 1 STEP 460 0 ;
