# access case: met1 0.505 um apart around the pin on track 1.19, just too close
VERSION 5.7 ;
MACRO umt_case
  CLASS CORE ;
  SIZE 3.220 BY 2.380 ;
  PIN P
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 1.000 0.900 2.000 1.500 ;
    END
  END P
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 3.000 0.935 ;
        RECT 0.000 1.440 3.000 2.380 ;
  END
END umt_case
