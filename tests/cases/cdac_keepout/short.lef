VERSION 5.7 ;
MACRO cdac_array
  CLASS BLOCK ;
  ORIGIN -1.000 -2.000 ;
  SIZE 10.000 BY 20.000 ;
  OBS
      LAYER met4 ;
        RECT 1.000 2.000 5.000 5.000 ;
      LAYER met5 ;
        RECT 1.000 2.000 6.000 22.000 ;
        RECT 6.000 2.000 11.000 21.000 ;
  END
END cdac_array
END LIBRARY
