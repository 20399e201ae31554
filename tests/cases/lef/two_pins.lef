VERSION 5.7 ;
MACRO gyrotrack
  CLASS BLOCK ;
  FOREIGN gyrotrack ;
  ORIGIN 7.500 69.840 ;
  SIZE 282.235 BY 114.340 ;
  PIN VDD
    PORT
      LAYER met3 ;
        RECT -7.500 10.980 -5.500 25.020 ;
    END
  END VDD
  PIN CLK
    PORT
      LAYER met3 ;
        RECT 137.170 17.975 138.170 44.500 ;
    END
  END CLK
END gyrotrack
END LIBRARY
