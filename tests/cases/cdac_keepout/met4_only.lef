VERSION 5.7 ;
MACRO cdac_array
  CLASS BLOCK ;
  ORIGIN -1.000 -2.000 ;
  SIZE 10.000 BY 20.000 ;
  OBS
      LAYER met4 ;
        RECT 1.000 2.000 5.000 5.000 ;
  END
END cdac_array
END LIBRARY
